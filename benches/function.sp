* ingmir whole circuit from a supply ramp: 5 mVpp at 40 Hz with 50 Hz common mode, G stepped 00 01 10 11
.include ../spice/ingmir.spice
.include rig.sp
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
save v(out) v(vref) v(inp) v(inn)
tran 25u 320m 0 25u uic
linearize v(out) v(vref) v(inp) v(inn)
let vin = v(inp) - v(inn)
let vout = v(out) - v(vref)
wrdata function.dat vin vout
.endc
.end
