* ingmir whole circuit from a supply ramp: 5 mVpp at 40 Hz with 50 Hz common mode, G stepped 00 01 10 11
.include ../spice/ingmir.spice
* the blocks that stay schematic, for the drawn bias block's own configuration (signoff drops a listed cell's copy)
.include ../build/spice/ingmir_core.spice
.include ../build/spice/ingmir_a3.spice
.include rig.sp
.include ramp.sp
.include opguard.sp
.include electrodes.sp

* 100 mVpp of mains on both electrodes
vmains cmx cm sin(0 50m 50 0)
vdp ep cmx sin(0 1.25m 40 0)
vdn en cmx sin(0 -1.25m 40 0)

* codes every 80 ms, 100 ns edges
vg0 g0s 0 pwl(0 0 80m 0 80.0001m {vdd} 160m {vdd} 160.0001m 0 240m 0 240.0001m {vdd})
vg1 g1s 0 pwl(0 0 160m 0 160.0001m {vdd})
xdut vdd 0 inp inn vref ibias g0 g1 out ingmir

.control
* the data file is written only when the averages over each code's window (the windows the
* post script reads, set in signoff/ingmir.toml) pass op_ok (opguard.sp): a false state at one
* code that a later code leaves would otherwise go unseen. op_live and op_follow hold over the
* whole of the four windows.
save v(out) v(vref) v(inp) v(inn) v(xdut.x) v(vdd) i(vdd) v(xdut.out1) v(xdut.out2)
* a run that ends off the guard is run once more with steps ten times shorter: the kit's
* res_xhigh_po trap (design notes) depends on the time step, a state of the circuit does not
set settled = 0
foreach maxstep 25u 2.5u
  if $settled eq 0
    tran 25u 320m 0 $maxstep uic
    meas tran drawn avg i(vdd) from=30m to=320m
    meas tran out1_settled avg v(xdut.out1) from=30m to=320m
    meas tran inp_settled avg v(inp) from=30m to=320m
    meas tran out2_settled avg v(xdut.out2) from=30m to=320m
    meas tran inn_settled avg v(inn) from=30m to=320m
    meas tran x00 avg v(xdut.x) from=30m to=80m
    meas tran ref00 avg v(vref) from=30m to=80m
    meas tran vdd00 avg v(vdd) from=30m to=80m
    meas tran out00 avg v(out) from=30m to=80m
    meas tran x01 avg v(xdut.x) from=110m to=160m
    meas tran ref01 avg v(vref) from=110m to=160m
    meas tran vdd01 avg v(vdd) from=110m to=160m
    meas tran out01 avg v(out) from=110m to=160m
    meas tran x10 avg v(xdut.x) from=190m to=240m
    meas tran ref10 avg v(vref) from=190m to=240m
    meas tran vdd10 avg v(vdd) from=190m to=240m
    meas tran out10 avg v(out) from=190m to=240m
    meas tran x11 avg v(xdut.x) from=270m to=320m
    meas tran ref11 avg v(vref) from=270m to=320m
    meas tran vdd11 avg v(vdd) from=270m to=320m
    meas tran out11 avg v(out) from=270m to=320m
    let ok00 = op_ok(x00, ref00, vdd00, out00)
    let ok01 = op_ok(x01, ref01, vdd01, out01)
    let ok10 = op_ok(x10, ref10, vdd10, out10)
    let ok11 = op_ok(x11, ref11, vdd11, out11)
    let follow = op_follow(out1_settled, inp_settled, out2_settled, inn_settled)
    let ok = ok00 and ok01 and ok10 and ok11 and op_live(-drawn) and follow
    set settled = "$&ok"
  end
end
linearize v(out) v(vref) v(inp) v(inn)
let vin = v(inp) - v(inn)
let vout = v(out) - v(vref)
if $settled
  wrdata function.dat vin vout
else
  echo "settled state off the guard, no data file written"
end
.endc
.end
