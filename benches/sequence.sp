* Sequence: each branch in turn, with its own sensor value, 10 us of sleep between
* Every conversion uses the counter's 10 us window, to keep the run within
* its CPU budget; the 100 us window is held by the convert bench at every
* corner. Each release sits 1020 clocks after the one before, so every
* release has the same phase of the counter's clock as in the convert bench.
* sel changes 5 us before a release, while pd is high.
.param c0=50p c1=45p c2=40p r0=64k r1=57k r2=50k
.param first=110.5n short=20.4u short_awake=10.3u
.param t1={first + short} t2={t1 + short} t3={t2 + short} t4={t3 + short} t5={t4 + short}
.include benches/include/macro.spice

* host
vpd pd_host 0 pwl(0 {dvdd}
+ {first} {dvdd} {first + 1n} 0 {first + short_awake} 0 {first + short_awake + 1n} {dvdd}
+ {t1} {dvdd} {t1 + 1n} 0 {t1 + short_awake} 0 {t1 + short_awake + 1n} {dvdd}
+ {t2} {dvdd} {t2 + 1n} 0 {t2 + short_awake} 0 {t2 + short_awake + 1n} {dvdd}
+ {t3} {dvdd} {t3 + 1n} 0 {t3 + short_awake} 0 {t3 + short_awake + 1n} {dvdd}
+ {t4} {dvdd} {t4 + 1n} 0 {t4 + short_awake} 0 {t4 + short_awake + 1n} {dvdd}
+ {t5} {dvdd} {t5 + 1n} 0 {t5 + short_awake} 0 {t5 + short_awake + 1n} {dvdd})
vwindow window_host 0 {dvdd}
* codes 0 1 2 3 4 5
vsel0 sel0_host 0 pwl(0 0
+ {t1 - 5u} 0 {t1 - 5u + 1n} {dvdd}
+ {t2 - 5u} {dvdd} {t2 - 5u + 1n} 0
+ {t3 - 5u} 0 {t3 - 5u + 1n} {dvdd}
+ {t4 - 5u} {dvdd} {t4 - 5u + 1n} 0
+ {t5 - 5u} 0 {t5 - 5u + 1n} {dvdd})
vsel1 sel1_host 0 pwl(0 0
+ {t2 - 5u} 0 {t2 - 5u + 1n} {dvdd}
+ {t4 - 5u} {dvdd} {t4 - 5u + 1n} 0)
vsel2 sel2_host 0 pwl(0 0
+ {t4 - 5u} 0 {t4 - 5u + 1n} {dvdd})

* counter
.include benches/include/counter_cosim.spice

.control
set num_threads=1
save v(osc_out) v(pd_host)
* The last done rises near 112.1 us. The first 12 us of the 50 pF and of
* the 64 kOhm conversion are cases of make convergence.
tran 20n 112.6u 0 2n
.include benches/include/counts.spice
wrdata conversion.txt v(osc_out) v(pd_host)
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
