* Model characterisation: trip point, driver and timing resistances
* C1's node is held by vnode with the loop open; pd low, sel on C1.
.param code=1
.param c0=10p c1=10p c2=10p r0=20k r1=20k r2=20k
.include benches/include/macro.spice
* Ten comparators with their self-biased bias need more than the default
* 100 iterations for the operating point at ss, -40 C.
.options itl1=500

* released, C1 picked
vpd pd_host 0 0
vsel2 sel2_host 0 {dvdd * floor(code / 4)}
vsel1 sel1_host 0 {dvdd * (floor(code / 2) - 2 * floor(code / 4))}
vsel0 sel0_host 0 {dvdd * (code - 2 * floor(code / 2))}

* node in the middle of each half's swing, with a = 0.6 as at 10 pF
.param node_rise={0.5 * vdd} node_fall={1.1 * vdd}
.csparam supply={vdd} node_fall={node_fall}
vnode csns1 0 {node_rise}

* D carries the node's displacement current, about 50 uA at 10 pF; pushed
* into D in the rising half and drawn from it in the falling half
idrive cdrv1 0 dc -50u

.control
set num_threads=1

* rising half: E high through R_up and the timing resistor into the node
op
.include benches/include/counts.spice
let rise_current = i(vnode)
let rise_e = v(xdut.xcore.xbranch1.e)
let r_up = (supply - rise_e) / rise_current
let r_rise = (rise_e - v(csns1)) / rise_current
let r_d_down = v(cdrv1) / 50e-6
let vref = v(xdut.xcore.vref)
print r_up r_rise rise_e rise_current vref r_d_down
* trip sweep within 10 mV of vref
let sweep_low = vref - 0.01
let sweep_high = vref + 0.01
let half = 0.5 * supply
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"
set half = "$&half"

* falling half: E low through R_dn
alter vnode dc = $&node_fall
alter idrive dc = 50e-6
op
.include benches/include/counts.spice
let fall_current = -i(vnode)
let fall_e = v(xdut.xcore.xbranch1.e)
let r_down = fall_e / fall_current
let r_fall = (v(csns1) - fall_e) / fall_current
let r_d_up = (supply - v(cdrv1)) / 50e-6
print r_down r_fall fall_e fall_current r_d_up

* trip point, where cmp falls as the node rises. A sweep down from above
* the trip point found the same point at tt but no operating point at its
* start at ss, -40 C; the comparator has no hysteresis.
dc vnode $sweep_low $sweep_high 0.1m
.include benches/include/counts.spice
meas dc trip_voltage when v(xdut.cmp)=$half fall=1

.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl static_cpu_s
.endc
.end
