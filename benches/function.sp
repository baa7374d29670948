* ingmir whole circuit from a supply ramp: 5 mVpp at 40 Hz with 50 Hz common mode, G stepped 00 01 10 11
.include ../spice/ingmir.spice
.include rig.sp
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
* the data file is written only when the averages of the settled window pass op_ok (opguard.sp)
save v(out) v(vref) v(inp) v(inn) v(xdut.x) v(vdd)
tran 25u 320m 0 25u uic
meas tran x_settled avg v(xdut.x) from=300m to=320m
meas tran ref_settled avg v(vref) from=300m to=320m
meas tran vdd_settled avg v(vdd) from=300m to=320m
meas tran out_settled avg v(out) from=300m to=320m
let ok = op_ok(x_settled, ref_settled, vdd_settled, out_settled)
* linearize makes a new current plot, so the flag is kept as a variable
set settled = "$&ok"
linearize v(out) v(vref) v(inp) v(inn)
let vin = v(inp) - v(inn)
let vout = v(out) - v(vref)
if $settled
  wrdata function.dat vin vout
else
  echo "settled state off: X not at VREF or OUT outside the rails, no data file written"
end
.endc
.end
