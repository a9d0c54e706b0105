* CPU unit: 400 dantenna diodes, forward biased through 100 kOhm
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
.subckt ten in vdd
r0 in k0 100k
r1 in k1 100k
r2 in k2 100k
r3 in k3 100k
r4 in k4 100k
r5 in k5 100k
r6 in k6 100k
r7 in k7 100k
r8 in k8 100k
r9 in k9 100k
xd0 k0 0 dantenna w=0.78e-6 l=0.78e-6
xd1 k1 0 dantenna w=0.78e-6 l=0.78e-6
xd2 k2 0 dantenna w=0.78e-6 l=0.78e-6
xd3 k3 0 dantenna w=0.78e-6 l=0.78e-6
xd4 k4 0 dantenna w=0.78e-6 l=0.78e-6
xd5 k5 0 dantenna w=0.78e-6 l=0.78e-6
xd6 k6 0 dantenna w=0.78e-6 l=0.78e-6
xd7 k7 0 dantenna w=0.78e-6 l=0.78e-6
xd8 k8 0 dantenna w=0.78e-6 l=0.78e-6
xd9 k9 0 dantenna w=0.78e-6 l=0.78e-6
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
