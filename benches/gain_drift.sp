* Capacitive gain drift: gain between 5 and 50 pF at -40, 27 and 125 C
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
foreach celsius -40 27 125
  foreach picofarad 5 50
    let capacitance = $picofarad * 1e-12
    alterparam c1 = $&capacitance
    reset
    * the bench sets its own temperatures, after reset
    option temp=$celsius
    * three edges, for the period e2 to e3
    let needed_edges = 3
    let first_stop = 100e-9 + 2.67 * (52.4e-9 * $picofarad + 350e-9)
.include benches/include/until_edges.spice
    set label = $celsius
    if $celsius < 0
      let magnitude = -$celsius
      set label = m$&magnitude
    end
    wrdata drift_{$label}_{$picofarad}.txt v(osc_out)
  end
end
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
