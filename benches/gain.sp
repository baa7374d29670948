* ingmir gain at 50 Hz, code 10
.include ../spice/ingmir.spice
.include rig.sp
.include electrodes.sp
.include nodeset.sp

vdp ep cm dc 0 ac 0.5
vdn en cm dc 0 ac -0.5
vg0 g0s 0 0
vg1 g1s 0 {vdd}
xdut vdd 0 inp inn vref ibias g0 g1 out ingmir

.control
* a failed operating point falls back to a transient one with the ramps at zero, and a Newton
* overshoot can settle in a false state, so the figure is printed only when A3 holds X within
* 100 mV of VREF with OUT between the rails
op
let op_ok = abs(v(xdut.x) - v(vref)) lt 0.1 and v(vref) gt 0.45*v(vdd) and v(out) gt 0 and v(out) lt v(vdd)
ac lin 3 49 51
meas ac gain find vdb(out) at=50
if op1.op_ok
  echo "gain_db = $&gain"
end
.endc
.end
