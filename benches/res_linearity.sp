* Resistive linearity: period of R1 from 8.2 to 64 kOhm
.param code=4 trelease=100n
.param c0=10p c1=10p c2=10p r0=20k r1=20k r2=20k
.include benches/include/macro.spice
.include benches/include/release.spice

.control
set num_threads=1
save v(osc_out)
* six points, dense at the low end where the bend is
foreach kiloohm 8.2 10 15 20 30 64
  let resistance = $kiloohm * 1e3
  alterparam r1 = $&resistance
  reset
  * five edges, for the period e4 to e5
  let needed_edges = 5
  let first_stop = 100e-9 + 4.67 * (31.4e-9 * $kiloohm + 50e-9)
.include benches/include/until_edges.spice
  wrdata wave_{$kiloohm}.txt v(osc_out)
end
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
