* rcdc_clamp junction voltages, node current and capacitance over the node's swing
* The junctions carry picoamperes at 125 C, femtoamperes at 27 C and far
* less at -40 C, so gmin and rshunt must stay far below their conductance,
* or they would set the inner voltages. The configuration sets gmin to
* 1e-30 and rshunt to 1e40 Ohm (2.5e-41 A at the end of the swing), which
* only keeps the matrix's diagonal nonzero. Each inner node's current
* balance then shows a point that ngspice left unconverged or at a false
* operating point, and the figure is withheld.

.csparam vdd={vdd}
* node swing with the loop's overshoot, -0.25 to 2.4 V at 1.32 V
.csparam swing_low={-0.25*vdd/1.32}
.csparam swing_high={2.4*vdd/1.32}

vavdd avdd 0 dc {vdd}
* node driven directly, so the source current is the cell's own
vswing node 0 dc 0 ac 1
xclamp node avdd 0 rcdc_clamp

.control
set num_threads=1
save v(node) v(avdd) i(vswing)
+ v(xclamp.upper1) v(xclamp.upper2) v(xclamp.upper3) v(xclamp.upper4)
+ v(xclamp.upper5) v(xclamp.lower1) v(xclamp.lower2)
+ @q.xclamp.xq1.qnpn13g2[ie] @q.xclamp.xq2.qnpn13g2[ie] @q.xclamp.xq2.qnpn13g2[ib]
+ @q.xclamp.xq2.qnpn13g2[ic] @q.xclamp.xq2.qnpn13g2[is] @q.xclamp.xq3.qnpn13g2[ib]
+ @q.xclamp.xq3.qnpn13g2[ic] @q.xclamp.xq3.qnpn13g2[is]

* swing sweep
* Steps of 0.005 to 0.025 V stopped with 'timestep too small' at the npn,
* where 0.05 V runs through: ngspice carries each point into the next, and
* a Newton attempt that diverges leaves the kit's OSDI pmos at a
* non-finite iterate.
dc vswing $&swing_low $&swing_high 0.05
.include benches/include/counts.spice
let last = length(v(node)) - 1
let vn = v(node)
let u1 = v(xclamp.upper1)
let u2 = v(xclamp.upper2)
let u3 = v(xclamp.upper3)
let u4 = v(xclamp.upper4)
let u5 = v(xclamp.upper5)
let w1 = v(xclamp.lower1)
let w2 = v(xclamp.lower2)
let supply = v(avdd)

* forward voltage of every junction at every point
* upper pmos, node to avdd: p+ source to its own n-well (drain and gate on
* the well), then the n-well to the substrate
let upper_m1 = vn - u1
let upper_m2 = u1 - u2
let upper_m3 = u2 - u3
let upper_m4 = u3 - u4
let upper_m5 = u4 - u5
let upper_m6 = u5 - supply
let well_m1 = -u1
let well_m2 = -u2
let well_m3 = -u3
let well_m4 = -u4
let well_m5 = -u5
* lower npn from avss up to the node, base on collector: emitter-base,
* then collector-substrate (q1's collector is on avss)
let lower_q1 = -w1
let lower_q2 = w1 - w2
let lower_q3 = w2 - vn
let collector_q2 = -w1
let collector_q3 = -w2

let forward_v_max = -10
foreach junction upper_m1 upper_m2 upper_m3 upper_m4 upper_m5 upper_m6 well_m1 well_m2 well_m3 well_m4 well_m5 lower_q1 lower_q2 lower_q3 collector_q2 collector_q3
  let peak = vecmax({$junction})
  echo {$junction}_v = $&peak
  if peak > forward_v_max
    let forward_v_max = peak
  end
end

* the node's emitter in reverse at the top of the swing (the model's
* vbe_max is 1.6 V)
let reverse_q3 = vecmax(vn - w2)
echo reverse_q3_v = $&reverse_q3

* node current into the cell
let node_current = -i(vswing)*1e9
let node_current_low_na = node_current[0]
let node_current_high_na = node_current[last]
let node_current_na = vecmax(abs(node_current))
echo node_current_low_na = $&node_current_low_na
echo node_current_high_na = $&node_current_high_na
echo node_current_na = $&node_current_na

* current balance at the lower inner nodes, from the npn's terminal
* currents (collector ic + is, base ib, emitter ie), at each point as a
* fraction of the node's own currents, which the 0.1 fA floor keeps from
* judging points where every current is below ngspice's resolution.
* Converged points balanced within 0.7% (reltol is 1e-3), and the false
* operating points met at 27 C within no better than 9.5%. A 1 fA floor
* let a false point at -40 C through at 1.2%.
let sum_lower1 = @q.xclamp.xq1.qnpn13g2[ie] + @q.xclamp.xq2.qnpn13g2[ib] + @q.xclamp.xq2.qnpn13g2[ic] + @q.xclamp.xq2.qnpn13g2[is]
let big_lower1 = abs(@q.xclamp.xq1.qnpn13g2[ie]) + abs(@q.xclamp.xq2.qnpn13g2[ib]) + abs(@q.xclamp.xq2.qnpn13g2[ic] + @q.xclamp.xq2.qnpn13g2[is]) + 1e-30
let sum_lower2 = @q.xclamp.xq2.qnpn13g2[ie] + @q.xclamp.xq3.qnpn13g2[ib] + @q.xclamp.xq3.qnpn13g2[ic] + @q.xclamp.xq3.qnpn13g2[is]
let big_lower2 = abs(@q.xclamp.xq2.qnpn13g2[ie]) + abs(@q.xclamp.xq3.qnpn13g2[ib]) + abs(@q.xclamp.xq3.qnpn13g2[ic] + @q.xclamp.xq3.qnpn13g2[is]) + 1e-30
let balance = vecmax(abs(sum_lower1)/(big_lower1 + 1e-16))
let balance_lower2 = vecmax(abs(sum_lower2)/(big_lower2 + 1e-16))
if balance_lower2 > balance
  let balance = balance_lower2
end
* The upper pmos are alike and in series, so a converged point gives each
* the same current and voltage: their spread at the top of the swing.
let top = vector(6)
let top[0] = upper_m1[last]
let top[1] = upper_m2[last]
let top[2] = upper_m3[last]
let top[3] = upper_m4[last]
let top[4] = upper_m5[last]
let top[5] = upper_m6[last]
let upper_spread = vecmax(top) - vecmin(top)
echo balance_lower = $&balance
echo upper_spread_v = $&upper_spread
if balance < 0.02 and upper_spread < 0.002
  echo forward_v_max = $&forward_v_max
else
  echo ERROR: an inner node does not balance, forward_v_max withheld
end

* node capacitance at points across the swing
* Running maxima are kept in shell variables, because each ac run makes a
* new current plot that hides the vectors of the dc plot.
set clamp_max = 0
foreach fraction -0.25 0 0.6 1.2 1.8 2.4
  let bias = $fraction*vdd/1.32
  alter vswing dc = $&bias
  ac lin 1 1meg 1meg
.include benches/include/counts.spice
  let omega = 2*pi*frequency
  let cell_ff = real(imag(-i(vswing))/omega*1e15)
  if cell_ff > $clamp_max
    set clamp_max = "$&cell_ff"
  end
end
echo clamp_ff = $clamp_max
if $clamp_max < 0.1
  echo ERROR: a capacitance measurement is missing
end
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
