# Idle CPU seconds of the steps outside ngspice, which the counted budget
# charges as they are. scripts/cpu_calibrate.tcl copies these lines into
# scripts/cpu_weights.tcl; doc/design_notes.rst names the runs behind them.

# make test before the sign-off, timed on a clean clone
dict set cpu_weights step build 6
dict set cpu_weights step tcl-test 2
dict set cpu_weights step counter-test 1
dict set cpu_weights step model-test 9

# signoff's own work in each configuration: DRC, LVS, extraction, the
# copies of its planted faults and the verdict. The leaves' are their
# configurations' CPU seconds less their simulations', rounded up; the
# whole circuit's, the command benches' and the fault's stay from the
# slower machine of the first calibration.
dict set cpu_weights configuration rcdc 80
dict set cpu_weights configuration rcdc_sense 16
dict set cpu_weights configuration rcdc_mux6 17
dict set cpu_weights configuration rcdc_drive_pair 13
dict set cpu_weights configuration rcdc_rztc 15
dict set cpu_weights configuration rcdc_cint 13
dict set cpu_weights configuration rcdc_cboost 14
dict set cpu_weights configuration rcdc_clamp 15

# the part of each command bench outside ngspice
dict set cpu_weights command model 3
dict set cpu_weights command resolution 5
dict set cpu_weights command logic 6
dict set cpu_weights command flow 400

# a planted fault's own test, run by signoff in copies outside the run
# folder, on the patched and on a clean project
dict set cpu_weights fault vref_divider_past_switch_model 60
