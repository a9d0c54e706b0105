* Power: active AVDD current at 10 pF over four whole periods
.param code=1 trelease=100n
.param c0=10p c1=10p c2=10p r0=20k r1=20k r2=20k
.include benches/include/macro.spice
.include benches/include/release.spice
* At the sign-off's trtol of 1. With the rebuilt clamp, trtol at 7 stopped
* 1 of 21 perturbed runs at a 2 ns and at a 1 ns step.

.control
set num_threads=1
save v(osc_out) v(dvdd) i(vavdd) i(vdvdd)
tran 20n 7.5u 0 2n
.include benches/include/counts.spice
let half = mean(v(dvdd)) / 2
* a failed measure keeps the value it had
let start = -1
let stop = -1
meas tran start when v(osc_out)=$&half rise=3
meas tran stop when v(osc_out)=$&half rise=7
if start < 0 | stop < 0
  echo "power: fewer than 7 rising edges"
  quit 1
end
meas tran iavdd avg i(vavdd) from=$&start to=$&stop
meas tran idvdd avg i(vdvdd) from=$&start to=$&stop
let iavdd_ua = -iavdd * 1e6
let idvdd_ua = -idvdd * 1e6
echo "iavdd_ua = $&iavdd_ua"
echo "idvdd_ua = $&idvdd_ua"
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
