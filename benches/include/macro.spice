* The macro on its board: supplies, sensors with their pads, output load
* Decks give the sensor values as parameters c0 c1 c2 r0 r1 r2.
.include spice/rcdc_top.spice
.include benches/include/board.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

xdut avdd 0 dvdd pd sel2 sel1 sel0 osc_out
+ cdrv0 csns0 cdrv1 csns1 cdrv2 csns2 rdrv0 rsns0 rdrv1 rsns1 rdrv2 rsns2 rcdc_top
xboard cdrv0 csns0 cdrv1 csns1 cdrv2 csns2 rdrv0 rsns0 rdrv1 rsns1 rdrv2 rsns2 0 rcdc_board
+ c0={c0} c1={c1} c2={c2} r0={r0} r1={r1} r2={r2}

* host input; load_out is moved in steps of 0.01 fF by the convergence runs
.param load_out=50f
cload osc_out 0 {load_out}
.csparam edge_threshold={dvdd/2}

* host outputs through 1 kOhm
rpd pd_host pd 1k
rsel2 sel2_host sel2 1k
rsel1 sel1_host sel1 1k
rsel0 sel0_host sel0 1k
