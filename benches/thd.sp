* ingmir thd at 5 mVpp, 40 Hz, code 10
.include ../spice/ingmir.spice
.include rig.sp
.include ramp.sp
.include opguard.sp
.include electrodes.sp

vdp ep cm sin(0 1.25m 40 10m)
vdn en cm sin(0 -1.25m 40 10m)
vg0 g0s 0 0
vg1 g1s 0 dc {vdd} pwl(0 0 100u {vdd})
xdut vdd 0 inp inn vref ibias g0 g1 out ingmir

.control
* the data file is written only when the averages of the settled window pass the guard (opguard.sp)
save v(out) v(vref) v(xdut.x) v(vdd) i(vdd) v(xdut.out1) v(inp) v(xdut.out2) v(inn)
* a run that ends off the guard is run once more with steps ten times shorter: the kit's
* res_xhigh_po trap (design notes) depends on the time step, a state of the circuit does not
set settled = 0
foreach maxstep 25u 2.5u
  if $settled eq 0
    tran 25u 160m 0 $maxstep uic
    meas tran x_settled avg v(xdut.x) from=140m to=160m
    meas tran drawn avg i(vdd) from=140m to=160m
    meas tran ref_settled avg v(vref) from=140m to=160m
    meas tran vdd_settled avg v(vdd) from=140m to=160m
    meas tran out_settled avg v(out) from=140m to=160m
    meas tran out1_settled avg v(xdut.out1) from=140m to=160m
    meas tran inp_settled avg v(inp) from=140m to=160m
    meas tran out2_settled avg v(xdut.out2) from=140m to=160m
    meas tran inn_settled avg v(inn) from=140m to=160m
    let ok = op_ok(x_settled, ref_settled, vdd_settled, out_settled) and op_live(-drawn) and op_follow(out1_settled, inp_settled, out2_settled, inn_settled)
    set settled = "$&ok"
  end
end
linearize v(out) v(vref)
let outd = v(out) - v(vref)
if $settled
  wrdata thd.dat outd
else
  echo "settled state off the guard, no data file written"
end
.endc
.end
