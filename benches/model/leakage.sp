* Model characterisation: node leakage of one clamp alone
* In the trip point deck, this clamp at -40 C kept the operating point
* from converging on either solver at some corner, so it runs apart.
.param node_rise={0.5 * vdd} node_fall={1.1 * vdd}
.csparam node_fall={node_fall}

vavdd avdd 0 {vdd}
* node in the middle of each half's swing
vprobe probe 0 {node_rise}
xclamp_probe probe avdd 0 rcdc_clamp

.control
set num_threads=1

* rising half
op
.include benches/include/counts.spice
let leakage_rise = i(vprobe)
print leakage_rise

* falling half
alter vprobe dc = $&node_fall
op
.include benches/include/counts.spice
let leakage_fall = i(vprobe)
print leakage_fall

.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl leakage_cpu_s
.endc
.end
