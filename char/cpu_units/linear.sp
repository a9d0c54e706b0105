* CPU unit: an RC ladder of 4000 resistors and 4000 capacitors
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
.subckt ten in vdd
r0 in n0 100
c0 n0 0 10f
r1 n0 n1 100
c1 n1 0 10f
r2 n1 n2 100
c2 n2 0 10f
r3 n2 n3 100
c3 n3 0 10f
r4 n3 n4 100
c4 n4 0 10f
r5 n4 n5 100
c5 n5 0 10f
r6 n5 n6 100
c6 n6 0 10f
r7 n6 n7 100
c7 n7 0 10f
r8 n7 n8 100
c8 n8 0 10f
r9 n8 n9 100
c9 n9 0 10f
.ends
.subckt thousand in vdd
x0 in vdd hundred
x1 in vdd hundred
x2 in vdd hundred
x3 in vdd hundred
x4 in vdd hundred
x5 in vdd hundred
x6 in vdd hundred
x7 in vdd hundred
x8 in vdd hundred
x9 in vdd hundred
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
x0 in vdd thousand
x1 in vdd thousand
x2 in vdd thousand
x3 in vdd thousand
.control
set num_threads=1
tran 0.1n 1u 0 0.1n
.include benches/include/counts.spice
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
