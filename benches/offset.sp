* ingmir output offset at code 10, settled after a supply ramp
.include ../spice/ingmir.spice
.include rig.sp
.include electrodes.sp

vdp ep cm 0
vdn en cm 0
vg0 g0s 0 0
vg1 g1s 0 dc {vdd} pwl(0 0 100u {vdd})
xdut vdd 0 inp inn vref ibias g0 g1 out ingmir

.control
tran 20u 30m uic
meas tran out_settled avg v(out) from=28m to=30m
meas tran ref_settled avg v(vref) from=28m to=30m
let offset = abs(out_settled - ref_settled)
echo "offset_v = $&offset"
.endc
.end
