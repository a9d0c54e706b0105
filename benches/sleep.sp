* Sleep: supply currents with pd held high
.param code=1 trelease=1
.param c0=10p c1=10p c2=10p r0=20k r1=20k r2=20k
.include benches/include/macro.spice
.include benches/include/release.spice

.control
set num_threads=1
save i(vavdd) i(vdvdd)
* a transient, because a failed operating point would pass silently
tran 10n 20u 0 10n
.include benches/include/counts.spice
meas tran iavdd avg i(vavdd) from=10u to=20u
meas tran idvdd avg i(vdvdd) from=10u to=20u
let iavdd_ua = -iavdd * 1e6
let idvdd_ua = -idvdd * 1e6
echo "iavdd_ua = $&iavdd_ua"
echo "idvdd_ua = $&idvdd_ua"
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
