* Convert: 10 pF on C1 through the whole circuit and its counter
* The sequencer launches pd from a clock edge: the counter's clock rises at
* 10 ns and every 20 ns after, so pd crosses mid-swing at 111 ns and the
* window opens at the 130 ns edge.
.param code=1 trelease=110.5n
.param c0=10p c1=10p c2=10p r0=20k r1=20k r2=20k
.include benches/include/macro.spice
.include benches/include/release.spice

* counter
vwindow window_host 0 0
.include benches/include/counter_cosim.spice

.control
set num_threads=1
save v(osc_out) v(pd_host)
* done rises at 100.13 us
tran 20n 100.4u 0 2n
.include benches/include/counts.spice
wrdata conversion.txt v(osc_out) v(pd_host)
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
