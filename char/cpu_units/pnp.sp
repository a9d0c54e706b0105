* CPU unit: 400 pnpMPA, diode-connected to ground through 100 kOhm
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
.subckt ten in vdd
r0 in b0 100k
r1 in b1 100k
r2 in b2 100k
r3 in b3 100k
r4 in b4 100k
r5 in b5 100k
r6 in b6 100k
r7 in b7 100k
r8 in b8 100k
r9 in b9 100k
xq0 0 0 b0 pnpMPA a=2.04e-13 p=1.96e-06
xq1 0 0 b1 pnpMPA a=2.04e-13 p=1.96e-06
xq2 0 0 b2 pnpMPA a=2.04e-13 p=1.96e-06
xq3 0 0 b3 pnpMPA a=2.04e-13 p=1.96e-06
xq4 0 0 b4 pnpMPA a=2.04e-13 p=1.96e-06
xq5 0 0 b5 pnpMPA a=2.04e-13 p=1.96e-06
xq6 0 0 b6 pnpMPA a=2.04e-13 p=1.96e-06
xq7 0 0 b7 pnpMPA a=2.04e-13 p=1.96e-06
xq8 0 0 b8 pnpMPA a=2.04e-13 p=1.96e-06
xq9 0 0 b9 pnpMPA a=2.04e-13 p=1.96e-06
.ends
.subckt hundred in vdd
x0 in vdd ten
x1 in vdd ten
x2 in vdd ten
x3 in vdd ten
x4 in vdd ten
x5 in vdd ten
x6 in vdd ten
x7 in vdd ten
x8 in vdd ten
x9 in vdd ten
.ends
x0 in vdd hundred
x1 in vdd hundred
x2 in vdd hundred
x3 in vdd hundred
.control
set num_threads=1
tran 0.1n 1u 0 0.1n
.include benches/include/counts.spice
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
