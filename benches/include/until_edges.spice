* Control lines of a period run. The transient pauses at first_stop, where
* the typical corner has its needed_edges rising edges, and goes on in steps
* of 5% until they are in. It ends at twice first_stop, which leaves the
* period script too few edges to pass.
let last_stop = 2 * first_stop
let next_stop = first_stop
stop when time > $&next_stop
tran 1n $&last_stop 0 1n
let round = 0
dowhile round < 30
  let high = v(osc_out) gt edge_threshold
  let points = length(high)
  let starts = high[1,points-1] * (1 - high[0,points-2])
  let rises = mean(starts) * length(starts)
  let reached = time[points-1]
  if rises > needed_edges - 0.5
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
delete all
.include benches/include/counts.spice
