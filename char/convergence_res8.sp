* Convergence: the 8.2 kOhm point of res_linearity alone, 1 ns maximum step
.param code=4 trelease=100n
.param c0=10p c1=10p c2=10p r0=20k r1=8.2k r2=20k
.include benches/include/macro.spice
.include benches/include/release.spice

.control
set num_threads=1
save v(osc_out)
* eight periods, past the edges where the res_linearity point stopped at typical
tran 1n 2.8u 0 1n
wrdata wave_8.2.txt v(osc_out)
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
