* Gain and offset of each branch from two points
.param code=0 trelease=100n
.param c0=10p c1=10p c2=10p r0=20k r1=20k r2=20k
.include benches/include/macro.spice
.include benches/include/release.spice
* trtol=1 for the resistive edges, as res_linearity

.control
set num_threads=1
save v(osc_out)
shell mkdir -p c0 c1 c2 r0 r1 r2
* capacitive branches at 10 and 50 pF, the others at 10 pF
foreach branch 0 1 2
  alterparam code = $branch
  foreach picofarad 10 50
    let capacitance = $picofarad * 1e-12
    alterparam c{$branch} = $&capacitance
    reset
    let needed_edges = 4
    let first_stop = 100e-9 + 3.67 * (52.4e-9 * $picofarad + 350e-9)
.include benches/include/until_edges.spice
    wrdata c{$branch}/wave_{$picofarad}.txt v(osc_out)
  end
  alterparam c{$branch} = 10p
end
* resistive branches at 10 and 64 kOhm, the others at 20 kOhm
foreach branch 0 1 2
  let code_of_branch = $branch + 3
  alterparam code = $&code_of_branch
  foreach kilohm 10 64
    let resistance = $kilohm * 1e3
    alterparam r{$branch} = $&resistance
    reset
    let needed_edges = 6
    let first_stop = 100e-9 + 5.67 * (28.6e-9 * $kilohm + 33e-9)
.include benches/include/until_edges.spice
    wrdata r{$branch}/wave_{$kilohm}.txt v(osc_out)
  end
  alterparam r{$branch} = 20k
end
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
