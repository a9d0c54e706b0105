* Period at 10 pF against AVDD, alone and with DVDD, and with a leak across the sensor
.param code=1 trelease=100n
.param c0=10p c1=10p c2=10p r0=20k r1=20k r2=20k
.include benches/include/macro.spice
.include benches/include/release.spice
.options trtol=7

* leak across C1, open by default
.param rleak=1e15
rleak cdrv1 csns1 {rleak}

.control
set num_threads=1
save v(osc_out)
shell mkdir -p supply both leak
* AVDD at the ends and middle of its range, DVDD at 1.2 V
alterparam dvdd = 1.2
foreach volts 1.08 1.2 1.32
  alterparam vdd = $volts
  reset
  * four edges, for two periods e2 to e4
  let needed_edges = 4
  let first_stop = 100e-9 + 3.67 * 0.9e-6
.include benches/include/until_edges.spice
  wrdata supply/wave_{$volts}.txt v(osc_out)
end
* AVDD and DVDD together, as on a chip that ties them; 1.2 V is the run above
foreach volts 1.08 1.32
  alterparam vdd = $volts
  alterparam dvdd = $volts
  reset
  let needed_edges = 4
  let first_stop = 100e-9 + 3.67 * 0.9e-6
.include benches/include/until_edges.spice
  wrdata both/wave_{$volts}.txt v(osc_out)
end
shell cp supply/wave_1.2.txt both/wave_1.2.txt
alterparam vdd = 1.2
alterparam dvdd = 1.2
foreach megohms 1 10
  let ohms = $megohms * 1e6
  alterparam rleak = $&ohms
  reset
  let needed_edges = 4
  let first_stop = 100e-9 + 3.67 * 0.9e-6
.include benches/include/until_edges.spice
  wrdata leak/wave_{$megohms}.txt v(osc_out)
end
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
