* CPU unit: 400 rppd segments, each to a 20 fF load
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
.subckt ten in vdd
xr0 in a0 0 rppd w=2e-6 l=10e-6 m=1 b=0
xr1 in a1 0 rppd w=2e-6 l=10e-6 m=1 b=0
xr2 in a2 0 rppd w=2e-6 l=10e-6 m=1 b=0
xr3 in a3 0 rppd w=2e-6 l=10e-6 m=1 b=0
xr4 in a4 0 rppd w=2e-6 l=10e-6 m=1 b=0
xr5 in a5 0 rhigh w=0.5e-6 l=5e-6 m=1 b=0
xr6 in a6 0 rhigh w=0.5e-6 l=5e-6 m=1 b=0
xr7 in a7 0 rhigh w=0.5e-6 l=5e-6 m=1 b=0
xr8 in a8 0 rhigh w=0.5e-6 l=5e-6 m=1 b=0
xr9 in a9 0 rhigh w=0.5e-6 l=5e-6 m=1 b=0
c0 a0 0 20f
c1 a1 0 20f
c2 a2 0 20f
c3 a3 0 20f
c4 a4 0 20f
c5 a5 0 20f
c6 a6 0 20f
c7 a7 0 20f
c8 a8 0 20f
c9 a9 0 20f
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
