* Model characterisation: loop delay of each half at two slopes
* C1 at 50 pF for the low slopes and at 5 pF for the high ones. After the
* release the node rises through the trip point once and falls through it
* once. Each swap has two times, E and D passing mid-supply, and the bench
* script weighs them by the charge each moves onto the node.
.param code=1 trelease=100n
.param c0=10p c1=10p c2=10p r0=20k r1=20k r2=20k
.include benches/include/macro.spice
.include benches/include/release.spice
* capacitive runs, as on the linearity bench
.options trtol=7

.control
set num_threads=1
save v(csns1) v(cdrv1) v(xdut.xcore.xbranch1.e)
let half = 0.5 * supply
foreach picofarad 50 5
  let capacitance = $picofarad * 1e-12
  alterparam c1 = $&capacitance
  reset
  * pause where D should have fallen, then go on in steps of 5%
  let first_stop = stop_{$picofarad}
  let last_stop = 2 * first_stop
  let next_stop = first_stop
  stop when time > $&next_stop
  tran 1n $&last_stop 0 1n
  let round = 0
  dowhile round < 30
    let high = v(cdrv1) gt half
    let points = length(high)
    let falls = high[0,points-2] * (1 - high[1,points-1])
    let fallen = mean(falls) * length(falls)
    let reached = time[points-1]
    if fallen > 0.5
      break
    end
    if reached > last_stop * 0.999
      break
    end
    let next_stop = next_stop + 0.05 * first_stop
    delete all
    stop when time > $&next_stop
    resume
    let round = round + 1
  end
.include benches/include/counts.spice
  delete all
  meas tran rise_cross when v(csns1)=$&trip_voltage rise=1
  meas tran rise_swap when v(cdrv1)=$&half rise=1
  meas tran fall_cross when v(csns1)=$&trip_voltage fall=1
  meas tran fall_swap when v(cdrv1)=$&half fall=1
  * E rose first at the release
  meas tran rise_e_swap when v(xdut.xcore.xbranch1.e)=$&half fall=1
  meas tran fall_e_swap when v(xdut.xcore.xbranch1.e)=$&half rise=2
  * slopes as central differences over 8 ns, well before D moves
  let rise_before = rise_cross - 4e-9
  let rise_after = rise_cross + 4e-9
  let fall_before = fall_cross - 4e-9
  let fall_after = fall_cross + 4e-9
  meas tran rise_low find v(csns1) at=$&rise_before
  meas tran rise_high find v(csns1) at=$&rise_after
  meas tran fall_high find v(csns1) at=$&fall_before
  meas tran fall_low find v(csns1) at=$&fall_after
  let rise_delay = rise_swap - rise_cross
  let fall_delay = fall_swap - fall_cross
  let rise_e_delay = rise_e_swap - rise_cross
  let fall_e_delay = fall_e_swap - fall_cross
  let rise_slope = (rise_high - rise_low) / 8e-9
  let fall_slope = (fall_high - fall_low) / 8e-9
  echo rise_delay_$picofarad = $&rise_delay
  echo rise_slope_$picofarad = $&rise_slope
  echo fall_delay_$picofarad = $&fall_delay
  echo fall_slope_$picofarad = $&fall_slope
  echo rise_e_delay_$picofarad = $&rise_e_delay
  echo fall_e_delay_$picofarad = $&fall_e_delay
end
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl delay_cpu_s
.endc
.end
