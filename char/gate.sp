* rcdc_gate: decode, vref settling and ratio, bias, active and sleep current

* Pass 0 loads the gate with its next stages. Pass 1 puts the specified vref
* load instead (six hv gates of 8 fF and 100 fF of wire) and only wire on en
* and pick, and pass 2 keeps that with DVDD at the other end of its range.
.param cross=0 stated_load=0
.param dvdd_used={cross > 0.5 ? 2.4 - vdd : dvdd}
.param t_release=1.1u t_sleep=3.6u

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd_used}
vload avdd_load 0 {vdd}

* inputs, 100 ps edges through 1k
* Phases of 120 ns: codes 0..7 in sleep, code 1 across the release, then
* codes 0..7 again from 2.6 us, awake.
vpd pd_source 0 pwl(0 {dvdd_used} {t_release} {dvdd_used} {t_release + 100p} 0
+ {t_sleep} 0 {t_sleep + 100p} {dvdd_used})
vsel0 sel0_source 0 pwl(0 0 120n 0 120.1n {dvdd_used} 240n {dvdd_used} 240.1n 0
+ 360n 0 360.1n {dvdd_used} 480n {dvdd_used} 480.1n 0 600n 0 600.1n {dvdd_used}
+ 720n {dvdd_used} 720.1n 0 840n 0 840.1n {dvdd_used} 2600n {dvdd_used} 2600.1n 0
+ 2720n 0 2720.1n {dvdd_used} 2840n {dvdd_used} 2840.1n 0 2960n 0 2960.1n {dvdd_used}
+ 3080n {dvdd_used} 3080.1n 0 3200n 0 3200.1n {dvdd_used} 3320n {dvdd_used} 3320.1n 0
+ 3440n 0 3440.1n {dvdd_used})
vsel1 sel1_source 0 pwl(0 0 240n 0 240.1n {dvdd_used} 480n {dvdd_used} 480.1n 0
+ 720n 0 720.1n {dvdd_used} 960n {dvdd_used} 960.1n 0 2840n 0 2840.1n {dvdd_used}
+ 3080n {dvdd_used} 3080.1n 0 3320n 0 3320.1n {dvdd_used})
vsel2 sel2_source 0 pwl(0 0 480n 0 480.1n {dvdd_used} 960n {dvdd_used} 960.1n 0
+ 3080n 0 3080.1n {dvdd_used})
rpd pd_source pd 1k
rsel0 sel0_source sel0 1k
rsel1 sel1_source sel1 1k
rsel2 sel2_source sel2 1k

xgate pd sel2 sel1 sel0 en0 en1 en2 en3 en4 en5 pick0 pick1 pick2 pick3 pick4 pick5
+ vref avdd dvdd 0 rcdc_gate

* the comparators' bias, released with the gate
xbias pd nbias avdd_load 0 rcdc_bias
cwire_nbias nbias 0 100f

* wire
cwire_vref vref 0 100f
cwire_en0 en0 0 30f
cwire_en1 en1 0 30f
cwire_en2 en2 0 30f
cwire_en3 en3 0 30f
cwire_en4 en4 0 30f
cwire_en5 en5 0 30f
cwire_pick0 pick0 0 30f
cwire_pick1 pick1 0 30f
cwire_pick2 pick2 0 30f
cwire_pick3 pick3 0 30f
cwire_pick4 pick4 0 30f
cwire_pick5 pick5 0 30f
cwire_cmp cmp 0 30f

* next stages on their own supply: six sense cells, the mux, six drive pairs
.if (stated_load == 0)
xsense0 0 vref nbias en0 cmp0 avdd_load 0 rcdc_sense
xsense1 0 vref nbias en1 cmp1 avdd_load 0 rcdc_sense
xsense2 0 vref nbias en2 cmp2 avdd_load 0 rcdc_sense
xsense3 0 vref nbias en3 cmp3 avdd_load 0 rcdc_sense
xsense4 0 vref nbias en4 cmp4 avdd_load 0 rcdc_sense
xsense5 0 vref nbias en5 cmp5 avdd_load 0 rcdc_sense
xmux cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 pick0 pick1 pick2 pick3 pick4 pick5 cmp avdd_load 0 rcdc_mux6
xdrive0 cmp en0 d0 e0 avdd_load 0 rcdc_drive_pair
xdrive1 cmp en1 d1 e1 avdd_load 0 rcdc_drive_pair
xdrive2 cmp en2 d2 e2 avdd_load 0 rcdc_drive_pair
xdrive3 cmp en3 d3 e3 avdd_load 0 rcdc_drive_pair
xdrive4 cmp en4 d4 e4 avdd_load 0 rcdc_drive_pair
xdrive5 cmp en5 d5 e5 avdd_load 0 rcdc_drive_pair
cpin_d0 d0 0 2p
cpin_e0 e0 0 2p
cpin_d1 d1 0 2p
cpin_e1 e1 0 2p
cpin_d2 d2 0 2p
cpin_e2 e2 0 2p
cpin_d3 d3 0 2p
cpin_e3 e3 0 2p
cpin_d4 d4 0 2p
cpin_e4 e4 0 2p
cpin_d5 d5 0 2p
cpin_e5 e5 0 2p
.else
cgates vref 0 48f
.endif

.control
set num_threads=1
save v(pd) v(dvdd) v(avdd) v(vref) v(nbias) i(vavdd) i(vdvdd)
+ v(en0) v(en1) v(en2) v(en3) v(en4) v(en5)
+ v(pick0) v(pick1) v(pick2) v(pick3) v(pick4) v(pick5)
let missing = 0
let run = 0
while run < 3
  if run = 1
    alterparam stated_load=1
    reset
  end
  if run = 2
    alterparam cross=1
    reset
  end
  tran 2n 4.4u
  let avdd_level = -1
  meas tran avdd_level find v(avdd) at=10n
  let dvdd_level = -1
  meas tran dvdd_level find v(dvdd) at=10n
  let half_avdd = avdd_level/2
  let half_dvdd = dvdd_level/2

  * decode, sampled 100 ns into each phase
  let errors = 0
  let phase = 0
  while phase < 16
    let code = phase % 8
    let awake = 0
    let t_sample = 120n*phase + 100n
    if phase >= 8
      let awake = 1
      let t_sample = 2.6u + 120n*(phase - 8) + 100n
    end
    let k = 0
    while k < 6
      let want_pick = 0
      if code = k
        let want_pick = 1
      end
      let want_en = want_pick*awake
      let level_pick = -100
      meas tran level_pick find v(pick$&k) at=$&t_sample
      let level_en = -100
      meas tran level_en find v(en$&k) at=$&t_sample
      if (level_pick < -50) or ((level_pick > half_avdd) ne want_pick)
        let errors = errors + 1
      end
      if (level_en < -50) or ((level_en > half_avdd) ne want_en)
        let errors = errors + 1
      end
      let k = k + 1
    end
    let phase = phase + 1
  end

  * vref after release, against its value 1.4 us later
  let t_pd = -1
  meas tran t_pd when v(pd)=$&half_dvdd fall=1
  let t_end = t_pd + 1.4u
  let vref_final = -1
  meas tran vref_final find v(vref) at=$&t_end
  let vref_high = vref_final*1.001
  let vref_low = vref_final*0.999
  let t_upper = -1
  meas tran t_upper when v(vref)=$&vref_high fall=last from=$&t_pd to=$&t_end
  let vref_min = -1
  meas tran vref_min min v(vref) from=$&t_pd to=$&t_end
  let t_settle = t_upper
  let t_lower = 0
  if vref_min < vref_low
    let t_lower = -1
    meas tran t_lower when v(vref)=$&vref_low rise=last from=$&t_pd to=$&t_end
    if t_lower > t_settle
      let t_settle = t_lower
    end
  end
  let vref_settle_ns = (t_settle - t_pd)*1e9
  let vref_ratio = vref_final/avdd_level

  * the same to 0.01%, vref's budget at the first counted edge
  let vref_high_fine = vref_final*1.0001
  let vref_low_fine = vref_final*0.9999
  let t_upper_fine = -1
  meas tran t_upper_fine when v(vref)=$&vref_high_fine fall=last from=$&t_pd to=$&t_end
  let t_settle_fine = t_upper_fine
  let t_lower_fine = 0
  if vref_min < vref_low_fine
    let t_lower_fine = -1
    meas tran t_lower_fine when v(vref)=$&vref_low_fine rise=last from=$&t_pd to=$&t_end
    if t_lower_fine > t_settle_fine
      let t_settle_fine = t_lower_fine
    end
  end
  let vref_settle_fine_ns = (t_settle_fine - t_pd)*1e9

  * bias after release, to 1% of its value 1.4 us later
  let nbias_final = -1
  meas tran nbias_final find v(nbias) at=$&t_end
  let nbias_low = nbias_final*0.99
  let t_nbias = -1
  meas tran t_nbias when v(nbias)=$&nbias_low rise=last from=$&t_pd to=$&t_end
  let nbias_settle_ns = (t_nbias - t_pd)*1e9

  * currents: awake with code 1, asleep from 3.6 us
  let i_active = -1
  meas tran i_active avg i(vavdd) from=2.2u to=2.6u
  let i_sleep_avdd = -1
  meas tran i_sleep_avdd avg i(vavdd) from=4.2u to=4.4u
  let i_sleep_dvdd = -1
  meas tran i_sleep_dvdd avg i(vdvdd) from=4.2u to=4.4u
  let active_ua = -i_active*1e6
  let sleep_avdd_ua = -i_sleep_avdd*1e6
  let sleep_dvdd_ua = -i_sleep_dvdd*1e6
  let sleep_ua = sleep_avdd_ua + sleep_dvdd_ua
  if (avdd_level < 0) or (dvdd_level < 0) or (t_pd < 0) or (vref_final < 0) or (t_upper < 0)
    let missing = missing + 1
  end
  if (vref_min < 0) or (nbias_final < 0) or (t_nbias < 0) or (t_lower = -1)
    let missing = missing + 1
  end
  if (t_upper_fine < 0) or (t_lower_fine = -1)
    let missing = missing + 1
  end
  if (i_active = -1) or (i_sleep_avdd = -1) or (i_sleep_dvdd = -1)
    let missing = missing + 1
  end

  if run = 0
    echo "decode_errors = $&errors"
    echo "vref_settle_ns = $&vref_settle_ns"
    echo "vref_settle_fine_ns = $&vref_settle_fine_ns"
    echo "vref_ratio = $&vref_ratio"
    echo "nbias_v = $&nbias_final"
    echo "nbias_settle_ns = $&nbias_settle_ns"
    echo "active_ua = $&active_ua"
    echo "sleep_avdd_ua = $&sleep_avdd_ua"
    echo "sleep_dvdd_ua = $&sleep_dvdd_ua"
    echo "sleep_ua = $&sleep_ua"
  end
  if run = 1
    echo "stated_load_vref_settle_ns = $&vref_settle_ns"
  end
  if run = 2
    echo "cross_dvdd_v = $&dvdd_level"
    echo "cross_decode_errors = $&errors"
    echo "cross_vref_settle_ns = $&vref_settle_ns"
    echo "cross_vref_settle_fine_ns = $&vref_settle_fine_ns"
    echo "cross_vref_ratio = $&vref_ratio"
    echo "cross_sleep_avdd_ua = $&sleep_avdd_ua"
    echo "cross_sleep_dvdd_ua = $&sleep_dvdd_ua"
    echo "cross_sleep_ua = $&sleep_ua"
  end
  let run = run + 1
end
echo "missing_figures = $&missing"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
if missing > 0
  quit 1
end
.endc
.end
