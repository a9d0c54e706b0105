* Crosstalk: C1 at 10 pF, both off capacitive branches unloaded and at 50 pF
.param code=1 trelease=100n
* 1 aF stands for no sensor
.param c0=1e-18 c1=10p c2=1e-18 r0=20k r1=20k r2=20k
.include benches/include/macro.spice
.include benches/include/release.spice
* The capacitive runs keep ngspice's default trtol of 7, which the 50 pF
* point stands over 21 perturbed runs. trtol=1 is for the fast resistive edges.
.options trtol=7

.control
set num_threads=1
save v(osc_out)
foreach picofarad 0 50
  let capacitance = max($picofarad * 1e-12, 1e-18)
  alterparam c0 = $&capacitance
  alterparam c2 = $&capacitance
  reset
  * three edges, for the period e2 to e3
  let needed_edges = 3
  let first_stop = 100e-9 + 2.67 * (52.4e-9 * 10 + 350e-9)
.include benches/include/until_edges.spice
  wrdata wave_{$picofarad}.txt v(osc_out)
end
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
