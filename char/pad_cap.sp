* Capacitive linearity against pad and trace capacitance
.param code=1 trelease=100n
.param c0=10p c1=10p c2=10p r0=20k r1=20k r2=20k
.include benches/include/macro.spice
.include benches/include/release.spice
.options trtol=7

* pad and trace beyond the board's 2 pF on every pin
.param cextra=0
cextra_cdrv0 cdrv0 0 {cextra}
cextra_csns0 csns0 0 {cextra}
cextra_cdrv1 cdrv1 0 {cextra}
cextra_csns1 csns1 0 {cextra}
cextra_cdrv2 cdrv2 0 {cextra}
cextra_csns2 csns2 0 {cextra}
cextra_rdrv0 rdrv0 0 {cextra}
cextra_rsns0 rsns0 0 {cextra}
cextra_rdrv1 rdrv1 0 {cextra}
cextra_rsns1 rsns1 0 {cextra}
cextra_rdrv2 rdrv2 0 {cextra}
cextra_rsns2 rsns2 0 {cextra}

.control
set num_threads=1
save v(osc_out)
* total pad and trace of 2, 4, 6 and 8 pF
foreach extra 0 2 4 6
  let farads = $extra * 1e-12
  alterparam cextra = $&farads
  shell mkdir -p extra_$extra
  * the five points and edges of cap_linearity
  foreach picofarad 5 10 15 30 50
    let capacitance = $picofarad * 1e-12
    alterparam c1 = $&capacitance
    reset
    let needed_edges = 3
    let first_stop = 100e-9 + 2.67 * (52.4e-9 * ($picofarad + $extra) + 350e-9)
.include benches/include/until_edges.spice
    wrdata extra_{$extra}/wave_{$picofarad}.txt v(osc_out)
  end
end
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
