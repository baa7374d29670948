* ingmir output offset at code 10, settled after a supply ramp
.include ../spice/ingmir.spice
.include rig.sp
.include ramp.sp
.include opguard.sp
.include electrodes.sp

vdp ep cm 0
vdn en cm 0
vg0 g0s 0 0
vg1 g1s 0 dc {vdd} pwl(0 0 100u {vdd})
xdut vdd 0 inp inn vref ibias g0 g1 out ingmir

.control
* the figure is printed only when the averages of the settled window pass the guard (opguard.sp)
* a run that ends off the guard is run once more with steps ten times shorter: the kit's
* res_xhigh_po trap (design notes) depends on the time step, a state of the circuit does not
set settled = 0
foreach maxstep 20u 2u
  if $settled eq 0
    tran 20u 30m 0 $maxstep uic
    meas tran x_settled avg v(xdut.x) from=28m to=30m
    meas tran drawn avg i(vdd) from=28m to=30m
    meas tran ref_settled avg v(vref) from=28m to=30m
    meas tran vdd_settled avg v(vdd) from=28m to=30m
    meas tran out_settled avg v(out) from=28m to=30m
    meas tran out1_settled avg v(xdut.out1) from=28m to=30m
    meas tran inp_settled avg v(inp) from=28m to=30m
    meas tran out2_settled avg v(xdut.out2) from=28m to=30m
    meas tran inn_settled avg v(inn) from=28m to=30m
    let ok = op_ok(x_settled, ref_settled, vdd_settled, out_settled) and op_live(-drawn) and op_follow(out1_settled, inp_settled, out2_settled, inn_settled)
    set settled = "$&ok"
  end
end
let offset = abs(out_settled - ref_settled)
if $settled
  echo "offset_v = $&offset"
else
  echo "settled state off the guard, no figure printed"
end
.endc
.end
