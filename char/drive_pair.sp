drive pair edges, output resistance and parked leakage

* enable and comparator, real edges through the mux output resistance
vavdd avdd 0 {vdd}
ven en_source 0 pulse(0 {vdd} 2u 0.2n 0.2n 10u 20u)
ren en_source en 1k
vcmp cmp_source 0 pulse({vdd} 0 3u 0.2n 0.2n 1u 20u)
rcmp cmp_source cmp 1k
ccmp cmp 0 10f

xdrive cmp en d e avdd 0 rcdc_drive_pair

* capacitive branch at 50 pF: D's pad, sensor and Cboost into the floating
* node with its pad, and the branch's wire estimates
cpad_d d 0 2p
cwire_d d 0 40f
csensor d node 50p
cboost d node 5p
cpad_node node 0 2p
cwire_node node 0 30f
rnode node 0 1g
* rdrv pin with the sensor, as vdd/2 behind 4.1k
ce e 0 2p
vmiddle middle 0 {vdd/2}
re e middle 4.1k

.control
set num_threads=1
save v(d) v(e) v(cmp) v(en) i(vavdd) v(middle)
tran 0.5n 4.5u
.include benches/include/counts.spice
let vsupply = v(middle)[0]*2

* parked, en = 0
meas tran iparked avg i(vavdd) from=1u to=2u
let iparked_na = -1e9*iparked

* E up at 2.5 us, E down at 3.5 us
meas tran eup find v(e) at=2.9u
meas tran edown find v(e) at=3.9u
let e_up_ohm = (vsupply - eup)*4.1k/(eup - vsupply/2)
let e_down_ohm = edown*4.1k/(vsupply/2 - edown)

* D edges into the branch
let low = 0.1*vsupply
let high = 0.9*vsupply
let half = 0.5*vsupply
meas tran dlow when v(d)=$&low rise=1
meas tran dhigh when v(d)=$&high rise=1
meas tran fhigh when v(d)=$&high fall=1
meas tran flow when v(d)=$&low fall=1
let d_rise_ns = 1e9*(dhigh - dlow)
let d_fall_ns = 1e9*(flow - fhigh)

* delays from cmp at vdd/2
meas tran tcmpfall when v(cmp)=$&half fall=1
meas tran tcmprise when v(cmp)=$&half rise=1
meas tran tdrise when v(d)=$&half rise=1
meas tran tdfall when v(d)=$&half fall=1
meas tran tefall when v(e)=$&half fall=1
meas tran terise when v(e)=$&half rise=2
let delay_d_rise_ns = 1e9*(tdrise - tcmpfall)
let delay_e_fall_ns = 1e9*(tefall - tcmpfall)
let delay_d_fall_ns = 1e9*(tdfall - tcmprise)
let delay_e_rise_ns = 1e9*(terise - tcmprise)

echo "d_rise_ns = $&d_rise_ns"
echo "rise_ns = $&d_rise_ns"
echo "d_fall_ns = $&d_fall_ns"
echo "e_up_ohm = $&e_up_ohm"
echo "e_down_ohm = $&e_down_ohm"
echo "iparked_na = $&iparked_na"
echo "delay_d_rise_ns = $&delay_d_rise_ns"
echo "delay_d_fall_ns = $&delay_d_fall_ns"
echo "delay_e_rise_ns = $&delay_e_rise_ns"
echo "delay_e_fall_ns = $&delay_e_fall_ns"
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
