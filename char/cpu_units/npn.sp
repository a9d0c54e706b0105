* CPU unit: 400 npn13G2, diode-connected behind 100 kOhm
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
xq0 b0 b0 0 0 npn13G2 Nx=1
xq1 b1 b1 0 0 npn13G2 Nx=1
xq2 b2 b2 0 0 npn13G2 Nx=1
xq3 b3 b3 0 0 npn13G2 Nx=1
xq4 b4 b4 0 0 npn13G2 Nx=1
xq5 b5 b5 0 0 npn13G2 Nx=1
xq6 b6 b6 0 0 npn13G2 Nx=1
xq7 b7 b7 0 0 npn13G2 Nx=1
xq8 b8 b8 0 0 npn13G2 Nx=1
xq9 b9 b9 0 0 npn13G2 Nx=1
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
