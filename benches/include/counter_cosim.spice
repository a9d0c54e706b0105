* rcdc_counter in d_cosim on the bench's osc_out, pd_host and window_host nodes
*
* make cosim builds the counter and the model card included below. Only one
* d_cosim counter may run in an ngspice process, and a reset and second tran
* in the same process fail, because libvvp cannot be started twice.
* The 50 MHz clock comes from an XSPICE oscillator, with its first rising edge
* at 10 ns and one every 20 ns after it, and reset ends at 5 ns.
* The counter writes n_periods and n_clocks to counts.txt in the run folder
* at each done, which scripts/counts.tcl reads, and its output vector stays
* still. Outputs that changed at done, bridged to analog nodes or left
* digital, ended in 'time reversal in Icarus Shim' whenever ngspice rejected
* the step across them.
* The including deck drives window_host, high for the short window of 500
* cycles and low for 5000. The counter latches it at release.

.include $ROOT/build/cosim/rcdc_counter_model.spice

* bridges in, threshold dvdd/2
abridge [window_host pd_host osc_out] [window_d pd_d osc_d] counter_bridge_in
.model counter_bridge_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p

* clock, rising at 10 ns and every 20 ns
vcounter_control counter_control 0 0
aclock counter_control clock_d counter_clock
.model counter_clock d_osc cntl_array=[-1 1] freq_array=[50meg 50meg]
+ duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p

* counter
acounter [window_d clock_d pd_d osc_d]
+ [done_d nc14 nc13 nc12 nc11 nc10 nc9 nc8 nc7 nc6 nc5 nc4 nc3 nc2 nc1 nc0
+  np15 np14 np13 np12 np11 np10 np9 np8 np7 np6 np5 np4 np3 np2 np1 np0]
+ rcdc_counter_file_vvp
