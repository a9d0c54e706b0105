* Oscillator core: six branches, the mux that closes the loop, power-down gating
.include rcdc_branch_cap.spice
.include rcdc_branch_res.spice

.subckt rcdc_core avdd avss dvdd pd sel2 sel1 sel0 cmp
+ cdrv0 csns0 cdrv1 csns1 cdrv2 csns2 rdrv0 rsns0 rdrv1 rsns1 rdrv2 rsns2
xgate pd sel2 sel1 sel0 en0 en1 en2 en3 en4 en5 pick0 pick1 pick2 pick3 pick4 pick5
+ vref avdd dvdd avss rcdc_gate

* comparator bias, off in power-down and started at each release
xbias pd nbias avdd avss rcdc_bias

* branches in pin order
xbranch0 cdrv0 csns0 en0 cmp vref nbias cmp0 avdd avss rcdc_branch_cap
xbranch1 cdrv1 csns1 en1 cmp vref nbias cmp1 avdd avss rcdc_branch_cap
xbranch2 cdrv2 csns2 en2 cmp vref nbias cmp2 avdd avss rcdc_branch_cap
xbranch3 rdrv0 rsns0 en3 cmp vref nbias cmp3 avdd avss rcdc_branch_res
xbranch4 rdrv1 rsns1 en4 cmp vref nbias cmp4 avdd avss rcdc_branch_res
xbranch5 rdrv2 rsns2 en5 cmp vref nbias cmp5 avdd avss rcdc_branch_res

xmux cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 pick0 pick1 pick2 pick3 pick4 pick5 cmp avdd avss rcdc_mux6

* estimated wire loads
* cmp runs past all six drive pairs
cwire_cmp cmp avss 60f
cwire_vref vref avss 100f
cwire_nbias nbias avss 100f
cwire_en0 en0 avss 30f
cwire_en1 en1 avss 30f
cwire_en2 en2 avss 30f
cwire_en3 en3 avss 30f
cwire_en4 en4 avss 30f
cwire_en5 en5 avss 30f
cwire_pick0 pick0 avss 30f
cwire_pick1 pick1 avss 30f
cwire_pick2 pick2 avss 30f
cwire_pick3 pick3 avss 30f
cwire_pick4 pick4 avss 30f
cwire_pick5 pick5 avss 30f
.ends rcdc_core
