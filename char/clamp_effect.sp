* Resistive linearity without the clamps, against res_linearity with them
* ngspice keeps the first definition of a subcircuit and ignores a later
* one, and run_deck includes the leaf netlists first, so an empty rcdc_clamp
* here would be ignored. The resistive branch is defined here instead,
* without its clamp, ahead of the macro's own, which is then ignored.
* It must stay equal to the macro's branch, less the clamp.
.subckt rcdc_branch_res drv sns en cmp vref nbias cmp_out avdd avss
xdrive cmp en d drv avdd avss rcdc_drive_pair
xcint sns d rcdc_cint
xsense sns vref nbias en cmp_out avdd avss rcdc_sense

* estimated wire loads
cwire_sns sns avss 30f
cwire_drv drv avss 40f
cwire_d d avss 25f
cwire_cmp_out cmp_out avss 20f
.ends rcdc_branch_res

.include benches/res_linearity.sp
