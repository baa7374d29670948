* ingmir gain at 50 Hz, code 10
.include ../spice/ingmir.spice
.include rig.sp
.include opguard.sp
.include electrodes.sp
.include nodeset.sp

vdp ep cm dc 0 ac 0.5
vdn en cm dc 0 ac -0.5
vg0 g0s 0 0
vg1 g1s 0 {vdd}
xdut vdd 0 inp inn vref ibias g0 g1 out ingmir

.control
* the figure is printed only when the operating point passes op_ok (opguard.sp)
op
let ok = op_ok(v(xdut.x), v(vref), v(vdd), v(out))
ac lin 3 49 51
meas ac gain find vdb(out) at=50
if op1.ok
  echo "gain_db = $&gain"
end
.endc
.end
