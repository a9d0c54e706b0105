* Convergence: the 50 pF point of cap_linearity alone, 1 ns maximum step
.param code=1 trelease=100n
.param c0=10p c1=50p c2=10p r0=20k r1=20k r2=20k
.include benches/include/macro.spice
.include benches/include/release.spice
* The capacitive runs keep ngspice's default trtol of 7, which the 50 pF
* point stands over 21 perturbed runs. trtol=1 is for the fast resistive edges.
.options trtol=7

.control
set num_threads=1
save v(osc_out)
* the length of the cap_linearity point that stopped at a 2 ns step
let stop = 100e-9 + 9.5 * 1.25 * (52.4e-9 * 50 + 310e-9)
tran 1n $&stop 0 1n
wrdata wave_50.txt v(osc_out)
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
