* Wake-up: first counted period and first edge after release, at 5 pF, 50 pF and 8.2 kOhm
.param code=1 trelease=100n
.param c0=10p c1=5p c2=10p r0=20k r1=8.2k r2=20k
.include benches/include/macro.spice
.include benches/include/release.spice

.control
set num_threads=1
save v(osc_out) v(pd_host)

* Each release runs to five edges, and the settled period is e4 to e5.
let needed_edges = 5

* C1 at 5 pF
alterparam code = 1
alterparam c1 = 5p
reset
let first_stop = 100e-9 + 4.67 * (52.4e-9 * 5 + 350e-9)
.include benches/include/until_edges.spice
wrdata wake_c5.txt v(osc_out) v(pd_host)

* C1 at 50 pF
alterparam c1 = 50p
reset
let first_stop = 100e-9 + 4.67 * (52.4e-9 * 50 + 350e-9)
.include benches/include/until_edges.spice
wrdata wake_c50.txt v(osc_out) v(pd_host)

* R1 at 8.2 kOhm, where the first counted period comes soonest
alterparam code = 4
reset
let first_stop = 100e-9 + 4.67 * (31.4e-9 * 8.2 + 50e-9)
.include benches/include/until_edges.spice
wrdata wake_r8.2.txt v(osc_out) v(pd_host)

.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
