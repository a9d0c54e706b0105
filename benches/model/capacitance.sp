* Model characterisation: C_total and C_couple of a capacitive and a resistive branch
* Each branch's node, D and E are held by ideal sources, and the node alone
* carries the AC signal. The currents into D and E are then jw times their
* coupling to the node, and the node's own current is G + jw C_total.
.param code=1
.param c0=10p c1=10p c2=10p r0=20k r1=20k r2=20k
.include benches/include/macro.spice
.options itl1=500

* released, C1 picked first
vpd pd_host 0 0
vsel2 sel2_host 0 {dvdd * floor(code / 4)}
vsel1 sel1_host 0 {dvdd * (floor(code / 2) - 2 * floor(code / 4))}
vsel0 sel0_host 0 {dvdd * (code - 2 * floor(code / 2))}

* node in the middle of each half's swing, a = 0.6 on C1 and 0.8 on R1
.csparam supply={vdd}
.csparam cap_node_rise={0.5 * vdd} cap_node_fall={1.1 * vdd}
.csparam res_node_rise={0.4 * vdd} res_node_fall={1.2 * vdd}

* C1: node and D on pins, E inside the branch
vcap_node csns1 0 dc {0.5 * vdd} ac 1
vcap_d cdrv1 0 dc 0
vcap_e xdut.xcore.xbranch1.e 0 dc {vdd}

* R1: node and E on pins, D inside the branch
vres_node rsns1 0 dc {0.4 * vdd}
vres_d xdut.xcore.xbranch4.d 0 dc 0
vres_e rdrv1 0 dc {vdd}

.control
set num_threads=1
let omega = 2 * pi * 1e6
set omega = "$&omega"

* C1, rising half: D low, E high
ac lin 1 1meg 1meg
.include benches/include/counts.spice
let cap_total_rise = imag(-i(vcap_node)) / $omega
let cap_d_rise = imag(i(vcap_d)) / $omega
let cap_e_rise = imag(i(vcap_e)) / $omega
print cap_total_rise cap_d_rise cap_e_rise

* C1, falling half: D high, E low
alter vcap_node dc = $&cap_node_fall
alter vcap_d dc = $&supply
alter vcap_e dc = 0
ac lin 1 1meg 1meg
.include benches/include/counts.spice
let cap_total_fall = imag(-i(vcap_node)) / $omega
let cap_d_fall = imag(i(vcap_d)) / $omega
let cap_e_fall = imag(i(vcap_e)) / $omega
print cap_total_fall cap_d_fall cap_e_fall

* R1 picked, its node carries the signal
alter vsel2 dc = $&supply
alter vsel1 dc = 0
alter vsel0 dc = 0
alter vcap_node ac = 0
alter vres_node ac = 1

* R1, rising half
ac lin 1 1meg 1meg
.include benches/include/counts.spice
let res_total_rise = imag(-i(vres_node)) / $omega
let res_d_rise = imag(i(vres_d)) / $omega
let res_e_rise = imag(i(vres_e)) / $omega
print res_total_rise res_d_rise res_e_rise

* R1, falling half
alter vres_node dc = $&res_node_fall
alter vres_d dc = $&supply
alter vres_e dc = 0
ac lin 1 1meg 1meg
.include benches/include/counts.spice
let res_total_fall = imag(-i(vres_node)) / $omega
let res_d_fall = imag(i(vres_d)) / $omega
let res_e_fall = imag(i(vres_e)) / $omega
print res_total_fall res_d_fall res_e_fall

.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl capacitance_cpu_s
.endc
.end
