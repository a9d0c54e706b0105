* rcdc_clamp over the node's swing, the signed-off bench with the clamp configuration's options
* run_deck gives the whole circuit's options (rshunt at 1 TOhm, gmin at
* 1e-11), which would set the clamp's inner voltages, so the clamp
* configuration's options follow them and take their place.
.options gmin=1e-30 rshunt=1e40 abstol=1e-17 reltol=1e-3 vntol=1e-9 pivtol=1e-40 itl1=500 itl2=500
.include benches/clamp.sp
