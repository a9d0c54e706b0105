* Second rising edge after release at 8.2 kOhm, where counting starts soonest
.param code=4 trelease=100n
.param c0=10p c1=10p c2=10p r0=20k r1=8.2k r2=20k
.include benches/include/macro.spice
.include benches/include/release.spice

.control
set num_threads=1
save v(osc_out) v(pd)
let needed_edges = 2
let first_stop = 100e-9 + 1.8 * (31.4e-9 * 8.2 + 50e-9)
.include benches/include/until_edges.spice
let t_release = -1
meas tran t_release when v(pd)=$&edge_threshold fall=1
let t_first = -1
meas tran t_first when v(osc_out)=$&edge_threshold rise=1
let t_second = -1
meas tran t_second when v(osc_out)=$&edge_threshold rise=2
if (t_release < 0) or (t_first < 0) or (t_second < 0)
  echo "ERROR: second_edge: an edge is missing"
  quit 1
end
let first_edge_ns = (t_first - t_release) * 1e9
let second_edge_ns = (t_second - t_release) * 1e9
echo "first_edge_ns = $&first_edge_ns"
echo "second_edge_ns = $&second_edge_ns"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
