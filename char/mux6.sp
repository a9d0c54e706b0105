branch mux delay into six drive pairs, and its leakage

vavdd avdd 0 {vdd}
vload load_supply 0 {vdd}

* comparator outputs through the sense output resistance
vcmp0 source0 0 {vdd}
vcmp1 source1 0 {vdd}
vcmp2 source2 0 pulse({vdd} 0 200n 0.3n 0.3n 200n 1u)
vcmp3 source3 0 pulse({vdd} 0 300n 0.3n 0.3n 200n 1u)
vcmp4 source4 0 {vdd}
vcmp5 source5 0 {vdd}
rcmp0 source0 cmp0 2k
rcmp1 source1 cmp1 2k
rcmp2 source2 cmp2 2k
rcmp3 source3 cmp3 2k
rcmp4 source4 cmp4 2k
rcmp5 source5 cmp5 2k

* branch 2 picked until 1 us, then nothing
vpick2 pick_source2 0 pwl(0 {vdd} 1u {vdd} 1.0003u 0)
rpick2 pick_source2 pick2 1k
xmux cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 0 0 pick2 0 0 0 cmp avdd 0 rcdc_mux6

* six drive pairs and the wire
cwire cmp 0 30f
ven2 en2 0 {vdd}
xdrive0 cmp 0 d0 e0 load_supply 0 rcdc_drive_pair
xdrive1 cmp 0 d1 e1 load_supply 0 rcdc_drive_pair
xdrive2 cmp en2 d2 e2 load_supply 0 rcdc_drive_pair
xdrive3 cmp 0 d3 e3 load_supply 0 rcdc_drive_pair
xdrive4 cmp 0 d4 e4 load_supply 0 rcdc_drive_pair
xdrive5 cmp 0 d5 e5 load_supply 0 rcdc_drive_pair
cd2 d2 0 5p
ce2 e2 0 2p

.control
set num_threads=1
save v(cmp) v(cmp2) i(vavdd) v(load_supply)
tran 0.2n 2u
.include benches/include/counts.spice
let vsupply = v(load_supply)[0]
let half = vsupply/2

* picked input to output
meas tran infall when v(cmp2)=$&half fall=1
meas tran outfall when v(cmp)=$&half fall=1
meas tran inrise when v(cmp2)=$&half rise=1
meas tran outrise when v(cmp)=$&half rise=1
let delay_fall_ns = 1e9*(outfall - infall)
let delay_rise_ns = 1e9*(outrise - inrise)

* unpicked input and no pick leave cmp high
meas tran quiet_picked min v(cmp) from=450n to=1u
meas tran quiet_none min v(cmp) from=1.05u to=2u
let quiet_picked_ratio = quiet_picked/vsupply
let quiet_none_ratio = quiet_none/vsupply

* leakage with every input high
meas tran leak_picked avg i(vavdd) from=700n to=1u
meas tran leak_none avg i(vavdd) from=1.6u to=2u
let ileak_picked_na = -1e9*leak_picked
let ileak_none_na = -1e9*leak_none

let delay_ns = delay_fall_ns
if delay_rise_ns > delay_ns
  let delay_ns = delay_rise_ns
end
echo "delay_ns = $&delay_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "quiet_picked_ratio = $&quiet_picked_ratio"
echo "quiet_none_ratio = $&quiet_none_ratio"
echo "ileak_picked_na = $&ileak_picked_na"
echo "ileak_none_na = $&ileak_none_na"
if quiet_picked_ratio < 0.9
  echo "ERROR: unpicked input reached cmp"
end
if quiet_none_ratio < 0.9
  echo "ERROR: cmp low with nothing picked"
end
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
