* rcdc_cint capacitance from D to the node
* D is driven and the node held at the trip level by a source, so a plate's
* parasitic to the substrate adds nothing to the figure.

vdrive drive 0 dc 0 ac 1
vnode node 0 dc {0.8*vdd}
xcapacitor node drive rcdc_cint

.control
set num_threads=1
ac lin 1 1meg 1meg
.include benches/include/counts.spice
let capacitance_pf = real(imag(i(vnode))/(2*pi*frequency)*1e12)
echo capacitance_pf = $&capacitance_pf
if capacitance_pf < 1
  echo ERROR: no capacitance from D to the node
end
.include benches/include/inventory.spice
shell tclsh $ROOT/scripts/cpu_seconds.tcl
.endc
.end
