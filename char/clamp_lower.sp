* rcdc_clamp's lower stack with every terminal forced, its inner voltages found by bisection
* At 27 C and -40 C the npn junctions carry femtoamperes and less, below
* what Newton resolves on a floating inner node across the model's
* internal resistors, so the DC sweep of char/clamp.sp reaches false
* operating points there. Here lower1 and lower2 are sources as well. Each
* internal node of the model is then tied to a forced terminal and carries
* only the device's own currents, which the model computes from its
* junction voltages, and each inner voltage is the one where its node's
* currents balance.

.csparam vdd={vdd}

* gmin enters every junction current of the model, so it stays at 1e-30 S
* (2.5e-31 A at 0.25 V), with rshunt at 1e40 Ohm. The currents are far
* below abstol, so convergence rests on the internal voltages, which
* reltol and vntol hold to a quarter of a microvolt. Newton from the
* initial junction guesses cycles for thousands of iterations on the kit's
* npn with its terminals forced, so gmin stepping starts every point.
.options gmin=1e-30 rshunt=1e40 abstol=1e-12 reltol=1e-6 vntol=1e-12 pivtol=1e-40 noopiter

vavss avss 0 0
vnode node 0 0
vlower1 lower1 0 0
vlower2 lower2 0 0
* Q1 to Q3 as rcdc_clamp's netlist writes them
XQ1 avss avss lower1 avss npn13G2 selft=0 Nx=1
XQ2 lower1 lower1 lower2 avss npn13G2 selft=0 Nx=1
XQ3 lower2 lower2 node avss npn13G2 selft=0 Nx=1

.control
set num_threads=1
* About 200 operating points a node voltage, so no counts (a char deck,
* outside CI).

* Balance at an inner node from the devices' own currents. ngspice's ic
* holds the substrate's current with the collector's, and its is is the
* substrate's current out of the device, so the current from the node into
* the device above is ib + ic + is, and into the device below ie. The
* forced sources' currents agree wherever they resolve the imbalance.

* Bisection to 0.1 mV, then two steps of false position inside the
* bracket, which the balance at the last point measures.
let margin = 0.02
let resolution = 1e-4
let failed = 0

* node swing, -0.25 to 2.4 V at 1.32 V
compose fractions values (-0.25) (-0.2) (-0.15) (-0.1) (-0.05) 0 0.3 0.6 1.2 2.4
let points = length(fractions)
let node_v = fractions*vdd/1.32
let lower1_v = 0*fractions
let lower2_v = 0*fractions
let node_current_a = 0*fractions
let balance_lower1 = 0*fractions
let balance_lower2 = 0*fractions

let point = 0
while point lt points
  let node_point = node_v[point]
  alter vnode dc = node_point

  * lower2 between the node and avss
  let low2 = node_point - margin
  if low2 gt -margin
    let low2 = -margin
  end
  let high2 = node_point + margin
  if high2 lt margin
    let high2 = margin
  end
  let trial2 = 0
  let refine2 = 0
  while refine2 lt 2
    if trial2 eq 0
      let lower2_point = low2
    else
      if trial2 eq 1
        let lower2_point = high2
      else
        if high2 - low2 gt resolution
          let lower2_point = (low2 + high2)/2
        else
          let lower2_point = low2 - at_low2*(high2 - low2)/(at_high2 - at_low2)
          let refine2 = refine2 + 1
        end
      end
    end
    alter vlower2 dc = lower2_point

    * lower1 between lower2 and avss
    let low1 = lower2_point - margin
    if low1 gt -margin
      let low1 = -margin
    end
    let high1 = lower2_point + margin
    if high1 lt margin
      let high1 = margin
    end
    let trial1 = 0
    let refine1 = 0
    while refine1 lt 2
      if trial1 eq 0
        let lower1_point = low1
      else
        if trial1 eq 1
          let lower1_point = high1
        else
          if high1 - low1 gt resolution
            let lower1_point = (low1 + high1)/2
          else
            let lower1_point = low1 - at_low1*(high1 - low1)/(at_high1 - at_low1)
            let refine1 = refine1 + 1
          end
        end
      end
      alter vlower1 dc = lower1_point
      op
      destroy $curplot
      let sum1 = @q.xq1.qnpn13g2[ie] + @q.xq2.qnpn13g2[ib] + @q.xq2.qnpn13g2[ic] + @q.xq2.qnpn13g2[is]
      if trial1 eq 0
        let at_low1 = sum1
      else
        if trial1 eq 1
          let at_high1 = sum1
          if (at_high1 gt 0) eq (at_low1 gt 0)
            let failed = 1
            break
          end
        else
          if (sum1 gt 0) eq (at_low1 gt 0)
            let low1 = lower1_point
            let at_low1 = sum1
          else
            let high1 = lower1_point
            let at_high1 = sum1
          end
        end
      end
      let trial1 = trial1 + 1
    end
    if failed
      break
    end

    * lower2's balance where lower1 balances
    let sum2 = @q.xq2.qnpn13g2[ie] + @q.xq3.qnpn13g2[ib] + @q.xq3.qnpn13g2[ic] + @q.xq3.qnpn13g2[is]
    if trial2 eq 0
      let at_low2 = sum2
    else
      if trial2 eq 1
        let at_high2 = sum2
        if (at_high2 gt 0) eq (at_low2 gt 0)
          let failed = 2
          break
        end
      else
        if (sum2 gt 0) eq (at_low2 gt 0)
          let low2 = lower2_point
          let at_low2 = sum2
        else
          let high2 = lower2_point
          let at_high2 = sum2
        end
      end
    end
    let trial2 = trial2 + 1
  end
  if failed
    echo ERROR: no root bracketed on lower$&failed with the node at $&node_point V
    break
  end

  let lower1_v[point] = lower1_point
  let lower2_v[point] = lower2_point
  let node_current_a[point] = @q.xq3.qnpn13g2[ie]
  * imbalance as a fraction of the node's currents
  let balance_lower1[point] = abs(sum1)/(abs(@q.xq1.qnpn13g2[ie]) + abs(@q.xq2.qnpn13g2[ib]) + abs(@q.xq2.qnpn13g2[ic] + @q.xq2.qnpn13g2[is]) + 1e-40)
  let balance_lower2[point] = abs(sum2)/(abs(@q.xq2.qnpn13g2[ie]) + abs(@q.xq3.qnpn13g2[ib]) + abs(@q.xq3.qnpn13g2[ic] + @q.xq3.qnpn13g2[is]) + 1e-40)
  let point = point + 1
end

if failed eq 0
  * forward voltages, emitter-base
  let q1_v = -lower1_v
  let q2_v = lower1_v - lower2_v
  let q3_v = lower2_v - node_v
  set width=180
  print node_v lower1_v lower2_v q1_v q2_v q3_v node_current_a balance_lower1 balance_lower2

  let lower_q1_v = vecmax(q1_v)
  let lower_q2_v = vecmax(q2_v)
  let lower_q3_v = vecmax(q3_v)
  * collector-substrate (q1's collector is on avss)
  let collector_q2_v = vecmax(-lower1_v)
  let collector_q3_v = vecmax(-lower2_v)
  let balance = vecmax(balance_lower1)
  if vecmax(balance_lower2) gt balance
    let balance = vecmax(balance_lower2)
  end
  echo lower_q1_v = $&lower_q1_v
  echo lower_q2_v = $&lower_q2_v
  echo lower_q3_v = $&lower_q3_v
  echo collector_q2_v = $&collector_q2_v
  echo collector_q3_v = $&collector_q3_v
  echo balance_lower = $&balance

  let lower_forward_v_max = lower_q1_v
  foreach junction lower_q2_v lower_q3_v collector_q2_v collector_q3_v
    let junction_v = $junction
    if junction_v gt lower_forward_v_max
      let lower_forward_v_max = junction_v
    end
  end
  * The sweep's false operating points were off by 8% and more.
  if balance lt 0.01
    echo lower_forward_v_max = $&lower_forward_v_max
  else
    echo ERROR: an inner node does not balance and lower_forward_v_max is withheld
  end
end
.include benches/include/inventory.spice
* ngspice has not flushed its own output yet, so a newline first, lest
* the figure land inside a line
shell echo
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
