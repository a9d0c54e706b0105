sense comparator residual against ideal exponentials

* oscillator half periods
.param ctotal=12.4p acouple=0.79 ratio=0.8 t0=100n hold=60n
.param vhigh={(ratio+acouple)*vdd} vgap={(1-ratio+acouple)*vdd}
.param kfall={ln((ratio+acouple)/ratio)} krise={ln((1-ratio+acouple)/(1-ratio))}

* Ten self-biased copies need more than ngspice's default 100 iterations for
* their operating point at ss, -40 C, and would otherwise fall back to a
* transient one. On the extracted cell the default sparse solver also met
* singular matrices at the joints between rhigh segments in gmin stepping,
* and every operating point fell back to a transient one at ss, -40 C,
* which leaves the latches where that run put them. KLU pivots past them.
.options itl1=500 klu

* reference as from the gate cell; each copy has its own bias cell, because
* in the core only one comparator loads nbias
vsupply supply 0 {vdd}
vreference reference_ideal 0 {ratio*vdd}

* copy 1, R = 8.2k
.param r1=8.2k tau1={r1*ctotal} fall1={t0+tau1*kfall} step1={fall1+hold} rise1={step1+tau1*krise}
vavdd1 avdd1 0 {vdd}
bnode1 node1 0 v = time < {step1} ? {vhigh}*exp(-max(time-{t0},0)/{tau1}) : {vdd}-{vgap}*exp(-(time-{step1})/{tau1})
vbreak1 break1 0 pulse(0 1 {t0} 10p 10p {step1-t0} 10u)
rbreak1 break1 0 1meg
vfall1 ideal_fall1 0 {fall1}
vrise1 ideal_rise1 0 {rise1}
rref1 reference_ideal vref1 5k
cref1 vref1 0 0.2p
xbias1 0 nbias1 supply 0 rcdc_bias
cwire_nbias1 nbias1 0 100f
xsense1 node1 vref1 nbias1 avdd1 cmp1 avdd1 0 rcdc_sense
cload1 cmp1 0 10f

* copy 2, R = 10k
.param r2=10k tau2={r2*ctotal} fall2={t0+tau2*kfall} step2={fall2+hold} rise2={step2+tau2*krise}
vavdd2 avdd2 0 {vdd}
bnode2 node2 0 v = time < {step2} ? {vhigh}*exp(-max(time-{t0},0)/{tau2}) : {vdd}-{vgap}*exp(-(time-{step2})/{tau2})
vbreak2 break2 0 pulse(0 1 {t0} 10p 10p {step2-t0} 10u)
rbreak2 break2 0 1meg
vfall2 ideal_fall2 0 {fall2}
vrise2 ideal_rise2 0 {rise2}
rref2 reference_ideal vref2 5k
cref2 vref2 0 0.2p
xbias2 0 nbias2 supply 0 rcdc_bias
cwire_nbias2 nbias2 0 100f
xsense2 node2 vref2 nbias2 avdd2 cmp2 avdd2 0 rcdc_sense
cload2 cmp2 0 10f

* copy 3, R = 15k
.param r3=15k tau3={r3*ctotal} fall3={t0+tau3*kfall} step3={fall3+hold} rise3={step3+tau3*krise}
vavdd3 avdd3 0 {vdd}
bnode3 node3 0 v = time < {step3} ? {vhigh}*exp(-max(time-{t0},0)/{tau3}) : {vdd}-{vgap}*exp(-(time-{step3})/{tau3})
vbreak3 break3 0 pulse(0 1 {t0} 10p 10p {step3-t0} 10u)
rbreak3 break3 0 1meg
vfall3 ideal_fall3 0 {fall3}
vrise3 ideal_rise3 0 {rise3}
rref3 reference_ideal vref3 5k
cref3 vref3 0 0.2p
xbias3 0 nbias3 supply 0 rcdc_bias
cwire_nbias3 nbias3 0 100f
xsense3 node3 vref3 nbias3 avdd3 cmp3 avdd3 0 rcdc_sense
cload3 cmp3 0 10f

* copy 4, R = 20k
.param r4=20k tau4={r4*ctotal} fall4={t0+tau4*kfall} step4={fall4+hold} rise4={step4+tau4*krise}
vavdd4 avdd4 0 {vdd}
bnode4 node4 0 v = time < {step4} ? {vhigh}*exp(-max(time-{t0},0)/{tau4}) : {vdd}-{vgap}*exp(-(time-{step4})/{tau4})
vbreak4 break4 0 pulse(0 1 {t0} 10p 10p {step4-t0} 10u)
rbreak4 break4 0 1meg
vfall4 ideal_fall4 0 {fall4}
vrise4 ideal_rise4 0 {rise4}
rref4 reference_ideal vref4 5k
cref4 vref4 0 0.2p
xbias4 0 nbias4 supply 0 rcdc_bias
cwire_nbias4 nbias4 0 100f
xsense4 node4 vref4 nbias4 avdd4 cmp4 avdd4 0 rcdc_sense
cload4 cmp4 0 10f

* copy 5, R = 30k
.param r5=30k tau5={r5*ctotal} fall5={t0+tau5*kfall} step5={fall5+hold} rise5={step5+tau5*krise}
vavdd5 avdd5 0 {vdd}
bnode5 node5 0 v = time < {step5} ? {vhigh}*exp(-max(time-{t0},0)/{tau5}) : {vdd}-{vgap}*exp(-(time-{step5})/{tau5})
vbreak5 break5 0 pulse(0 1 {t0} 10p 10p {step5-t0} 10u)
rbreak5 break5 0 1meg
vfall5 ideal_fall5 0 {fall5}
vrise5 ideal_rise5 0 {rise5}
rref5 reference_ideal vref5 5k
cref5 vref5 0 0.2p
xbias5 0 nbias5 supply 0 rcdc_bias
cwire_nbias5 nbias5 0 100f
xsense5 node5 vref5 nbias5 avdd5 cmp5 avdd5 0 rcdc_sense
cload5 cmp5 0 10f

* copy 6, R = 40k
.param r6=40k tau6={r6*ctotal} fall6={t0+tau6*kfall} step6={fall6+hold} rise6={step6+tau6*krise}
vavdd6 avdd6 0 {vdd}
bnode6 node6 0 v = time < {step6} ? {vhigh}*exp(-max(time-{t0},0)/{tau6}) : {vdd}-{vgap}*exp(-(time-{step6})/{tau6})
vbreak6 break6 0 pulse(0 1 {t0} 10p 10p {step6-t0} 10u)
rbreak6 break6 0 1meg
vfall6 ideal_fall6 0 {fall6}
vrise6 ideal_rise6 0 {rise6}
rref6 reference_ideal vref6 5k
cref6 vref6 0 0.2p
xbias6 0 nbias6 supply 0 rcdc_bias
cwire_nbias6 nbias6 0 100f
xsense6 node6 vref6 nbias6 avdd6 cmp6 avdd6 0 rcdc_sense
cload6 cmp6 0 10f

* copy 7, R = 50k
.param r7=50k tau7={r7*ctotal} fall7={t0+tau7*kfall} step7={fall7+hold} rise7={step7+tau7*krise}
vavdd7 avdd7 0 {vdd}
bnode7 node7 0 v = time < {step7} ? {vhigh}*exp(-max(time-{t0},0)/{tau7}) : {vdd}-{vgap}*exp(-(time-{step7})/{tau7})
vbreak7 break7 0 pulse(0 1 {t0} 10p 10p {step7-t0} 10u)
rbreak7 break7 0 1meg
vfall7 ideal_fall7 0 {fall7}
vrise7 ideal_rise7 0 {rise7}
rref7 reference_ideal vref7 5k
cref7 vref7 0 0.2p
xbias7 0 nbias7 supply 0 rcdc_bias
cwire_nbias7 nbias7 0 100f
xsense7 node7 vref7 nbias7 avdd7 cmp7 avdd7 0 rcdc_sense
cload7 cmp7 0 10f

* copy 8, R = 64k
.param r8=64k tau8={r8*ctotal} fall8={t0+tau8*kfall} step8={fall8+hold} rise8={step8+tau8*krise}
vavdd8 avdd8 0 {vdd}
bnode8 node8 0 v = time < {step8} ? {vhigh}*exp(-max(time-{t0},0)/{tau8}) : {vdd}-{vgap}*exp(-(time-{step8})/{tau8})
vbreak8 break8 0 pulse(0 1 {t0} 10p 10p {step8-t0} 10u)
rbreak8 break8 0 1meg
vfall8 ideal_fall8 0 {fall8}
vrise8 ideal_rise8 0 {rise8}
rref8 reference_ideal vref8 5k
cref8 vref8 0 0.2p
xbias8 0 nbias8 supply 0 rcdc_bias
cwire_nbias8 nbias8 0 100f
xsense8 node8 vref8 nbias8 avdd8 cmp8 avdd8 0 rcdc_sense
cload8 cmp8 0 10f

* disabled while another branch runs; the dc sweep first enables it for the
* gain and the tail headroom at the trip point
vavdd9 avdd9 0 {vdd}
ven9 en9 0 0
vnode9 node9 0 0
rref9 reference_ideal vref9 5k
xbias9 0 nbias9 supply 0 rcdc_bias
cwire_nbias9 nbias9 0 100f
xsense9 node9 vref9 nbias9 en9 cmp9 avdd9 0 rcdc_sense
cload9 cmp9 0 10f

* power-down, bias and reference off
vavdd10 avdd10 0 {vdd}
xbias10 supply nbias10 supply 0 rcdc_bias
xsense10 0 0 nbias10 0 cmp10 avdd10 0 rcdc_sense
cload10 cmp10 0 10f

* copy of the first tail at the trip point's bias, for its saturation voltage
vreplica_gate replica_gate 0 dc 0.5
vreplica_drain replica_drain 0 dc 0.2
xreplica replica_drain replica_gate 0 0 sg13_hv_nmos w=40u l=2u ng=5 m=1

.control
set num_threads=1
save v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6) v(cmp7) v(cmp8) v(cmp9) v(cmp10) v(supply)
save i(vavdd1) v(ideal_fall1) v(ideal_rise1)
save i(vavdd2) v(ideal_fall2) v(ideal_rise2)
save i(vavdd3) v(ideal_fall3) v(ideal_rise3)
save i(vavdd4) v(ideal_fall4) v(ideal_rise4)
save i(vavdd5) v(ideal_fall5) v(ideal_rise5)
save i(vavdd6) v(ideal_fall6) v(ideal_rise6)
save i(vavdd7) v(ideal_fall7) v(ideal_rise7)
save i(vavdd8) v(ideal_fall8) v(ideal_rise8)
save i(vavdd9) i(vavdd10)

* two-stage gain at the trip point, and the first tail's margin there
save v(xsense9.middlep) v(xsense9.middlen) v(xsense9.source1) v(nbias9)
save @n.xreplica.nsg13_hv_nmos[vdss]
set gain_found = -1
set margin_found = -1
op
.include benches/include/counts.spice
* The sweep starts 50 mV above the trip point. From 20 mV above, its first
* point, the comparator just enabled and near its decision, fell back to a
* transient operating point at ss, -40 C.
let sweep_low = 0.8*v(supply) - 0.02
let sweep_high = 0.8*v(supply) + 0.05
let enable = v(supply)
alter ven9 dc = $&enable
dc vnode9 $&sweep_high $&sweep_low -0.25m
.include benches/include/counts.spice
let difference = v(xsense9.middlep) - v(xsense9.middlen)
let slope = deriv(difference)
let gain = -1
meas dc gain find slope when difference=0
let source1_trip = -1
meas dc source1_trip find v(xsense9.source1) when difference=0
let nbias_trip = -1
meas dc nbias_trip find v(nbias9) when difference=0
set gain_found = "$&gain"
set source1_found = "$&source1_trip"
set nbias_found = "$&nbias_trip"
alter vreplica_gate dc = $nbias_found
alter vreplica_drain dc = $source1_found
op
.include benches/include/counts.spice
let tail_margin_v = $source1_found - @n.xreplica.nsg13_hv_nmos[vdss]
if ($source1_found > 0) and ($nbias_found > 0)
  set margin_found = "$&tail_margin_v"
end
alter ven9 dc = 0
alter vnode9 dc = 0

* A 0.25 ns step moved the worst residual by -0.001 points against 0.1 ns
* on signoff's extraction at typical, at less than half the CPU.
tran 0.1n 2.1u 0 0.25n
.include benches/include/counts.spice

* comparator delay of each half
let half = v(supply)[0]/2
let resistance = vector(8)
let delay_fall = vector(8)
let delay_rise = vector(8)
let missing = 0
let resistance[0] = 8.2e3
let cross = -1
meas tran cross when v(cmp1)=$&half rise=1
if cross < 0
  let missing = missing + 1
end
let delay_fall[0] = cross - v(ideal_fall1)[0]
let cross = -1
meas tran cross when v(cmp1)=$&half fall=1
if cross < 0
  let missing = missing + 1
end
let delay_rise[0] = cross - v(ideal_rise1)[0]
let resistance[1] = 10e3
let cross = -1
meas tran cross when v(cmp2)=$&half rise=1
if cross < 0
  let missing = missing + 1
end
let delay_fall[1] = cross - v(ideal_fall2)[0]
let cross = -1
meas tran cross when v(cmp2)=$&half fall=1
if cross < 0
  let missing = missing + 1
end
let delay_rise[1] = cross - v(ideal_rise2)[0]
let resistance[2] = 15e3
let cross = -1
meas tran cross when v(cmp3)=$&half rise=1
if cross < 0
  let missing = missing + 1
end
let delay_fall[2] = cross - v(ideal_fall3)[0]
let cross = -1
meas tran cross when v(cmp3)=$&half fall=1
if cross < 0
  let missing = missing + 1
end
let delay_rise[2] = cross - v(ideal_rise3)[0]
let resistance[3] = 20e3
let cross = -1
meas tran cross when v(cmp4)=$&half rise=1
if cross < 0
  let missing = missing + 1
end
let delay_fall[3] = cross - v(ideal_fall4)[0]
let cross = -1
meas tran cross when v(cmp4)=$&half fall=1
if cross < 0
  let missing = missing + 1
end
let delay_rise[3] = cross - v(ideal_rise4)[0]
let resistance[4] = 30e3
let cross = -1
meas tran cross when v(cmp5)=$&half rise=1
if cross < 0
  let missing = missing + 1
end
let delay_fall[4] = cross - v(ideal_fall5)[0]
let cross = -1
meas tran cross when v(cmp5)=$&half fall=1
if cross < 0
  let missing = missing + 1
end
let delay_rise[4] = cross - v(ideal_rise5)[0]
let resistance[5] = 40e3
let cross = -1
meas tran cross when v(cmp6)=$&half rise=1
if cross < 0
  let missing = missing + 1
end
let delay_fall[5] = cross - v(ideal_fall6)[0]
let cross = -1
meas tran cross when v(cmp6)=$&half fall=1
if cross < 0
  let missing = missing + 1
end
let delay_rise[5] = cross - v(ideal_rise6)[0]
let resistance[6] = 50e3
let cross = -1
meas tran cross when v(cmp7)=$&half rise=1
if cross < 0
  let missing = missing + 1
end
let delay_fall[6] = cross - v(ideal_fall7)[0]
let cross = -1
meas tran cross when v(cmp7)=$&half fall=1
if cross < 0
  let missing = missing + 1
end
let delay_rise[6] = cross - v(ideal_rise7)[0]
let resistance[7] = 64e3
let cross = -1
meas tran cross when v(cmp8)=$&half rise=1
if cross < 0
  let missing = missing + 1
end
let delay_fall[7] = cross - v(ideal_fall8)[0]
let cross = -1
meas tran cross when v(cmp8)=$&half fall=1
if cross < 0
  let missing = missing + 1
end
let delay_rise[7] = cross - v(ideal_rise8)[0]

* least-squares line of the period against R
let kperiod = 12.4p*(ln(1+0.79/0.8)+ln(1+0.79/0.2))
let period = kperiod*resistance + delay_fall + delay_rise
let rmean = mean(resistance)
let pmean = mean(period)
let slope = mean((resistance-rmean)*(period-pmean))/mean((resistance-rmean)^2)
let residual = period - pmean - slope*(resistance-rmean)
let residual_pct = 100*vecmax(abs(residual)/period)

* supply currents
meas tran ienable avg i(vavdd1) from=50n to=95n
meas tran idisable avg i(vavdd9) from=1u to=2u
meas tran isleep avg i(vavdd10) from=1u to=2u
let cmp_disabled_min = vecmin(v(cmp9))
let cmp_sleep_min = vecmin(v(cmp10))

let value = 1e9*delay_fall[0]
echo "delay_fall_8k2_ns = $&value"
let value = 1e9*delay_rise[0]
echo "delay_rise_8k2_ns = $&value"
let value = 100*residual[0]/period[0]
echo "residual_8k2_pct = $&value"
let value = 1e9*delay_fall[1]
echo "delay_fall_10k_ns = $&value"
let value = 1e9*delay_rise[1]
echo "delay_rise_10k_ns = $&value"
let value = 100*residual[1]/period[1]
echo "residual_10k_pct = $&value"
let value = 1e9*delay_fall[2]
echo "delay_fall_15k_ns = $&value"
let value = 1e9*delay_rise[2]
echo "delay_rise_15k_ns = $&value"
let value = 100*residual[2]/period[2]
echo "residual_15k_pct = $&value"
let value = 1e9*delay_fall[3]
echo "delay_fall_20k_ns = $&value"
let value = 1e9*delay_rise[3]
echo "delay_rise_20k_ns = $&value"
let value = 100*residual[3]/period[3]
echo "residual_20k_pct = $&value"
let value = 1e9*delay_fall[4]
echo "delay_fall_30k_ns = $&value"
let value = 1e9*delay_rise[4]
echo "delay_rise_30k_ns = $&value"
let value = 100*residual[4]/period[4]
echo "residual_30k_pct = $&value"
let value = 1e9*delay_fall[5]
echo "delay_fall_40k_ns = $&value"
let value = 1e9*delay_rise[5]
echo "delay_rise_40k_ns = $&value"
let value = 100*residual[5]/period[5]
echo "residual_40k_pct = $&value"
let value = 1e9*delay_fall[6]
echo "delay_fall_50k_ns = $&value"
let value = 1e9*delay_rise[6]
echo "delay_rise_50k_ns = $&value"
let value = 100*residual[6]/period[6]
echo "residual_50k_pct = $&value"
let value = 1e9*delay_fall[7]
echo "delay_fall_64k_ns = $&value"
let value = 1e9*delay_rise[7]
echo "delay_rise_64k_ns = $&value"
let value = 100*residual[7]/period[7]
echo "residual_64k_pct = $&value"
echo "residual_pct = $&residual_pct"
let ienable_ua = -1e6*ienable
let idisable_na = -1e9*idisable
let isleep_na = -1e9*isleep
echo "ienable_ua = $&ienable_ua"
echo "idisable_na = $&idisable_na"
echo "isleep_na = $&isleep_na"
echo "cmp_disabled_min = $&cmp_disabled_min"
echo "cmp_sleep_min = $&cmp_sleep_min"
let gain = $gain_found
let tail_margin_v = $margin_found
if (gain < 0) or (tail_margin_v = -1)
  let missing = missing + 1
end
echo "gain = $&gain"
echo "tail_margin_v = $&tail_margin_v"
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
echo "missing = $&missing"
if missing > 0
  echo "ERROR: comparator edge missing"
end
.endc
.end
