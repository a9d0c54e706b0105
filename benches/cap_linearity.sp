* Capacitive linearity: period of C1 from 5 to 50 pF
.param code=1 trelease=100n
.param c0=10p c1=10p c2=10p r0=20k r1=20k r2=20k
.include benches/include/macro.spice
.include benches/include/release.spice
* The capacitive runs keep ngspice's default trtol of 7, which the 50 pF
* point stands over 21 perturbed runs. trtol=1 is for the fast resistive edges.
.options trtol=7

.control
set num_threads=1
save v(osc_out)
* five points, dense at the low end where the bend is
foreach picofarad 5 10 15 30 50
  let capacitance = $picofarad * 1e-12
  alterparam c1 = $&capacitance
  reset
  * three edges, for the first counted period e2 to e3
  let needed_edges = 3
  let first_stop = 100e-9 + 2.67 * (52.4e-9 * $picofarad + 350e-9)
.include benches/include/until_edges.spice
  wrdata wave_{$picofarad}.txt v(osc_out)
end
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
