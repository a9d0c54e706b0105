* CPU unit: 400 lv inverters, 800 PSP103 devices
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
.subckt ten in vdd
xn0 a in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp0 a in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn1 b a 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp1 b a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn2 c b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp2 c b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn3 d c 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp3 d c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn4 e d 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xp4 e d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
ce e 0 5f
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
