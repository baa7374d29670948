* ingmir supply current at rest, code 10, bias current included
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
* the figure is printed only when the averages of the settled window pass op_ok and op_follow
* (opguard.sp)
* a run that ends off the guard is run once more with steps ten times shorter: the kit's
* res_xhigh_po trap (design notes) depends on the time step, a state of the circuit does not
set settled = 0
foreach maxstep 20u 2u
  if $settled eq 0
    tran 20u 20m 0 $maxstep uic
    meas tran supply avg i(vdd) from=18m to=20m
    meas tran x_settled avg v(xdut.x) from=18m to=20m
    meas tran ref_settled avg v(vref) from=18m to=20m
    meas tran vdd_settled avg v(vdd) from=18m to=20m
    meas tran out_settled avg v(out) from=18m to=20m
    meas tran out1_settled avg v(xdut.out1) from=18m to=20m
    meas tran inp_settled avg v(inp) from=18m to=20m
    meas tran out2_settled avg v(xdut.out2) from=18m to=20m
    meas tran inn_settled avg v(inn) from=18m to=20m
    let ok = op_ok(x_settled, ref_settled, vdd_settled, out_settled) and op_follow(out1_settled, inp_settled, out2_settled, inn_settled)
    set settled = "$&ok"
  end
end
let idd = -supply*1e6
if $settled
  echo "idd_ua = $&idd"
else
  echo "settled state off the guard, no figure printed"
end
.endc
.end
