* Convergence: convert to 40 us, 2 ns maximum step
.param code=1 trelease=110.5n
.param c0=10p c1=10p c2=10p r0=20k r1=20k r2=20k
.include benches/include/macro.spice
.include benches/include/release.spice

* counter, full window
.include benches/include/counter_cosim.spice
vwindow window_host 0 0

.control
set num_threads=1
save v(osc_out) v(pd_host)
* done comes at 100.13 us, so no counts are written
tran 20n 40u 0 2n
wrdata conversion.txt v(osc_out) v(pd_host)
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
