* Creep: periods of 5 pF and 64 kOhm to forty edges after release
.param code=1 trelease=100n
.param c0=10p c1=5p c2=10p r0=20k r1=64k r2=20k
.include benches/include/macro.spice
.include benches/include/release.spice

.control
set num_threads=1
save v(osc_out) v(pd_host)
let needed_edges = 40

* C1 at 5 pF
alterparam code = 1
reset
let first_stop = 100e-9 + 40.5 * (52.4e-9 * 5 + 350e-9)
.include benches/include/until_edges.spice
wrdata creep_c5.txt v(osc_out) v(pd_host)

* R1 at 64 kOhm
alterparam code = 4
reset
let first_stop = 100e-9 + 40.5 * (31.4e-9 * 64 + 50e-9)
.include benches/include/until_edges.spice
wrdata creep_r64.txt v(osc_out) v(pd_host)

.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
