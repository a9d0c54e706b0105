rcdc_bias start-up from supply ramps and power-down releases

* Each copy of the bias cell has its own AVDD and feeds copies of the three
* tails of one enabled comparator; the first tail's drain current is the
* figure. pd comes from DVDD through 1k.
.param t_ramp=1u t_slow=1m
.param t_fast_end={1u + t_ramp} t_slow_end={1u + t_slow}
.param t_toggle={t_slow_end + 10u}

* steady supply, the reference
vavdd0 avdd0 0 {vdd}
vpd0 pd_source0 0 0
rpd0 pd_source0 pd0 1k
xbias0 pd0 nbias0 avdd0 0 rcdc_bias
vprobe0 avdd0 probe0 0
xtail0a probe0 nbias0 0 0 sg13_hv_nmos w=40u l=2u ng=5 m=1
xtail0b avdd0 nbias0 0 0 sg13_hv_nmos w=32u l=2u ng=4 m=1
xtail0c avdd0 nbias0 0 0 sg13_hv_nmos w=32u l=2u ng=4 m=1
cwire0 nbias0 0 100f

* 1 us ramp, pd low throughout
vavdd1 avdd1 0 pwl(0 0 1u 0 {t_fast_end} {vdd})
vpd1 pd_source1 0 0
rpd1 pd_source1 pd1 1k
xbias1 pd1 nbias1 avdd1 0 rcdc_bias
vprobe1 avdd1 probe1 0
xtail1a probe1 nbias1 0 0 sg13_hv_nmos w=40u l=2u ng=5 m=1
xtail1b avdd1 nbias1 0 0 sg13_hv_nmos w=32u l=2u ng=4 m=1
xtail1c avdd1 nbias1 0 0 sg13_hv_nmos w=32u l=2u ng=4 m=1
cwire1 nbias1 0 100f

* 1 ms ramp, pd low throughout
vavdd2 avdd2 0 pwl(0 0 1u 0 {t_slow_end} {vdd})
vpd2 pd_source2 0 0
rpd2 pd_source2 pd2 1k
xbias2 pd2 nbias2 avdd2 0 rcdc_bias
vprobe2 avdd2 probe2 0
xtail2a probe2 nbias2 0 0 sg13_hv_nmos w=40u l=2u ng=5 m=1
xtail2b avdd2 nbias2 0 0 sg13_hv_nmos w=32u l=2u ng=4 m=1
xtail2c avdd2 nbias2 0 0 sg13_hv_nmos w=32u l=2u ng=4 m=1
cwire2 nbias2 0 100f

* 1 us ramp in power-down, released 1 us after it
vavdd3 avdd3 0 pwl(0 0 1u 0 {t_fast_end} {vdd})
vpd3 pd_source3 0 pwl(0 {dvdd} {t_fast_end + 1u} {dvdd} {t_fast_end + 1.0001u} 0)
rpd3 pd_source3 pd3 1k
xbias3 pd3 nbias3 avdd3 0 rcdc_bias
vprobe3 avdd3 probe3 0
xtail3a probe3 nbias3 0 0 sg13_hv_nmos w=40u l=2u ng=5 m=1
xtail3b avdd3 nbias3 0 0 sg13_hv_nmos w=32u l=2u ng=4 m=1
xtail3c avdd3 nbias3 0 0 sg13_hv_nmos w=32u l=2u ng=4 m=1
cwire3 nbias3 0 100f

* 1 ms ramp in power-down, released 1 us after it
vavdd4 avdd4 0 pwl(0 0 1u 0 {t_slow_end} {vdd})
vpd4 pd_source4 0 pwl(0 {dvdd} {t_slow_end + 1u} {dvdd} {t_slow_end + 1.0001u} 0)
rpd4 pd_source4 pd4 1k
xbias4 pd4 nbias4 avdd4 0 rcdc_bias
vprobe4 avdd4 probe4 0
xtail4a probe4 nbias4 0 0 sg13_hv_nmos w=40u l=2u ng=5 m=1
xtail4b avdd4 nbias4 0 0 sg13_hv_nmos w=32u l=2u ng=4 m=1
xtail4c avdd4 nbias4 0 0 sg13_hv_nmos w=32u l=2u ng=4 m=1
cwire4 nbias4 0 100f

* pd toggled on a steady supply: 10 us asleep, then a 20 ns pulse
vavdd5 avdd5 0 {vdd}
vpd5 pd_source5 0 pwl(0 0 {t_toggle} 0 {t_toggle + 0.1n} {dvdd}
+ {t_toggle + 10u} {dvdd} {t_toggle + 10.0001u} 0
+ {t_toggle + 20u} 0 {t_toggle + 20.0001u} {dvdd} {t_toggle + 20.02u} {dvdd} {t_toggle + 20.0201u} 0)
rpd5 pd_source5 pd5 1k
xbias5 pd5 nbias5 avdd5 0 rcdc_bias
vprobe5 avdd5 probe5 0
xtail5a probe5 nbias5 0 0 sg13_hv_nmos w=40u l=2u ng=5 m=1
xtail5b avdd5 nbias5 0 0 sg13_hv_nmos w=32u l=2u ng=4 m=1
xtail5c avdd5 nbias5 0 0 sg13_hv_nmos w=32u l=2u ng=4 m=1
cwire5 nbias5 0 100f

* power-down with pd from a DVDD at the bottom of the supply range and AVDD
* at the corner's, the widest split, for the leak of the first inverter
vavdd6 avdd6 0 {vdd}
vpd6 pd_source6 0 1.08
rpd6 pd_source6 pd6 1k
xbias6 pd6 nbias6 avdd6 0 rcdc_bias
xtail6a avdd6 nbias6 0 0 sg13_hv_nmos w=40u l=2u ng=5 m=1
xtail6b avdd6 nbias6 0 0 sg13_hv_nmos w=32u l=2u ng=4 m=1
xtail6c avdd6 nbias6 0 0 sg13_hv_nmos w=32u l=2u ng=4 m=1
cwire6 nbias6 0 100f

.control
set num_threads=1
let missing = 0
let failures = 0

* reference current on the steady supply
op
let reference = i(vprobe0)
set reference = "$&reference"

save i(vprobe0) i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5) v(pd5) i(vavdd5) i(vavdd6)
tran 1n 1.035m 0 2u
.include benches/include/counts.spice
let reference = $reference
let reference_ua = reference*1e6
echo "reference_ua = $&reference_ua"
if reference < 50n
  echo "ERROR: reference current below 50 nA, the bias did not start at its operating point"
  let failures = failures + 1
end
let low = 0.95*reference
let high = 1.05*reference

* Each case: its event (ramp end or release), the start of its search (ramp
* start or release) and the end of its window. The settling time is the last
* time point outside 5% of the reference, counted from the event.
let t_slow_end = 1.001m
let t_toggle = t_slow_end + 10u
let events = vector(6)
let starts = vector(6)
let ends = vector(6)
let probes = vector(6)
let events[0] = 2u
let starts[0] = 1u
let ends[0] = 1.03m
let probes[0] = 1
let events[1] = t_slow_end
let starts[1] = 1u
let ends[1] = 1.03m
let probes[1] = 2
let events[2] = 3u
let starts[2] = 3u
let ends[2] = 1.03m
let probes[2] = 3
let events[3] = t_slow_end + 1u
let starts[3] = t_slow_end + 1u
let ends[3] = 1.03m
let probes[3] = 4
let events[4] = t_toggle + 10u
let starts[4] = t_toggle + 10u
let ends[4] = t_toggle + 20u
let probes[4] = 5
let events[5] = t_toggle + 20.02u
let starts[5] = t_toggle + 20.02u
let ends[5] = 1.035m
let probes[5] = 5
let worst = 0
let k = 0
while k < length(events)
  let probe = probes[k]
  let t_event = events[k]
  let t_start = starts[k]
  let t_end = ends[k]
  let t_check = t_end - 100n
  let final = -1
  meas tran final find i(vprobe$&probe) at=$&t_check
  let started = -1
  let t_last = -1
  let current = i(vprobe$&probe)
  let inside_window = (time ge t_start) * (time le t_end)
  let outside = (abs(current - reference) gt 0.05*reference) * inside_window
  let started = vecmax((current gt low) * inside_window)
  let t_last = vecmax(outside*time)
  let number = k + 1
  if (final = -1) or (started = -1) or (t_last = -1)
    let missing = missing + 1
  end
  if (final < low) or (final > high) or (started < 1)
    let failures = failures + 1
    echo "case $&number: final current $&final against $&reference"
  else
    let delay = 0
    if t_last > t_event
      let delay = t_last - t_event
    end
    let delay_ns = delay*1e9
    echo "case $&number: settled in $&delay_ns ns"
    if delay > worst
      let worst = delay
    end
  end
  let k = k + 1
end

* sleep current of the toggled copy, bias cell and tail copies together
let sleep_from = t_toggle + 5u
let sleep_to = t_toggle + 10u
let isleep = 1
meas tran isleep avg i(vavdd5) from=$&sleep_from to=$&sleep_to
if isleep = 1
  let missing = missing + 1
end
let isleep_na = -isleep*1e9
let isplit = 1
meas tran isplit avg i(vavdd6) from=$&sleep_from to=$&sleep_to
if isplit = 1
  let missing = missing + 1
end
let isplit_na = -isplit*1e9
let startup_time_ns = worst*1e9
echo "failures = $&failures"
echo "startup_time_ns = $&startup_time_ns"
echo "sleep_na = $&isleep_na"
echo "sleep_split_na = $&isplit_na"
echo "missing = $&missing"
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
* a failed case is a figure for the row; a missing measure voids the run
if missing > 0
  echo "ERROR: bias start-up bench has missing measures"
  quit 1
end
.endc
.end
