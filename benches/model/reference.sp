* Model characterisation: the whole circuit at 10 pF, the model's reference
.param code=1 trelease=100n
.param c0=10p c1=10p c2=10p r0=20k r1=20k r2=20k
.include benches/include/macro.spice
.include benches/include/release.spice
* capacitive runs, as on the linearity bench
.options trtol=7

.control
set num_threads=1
save v(osc_out)
* edges e1 to e4, for the periods e2 to e4
let needed_edges = 4
let first_stop = reference_stop
.include benches/include/until_edges.spice
wrdata reference.txt v(osc_out)
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl reference_cpu_s
.endc
.end
