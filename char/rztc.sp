* rcdc_rztc resistance and TC over temperature
* The deck sweeps temperature itself, so the corner sets only the resistor
* process and the supply.

.csparam vdd={vdd}
vnode node 0 dc {0.8*vdd}
vdrive drive 0 dc 0
xresistor node drive 0 rcdc_rztc

.control
set num_threads=1
dc temp -40 125 1
.include benches/include/counts.spice
let r_kohm = -(v(node) - v(drive))/i(vnode)/1e3

* three temperatures
let r_cold = 0
let r_room = 0
let r_hot = 0
meas dc r_cold find r_kohm at=-40
meas dc r_room find r_kohm at=27
meas dc r_hot find r_kohm at=125
if r_cold < 1 or r_room < 1 or r_hot < 1
  echo ERROR: a resistance measurement is missing
end
let tc_ppm_per_k = (r_hot - r_cold)/(r_room*165)*1e6
let tc_cold_ppm_per_k = (r_room - r_cold)/(r_room*67)*1e6
let tc_hot_ppm_per_k = (r_hot - r_room)/(r_room*98)*1e6
* larger half, so that a bow shows
let tc_abs_ppm_per_c = abs(tc_cold_ppm_per_k)
if abs(tc_hot_ppm_per_k) > tc_abs_ppm_per_c
  let tc_abs_ppm_per_c = abs(tc_hot_ppm_per_k)
end
echo r_kohm_m40c = $&r_cold
echo r_kohm_27c = $&r_room
echo r_kohm_125c = $&r_hot
echo tc_ppm_per_k = $&tc_ppm_per_k
echo tc_cold_ppm_per_k = $&tc_cold_ppm_per_k
echo tc_hot_ppm_per_k = $&tc_hot_ppm_per_k
echo tc_abs_ppm_per_c = $&tc_abs_ppm_per_c
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
