* Convergence: the sequence's first 12 us at its 2 ns maximum step, 50 pF on C0
* the host sources of benches/sequence.sp; only its first release runs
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
tran 20n 12u 0 2n
wrdata conversion.txt v(osc_out) v(pd_host)
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
