* ingmir thd at 5 mVpp, 40 Hz, code 10
.include ../spice/ingmir.spice
.include rig.sp
.include electrodes.sp

vdp ep cm sin(0 1.25m 40 10m)
vdn en cm sin(0 -1.25m 40 10m)
vg0 g0s 0 0
vg1 g1s 0 dc {vdd} pwl(0 0 100u {vdd})
xdut vdd 0 inp inn vref ibias g0 g1 out ingmir

.control
save v(out) v(vref)
tran 25u 160m 0 25u uic
linearize v(out) v(vref)
let outd = v(out) - v(vref)
wrdata thd.dat outd
.endc
.end
