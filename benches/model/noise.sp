* Resolution: noise at the trip point of C1's node, comparator and reference
* The loop is open, with D and E on ideal sources and E at the trip point,
* so the timing resistor carries no current and the node rests there with
* its own noise. rhold then ties the node to vnode, which leaves the
* comparator's and vref's noise; the comparator is read after its second
* stage, whose gain keeps it linear near the trip point.
.param code=1
.param c0=10p c1=10p c2=10p r0=20k r1=20k r2=20k
.include benches/include/macro.spice
.options itl1=500

* released, C1 picked
vpd pd_host 0 0
vsel2 sel2_host 0 {dvdd * floor(code / 4)}
vsel1 sel1_host 0 {dvdd * (floor(code / 2) - 2 * floor(code / 4))}
vsel0 sel0_host 0 {dvdd * (code - 2 * floor(code / 2))}

vd cdrv1 0 dc 0
ve xdut.xcore.xbranch1.e 0 dc {trip_voltage}
* 1 TOhm adds 0.13 fA/rtHz, against 0.9 pA/rtHz from 20 kOhm
vnode hold 0 dc {trip_voltage} ac 1
rhold hold csns1 1e12

.control
set num_threads=1

* the node's own noise, from the window's 10 kHz up
noise v(csns1) vnode dec 20 10k 10g
.include benches/include/counts.spice
let node_noise = onoise_total
print node_noise

* the node held: comparator and vref after the second stage
alter rhold = 1e-3
noise v(xdut.xcore.xbranch1.xsense.middlep, xdut.xcore.xbranch1.xsense.middlen) vnode dec 20 10k 10g
.include benches/include/counts.spice
let stage_noise = onoise_total
print stage_noise
ac lin 1 10k 10k
.include benches/include/counts.spice
let stage_gain = mag(v(xdut.xcore.xbranch1.xsense.middlep) - v(xdut.xcore.xbranch1.xsense.middlen))
print stage_gain
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl noise_cpu_s
.endc
.end
