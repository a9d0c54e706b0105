* rcdc_counter in d_cosim clocked by an XSPICE oscillator, for comparison

.param period=1.23u first_edge=1504.5n release_edge=1000n

vdvdd dvdd 0 {dvdd}
vpd pd_source 0 pulse({dvdd} 0 {release_edge} 1n 1n 1 2)
rpd pd_source pd 1k
cpd pd 0 50f
vosc osc_source 0 pulse(0 {dvdd} {first_edge} 1n 1n {period/2} {period})
rosc osc_source osc_out 1k
cosc osc_out 0 50f
* long window
vwindow window 0 0

* clock, first rising edge at 10 ns as inside the wrapper
.include $ROOT/build/cosim/rcdc_counter_model.spice
vcontrol control 0 0
aclock control clock_d clock_source
.model clock_source d_osc cntl_array=[-1 1] freq_array=[50meg 50meg]
+ duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p

abridge [window pd osc_out] [window_d pd_d osc_d] bridge_in
.model bridge_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
acounter [window_d clock_d pd_d osc_d]
+ [done_d nc14 nc13 nc12 nc11 nc10 nc9 nc8 nc7 nc6 nc5 nc4 nc3 nc2 nc1 nc0
+  np15 np14 np13 np12 np11 np10 np9 np8 np7 np6 np5 np4 np3 np2 np1 np0]
+ rcdc_counter_external_vvp
adone [done_d] [done] bridge_out
aclocks [nc14 nc13 nc12 nc11 nc10 nc9 nc8 nc7 nc6 nc5 nc4 nc3 nc2 nc1 nc0]
+ [c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] bridge_out
aperiods [np15 np14 np13 np12 np11 np10 np9 np8 np7 np6 np5 np4 np3 np2 np1 np0]
+ [p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

.control
set num_threads=1
tran 100n 102u
let points = length(time)
echo "points_external = $&points"
meas tran done_time when v(done)=0.5 rise=1
let last = length(time) - 1
let n_periods = floor(v(p0)[last] + 2*v(p1)[last] + 4*v(p2)[last] + 8*v(p3)[last] + 16*v(p4)[last] + 32*v(p5)[last] + 64*v(p6)[last] + 0.5)
echo "n_periods = $&n_periods"
shell tclsh $ROOT/scripts/cpu_seconds.tcl
quit 0
.endc
.end
