* rcdc_counter in d_cosim against a pulse source of known period

.param variant=1 window_short=0
.param period=1.23u first_edge=1504.5n release_edge=1000n

* The period is 61.5 clocks and the first edge comes 15 ns after a clock edge,
* so every edge lands 5 ns from the nearest clock edge and the counts are exact.
vdvdd dvdd 0 {dvdd}
vpd pd_source 0 pulse({dvdd} 0 {release_edge} 1n 1n 1 2)
rpd pd_source pd 1k
cpd pd 0 50f
vosc osc_source 0 pulse(0 {dvdd} {first_edge} 1n 1n {period/2} {period})
rosc osc_source osc_out 1k
cosc osc_out 0 50f
* window of 500 cycles when window_short is 1, else 5000
vwindow window 0 {dvdd * window_short}

* internal clock, counts bridged back to volts: fine on a pulse source, but
* the whole-circuit benches use the file build (benches/include/counter_cosim.spice)
.if (variant == 1)
.include $ROOT/build/cosim/rcdc_counter_model.spice
abridge1 [window pd osc_out] [window_d pd_d osc_d] bridge_in1
.model bridge_in1 adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
acounter1 [window_d pd_d osc_d]
+ [done_d nc14 nc13 nc12 nc11 nc10 nc9 nc8 nc7 nc6 nc5 nc4 nc3 nc2 nc1 nc0
+  np15 np14 np13 np12 np11 np10 np9 np8 np7 np6 np5 np4 np3 np2 np1 np0]
+ rcdc_counter_vvp
adone1 [done_d] [done] bridge_out1
aclocks1 [nc14 nc13 nc12 nc11 nc10 nc9 nc8 nc7 nc6 nc5 nc4 nc3 nc2 nc1 nc0]
+ [c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] bridge_out1
aperiods1 [np15 np14 np13 np12 np11 np10 np9 np8 np7 np6 np5 np4 np3 np2 np1 np0]
+ [p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0] bridge_out1
.model bridge_out1 dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
bclocks clocks 0 v = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5)
+ + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11)
+ + 4096*v(c12) + 8192*v(c13) + 16384*v(c14)
bperiods periods 0 v = v(p0) + 2*v(p1) + 4*v(p2) + 8*v(p3) + 16*v(p4) + 32*v(p5)
+ + 64*v(p6) + 128*v(p7) + 256*v(p8) + 512*v(p9) + 1024*v(p10) + 2048*v(p11)
+ + 4096*v(p12) + 8192*v(p13) + 16384*v(p14) + 32768*v(p15)
.endif

* input bridges alone, since any XSPICE device makes ngspice cut trtol to 1
.if (variant == 2)
abridge [window pd osc_out] [window_d pd_d osc_d] bridge_in
.model bridge_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
.endif

.control
set num_threads=1

* with the counter
tran 100n 102u
let points = length(time)
echo "points_counter = $&points"

* expected counts, by the rules of rcdc_counter
let clock_first = 10n
let clock_period = 20n
let window_cycles = 5000
if v(window)[0] > v(dvdd)[0] / 2
  let window_cycles = 500
end
echo "window_cycles = $&window_cycles"
let release = ceil((1000.5n - clock_first)/clock_period)
let edges = 0
let first_cycle = 0
let last_cycle = 0
let t = 1505n
while t < 102u
  let cycle = ceil((t - clock_first)/clock_period) + 2 - release
  if cycle >= 1
    if cycle <= window_cycles
      let edges = edges + 1
      if edges = 2
        let first_cycle = cycle
      end
      let last_cycle = cycle
    end
  end
  let t = t + 1.23u
end
let expected_periods = 0
let expected_clocks = 0
if edges >= 2
  let expected_periods = edges - 2
  let expected_clocks = last_cycle - first_cycle
end
let expected_done = (release + window_cycles)*clock_period + clock_first
echo "expected_periods = $&expected_periods"
echo "expected_clocks = $&expected_clocks"
let expected_done_us = expected_done*1e6
echo "expected_done_us = $&expected_done_us"

* counts read back
let last = length(time) - 1
let n_periods = floor(v(periods)[last] + 0.5)
let n_clocks = floor(v(clocks)[last] + 0.5)
echo "n_periods = $&n_periods"
echo "n_clocks = $&n_clocks"
meas tran done_time when v(done)=0.5 rise=1
let failures = 0
if v(done)[last] < 0.5
  echo "cosim_demo: done never rose"
  let failures = failures + 1
end
if abs(done_time - expected_done) > 1n
  echo "cosim_demo: done at the wrong time"
  let failures = failures + 1
end
if n_periods ne expected_periods
  let failures = failures + 1
end
if n_clocks ne expected_clocks
  let failures = failures + 1
end
echo "failures = $&failures"
if failures > 0
  quit 1
end

* same deck without the counter
alterparam variant=0
reset
tran 100n 102u
let points = length(time)
echo "points_bare = $&points"

* same deck with the input bridges only
alterparam variant=2
reset
tran 100n 102u
let points = length(time)
echo "points_bridges = $&points"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
quit 0
.endc
.end
