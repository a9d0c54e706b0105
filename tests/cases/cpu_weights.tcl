# Round weights for the CPU report's tests, so that every charge is known
set cpu_weights [dict create]
dict set cpu_weights budget 1000
dict set cpu_weights device PSP103VA 1e-3
dict set cpu_weights device Capacitor 1e-5
dict set cpu_weights nonzero sparse 1e-6
dict set cpu_weights nonzero klu 5e-7
dict set cpu_weights point 1e-3
dict set cpu_weights run 1.0
dict set cpu_weights step build 8.0
dict set cpu_weights configuration first 2.0
dict set cpu_weights configuration second 3.0
dict set cpu_weights command model 1.5
dict set cpu_weights command flow 300.0
dict set cpu_weights fault slip_test 40.0
