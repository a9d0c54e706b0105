* rcdc_clamp junction voltages, well balance, node current and capacitance over the node swing
* The upper stack's junctions are the kit's pnpMPA, so each well's vertical
* pnp to the substrate is in the run. The lower stack's isolated p-wells are
* the cell's stand-in junctions and npn.

* The wells carry femtoamperes, so the signed-off rshunt (1 TOhm a node) is
* taken out and gmin lowered. At 125 C gmin is 1e-18, well below the
* junction currents. At 27 C and below the junction currents are under any
* gmin that still converges (1e-17 gave nanoamperes of false current), so
* gmin stays at 1e-15 there, the wells follow it, and the balance shows it.
.option gmin=1e-15 abstol=1e-20 rshunt=1e30
.csparam vdd={vdd}
* node swing, -0.25 to 2.4 V at 1.32 V
.csparam swing_low={-0.25*vdd/1.32}
.csparam swing_high={2.4*vdd/1.32}

vavdd avdd 0 dc {vdd}
* node driven directly, so the source current is the cell's own
vswing node 0 dc 0 ac 1
xclamp node avdd 0 rcdc_clamp
* temperature, to pick gmin
btemperature temperature 0 v=temper

.control
set num_threads=1
save v(node) v(avdd) i(vswing) v(temperature)
+ xclamp.upper1 xclamp.upper2 xclamp.upper3 xclamp.upper4 xclamp.lower1 xclamp.lower2
+ @d.xclamp.d.xd1.darea[id] @d.xclamp.d.xd1.dperimeter[id] @d.xclamp.d.xd1.dcorner[id]
+ @d.xclamp.d.xd2.darea[id] @d.xclamp.d.xd2.dperimeter[id] @d.xclamp.d.xd2.dcorner[id]
+ @d.xclamp.d.xd3.darea[id] @d.xclamp.d.xd3.dperimeter[id] @d.xclamp.d.xd3.dcorner[id]
+ @d.xclamp.d.xd4.darea[id] @d.xclamp.d.xd4.dedge[id]
+ @d.xclamp.d.xd5.darea[id] @d.xclamp.d.xd5.dedge[id]
+ @q.xclamp.q6[ib] @q.xclamp.q6[ic] @q.xclamp.q7[ib] @q.xclamp.q7[ic]
+ @q.xclamp.xq1.qpnpmpa[ib] @q.xclamp.xq1.qpnpmpa[ic]
+ @q.xclamp.xq2.qpnpmpa[ib] @q.xclamp.xq2.qpnpmpa[ic]
+ @q.xclamp.xq3.qpnpmpa[ib] @q.xclamp.xq3.qpnpmpa[ic]
+ @q.xclamp.xq4.qpnpmpa[ib] @q.xclamp.xq4.qpnpmpa[ic]
+ @q.xclamp.xq5.qpnpmpa[ib] @q.xclamp.xq5.qpnpmpa[ic]

* gmin by temperature
op
if v(temperature) > 100
  option gmin=1e-18
  set gmin_floor = 1e-18
else
  set gmin_floor = 1e-15
end

* swing sweep
dc vswing $&swing_low $&swing_high 0.005
let last = length(v(node)) - 1
let ground = 0*v(node)

* net voltages
let vn = v(node)
let vdd_net = v(avdd)
let u1 = v(xclamp.upper1)
let u2 = v(xclamp.upper2)
let u3 = v(xclamp.upper3)
let u4 = v(xclamp.upper4)
let w1 = v(xclamp.lower1)
let w2 = v(xclamp.lower2)

* p+ to n-well junctions, forward voltage
let junction_d1 = vecmax(vn - u1)
let junction_d2 = vecmax(u1 - u2)
let junction_d3 = vecmax(u2 - u3)
let junction_d4 = vecmax(u3 - u4)
let junction_d5 = vecmax(u4 - vdd_net)
* n-well to substrate junctions
let well_upper1 = vecmax(ground - u1)
let well_upper2 = vecmax(ground - u2)
let well_upper3 = vecmax(ground - u3)
let well_upper4 = vecmax(ground - u4)
* n+ to p-well junctions, from avss up to the node
let junction_d6 = vecmax(ground - w1)
let junction_d7 = vecmax(w1 - w2)
let junction_d8 = vecmax(w2 - vn)
* p-well to deep n-well junctions
let pwell_lower1 = vecmax(w1 - vdd_net)
let pwell_lower2 = vecmax(w2 - vdd_net)
* deep n-well to substrate
let dnw_substrate = vecmax(ground - vdd_net)

let lower_junctions = vector(3)
let lower_junctions[0] = junction_d6
let lower_junctions[1] = junction_d7
let lower_junctions[2] = junction_d8
let lower_junction_max_v = vecmax(lower_junctions)
let junctions = vector(15)
let junctions[0] = junction_d1
let junctions[1] = junction_d2
let junctions[2] = junction_d3
let junctions[3] = junction_d4
let junctions[4] = junction_d5
let junctions[5] = junction_d6
let junctions[6] = junction_d7
let junctions[7] = junction_d8
let junctions[8] = well_upper1
let junctions[9] = well_upper2
let junctions[10] = well_upper3
let junctions[11] = well_upper4
let junctions[12] = pwell_lower1
let junctions[13] = pwell_lower2
let junctions[14] = dnw_substrate
let junction_max_v = vecmax(junctions)

* Junction currents less their gmin share, positive into the device's
* anode or terminal. gmin sits across each diode and across each bipolar
* junction.
let d1 = @d.xclamp.d.xd1.darea[id] + @d.xclamp.d.xd1.dperimeter[id] + @d.xclamp.d.xd1.dcorner[id] - 3*$gmin_floor*(ground - w1)
let d2 = @d.xclamp.d.xd2.darea[id] + @d.xclamp.d.xd2.dperimeter[id] + @d.xclamp.d.xd2.dcorner[id] - 3*$gmin_floor*(w1 - w2)
let d3 = @d.xclamp.d.xd3.darea[id] + @d.xclamp.d.xd3.dperimeter[id] + @d.xclamp.d.xd3.dcorner[id] - 3*$gmin_floor*(w2 - vn)
let d4 = @d.xclamp.d.xd4.darea[id] + @d.xclamp.d.xd4.dedge[id] - 2*$gmin_floor*(w2 - vdd_net)
let d5 = @d.xclamp.d.xd5.darea[id] + @d.xclamp.d.xd5.dedge[id] - 2*$gmin_floor*(w1 - vdd_net)
* npn: collector avdd; q6 base lower2, emitter node; q7 base lower1, emitter lower2
let ib6 = @q.xclamp.q6[ib] - $gmin_floor*((w2 - vn) + (w2 - vdd_net))
let ic6 = @q.xclamp.q6[ic] + $gmin_floor*(w2 - vdd_net)
let ie6 = -(ib6 + ic6)
let ib7 = @q.xclamp.q7[ib] - $gmin_floor*((w1 - w2) + (w1 - vdd_net))
let ic7 = @q.xclamp.q7[ic] + $gmin_floor*(w1 - vdd_net)
let ie7 = -(ib7 + ic7)
* pnp: collector avss; qk base upperk (q5 avdd), emitter upper(k-1) (q1 node)
let ib1 = @q.xclamp.xq1.qpnpmpa[ib] - $gmin_floor*((u1 - vn) + u1)
let ie1 = -(ib1 + @q.xclamp.xq1.qpnpmpa[ic] + $gmin_floor*u1)
let ib2 = @q.xclamp.xq2.qpnpmpa[ib] - $gmin_floor*((u2 - u1) + u2)
let ie2 = -(ib2 + @q.xclamp.xq2.qpnpmpa[ic] + $gmin_floor*u2)
let ib3 = @q.xclamp.xq3.qpnpmpa[ib] - $gmin_floor*((u3 - u2) + u3)
let ie3 = -(ib3 + @q.xclamp.xq3.qpnpmpa[ic] + $gmin_floor*u3)
let ib4 = @q.xclamp.xq4.qpnpmpa[ib] - $gmin_floor*((u4 - u3) + u4)
let ie4 = -(ib4 + @q.xclamp.xq4.qpnpmpa[ic] + $gmin_floor*u4)
let ib5 = @q.xclamp.xq5.qpnpmpa[ib] - $gmin_floor*((vdd_net - u4) + vdd_net)
let ie5 = -(ib5 + @q.xclamp.xq5.qpnpmpa[ic] + $gmin_floor*vdd_net)

* Balance of each floating well: the sum of its junction currents against
* the largest of them. A well held by its junctions sums to near zero; one
* held by gmin, or at a false operating point, does not.
let sum_lower1 = d1 - d2 - d5 - ib7
let big_lower1 = abs(d1) + abs(d2) + abs(d5) + abs(ib7)
let sum_lower2 = d2 - d3 - d4 - ib6 - ie7
let big_lower2 = abs(d2) + abs(d3) + abs(d4) + abs(ib6) + abs(ie7)
let sum_upper1 = -ib1 - ie2
let big_upper1 = abs(ib1) + abs(ie2)
let sum_upper2 = -ib2 - ie3
let big_upper2 = abs(ib2) + abs(ie3)
let sum_upper3 = -ib3 - ie4
let big_upper3 = abs(ib3) + abs(ie4)
let sum_upper4 = -ib4 - ie5
let big_upper4 = abs(ib4) + abs(ie5)
let balance_lower1 = abs(sum_lower1)/(big_lower1 + 1e-30)
let balance_lower2 = abs(sum_lower2)/(big_lower2 + 1e-30)
let balance_upper1 = abs(sum_upper1)/(big_upper1 + 1e-30)
let balance_upper2 = abs(sum_upper2)/(big_upper2 + 1e-30)
let balance_upper3 = abs(sum_upper3)/(big_upper3 + 1e-30)
let balance_upper4 = abs(sum_upper4)/(big_upper4 + 1e-30)
let balances = vector(12)
let balances[0] = balance_lower1[0]
let balances[1] = balance_lower1[last]
let balances[2] = balance_lower2[0]
let balances[3] = balance_lower2[last]
let balances[4] = balance_upper1[0]
let balances[5] = balance_upper1[last]
let balances[6] = balance_upper2[0]
let balances[7] = balance_upper2[last]
let balances[8] = balance_upper3[0]
let balances[9] = balance_upper3[last]
let balances[10] = balance_upper4[0]
let balances[11] = balance_upper4[last]
let balance_worst = vecmax(balances)

* wells outside the span of the rails and the node
let span_low = (vn lt 0)*vn
let span_high = (vn gt vdd_net)*vn + (vn le vdd_net)*vdd_net
let outside = vector(12)
let outside[0] = vecmax(span_low - w1)
let outside[1] = vecmax(w1 - span_high)
let outside[2] = vecmax(span_low - w2)
let outside[3] = vecmax(w2 - span_high)
let outside[4] = vecmax(span_low - u1)
let outside[5] = vecmax(u1 - span_high)
let outside[6] = vecmax(span_low - u2)
let outside[7] = vecmax(u2 - span_high)
let outside[8] = vecmax(span_low - u3)
let outside[9] = vecmax(u3 - span_high)
let outside[10] = vecmax(span_low - u4)
let outside[11] = vecmax(u4 - span_high)
let well_outside_v = vecmax(outside)

* node current into the cell, and the lower stack's share
let node_current = -i(vswing)*1e9
let node_current_low_na = node_current[0]
let node_current_high_na = node_current[last]
let node_current_na = vecmax(abs(node_current))
let lower_current = (ie6 - d3)*1e9
let lower_current_low_na = lower_current[0]
let lower_current_high_na = lower_current[last]
let lower_current_na = vecmax(abs(lower_current))
let upper_current = ie1*1e9
let upper_current_high_na = upper_current[last]

echo gmin_s = $gmin_floor
echo swing_low_v = $&swing_low
echo swing_high_v = $&swing_high
echo junction_d1_v = $&junction_d1
echo junction_d2_v = $&junction_d2
echo junction_d3_v = $&junction_d3
echo junction_d4_v = $&junction_d4
echo junction_d5_v = $&junction_d5
echo junction_d6_v = $&junction_d6
echo junction_d7_v = $&junction_d7
echo junction_d8_v = $&junction_d8
echo well_upper1_v = $&well_upper1
echo well_upper2_v = $&well_upper2
echo well_upper3_v = $&well_upper3
echo well_upper4_v = $&well_upper4
echo pwell_lower1_v = $&pwell_lower1
echo pwell_lower2_v = $&pwell_lower2
echo dnw_substrate_v = $&dnw_substrate
echo lower_junction_max_v = $&lower_junction_max_v
echo junction_max_v = $&junction_max_v
let lower_over_limit = mean(lower_junctions gt 0.22)*length(lower_junctions)
echo lower_junctions_over_limit = $&lower_over_limit

* well voltages at both ends of the swing
let w1_low = w1[0]
let w1_high = w1[last]
let w2_low = w2[0]
let w2_high = w2[last]
let u1_low = u1[0]
let u1_high = u1[last]
let u2_low = u2[0]
let u2_high = u2[last]
let u3_low = u3[0]
let u3_high = u3[last]
let u4_low = u4[0]
let u4_high = u4[last]
echo lower1_low_v = $&w1_low
echo lower1_high_v = $&w1_high
echo lower2_low_v = $&w2_low
echo lower2_high_v = $&w2_high
echo upper1_low_v = $&u1_low
echo upper1_high_v = $&u1_high
echo upper2_low_v = $&u2_low
echo upper2_high_v = $&u2_high
echo upper3_low_v = $&u3_low
echo upper3_high_v = $&u3_high
echo upper4_low_v = $&u4_low
echo upper4_high_v = $&u4_high
echo well_outside_v = $&well_outside_v

* well balance at both ends, as a fraction of the well's junction currents
foreach well lower1 lower2 upper1 upper2 upper3 upper4
  let balance_low = balance_{$well}[0]
  let balance_high = balance_{$well}[last]
  let current_low = big_{$well}[0]*1e15
  let current_high = big_{$well}[last]*1e15
  echo balance_low_{$well} = $&balance_low
  echo balance_high_{$well} = $&balance_high
  echo current_low_{$well}_fa = $&current_low
  echo current_high_{$well}_fa = $&current_high
end
echo balance_worst = $&balance_worst

echo node_current_low_na = $&node_current_low_na
echo node_current_high_na = $&node_current_high_na
echo node_current_na = $&node_current_na
echo lower_current_low_na = $&lower_current_low_na
echo lower_current_high_na = $&lower_current_high_na
echo lower_current_na = $&lower_current_na
echo upper_current_high_na = $&upper_current_high_na

* node capacitance at points across the swing
* Running maxima are kept in shell variables, because each ac run makes a
* new current plot that hides the vectors of the dc plot.
set clamp_max = 0
foreach fraction -0.25 0 0.6 1.2 1.8 2.4
  let bias = $fraction*vdd/1.32
  alter vswing dc = $&bias
  ac lin 1 1meg 1meg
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
rusage time
.endc
.end
