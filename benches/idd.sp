* ingmir supply current at rest, code 10, bias current included
.include ../spice/ingmir.spice
.include rig.sp
.include electrodes.sp

vdp ep cm 0
vdn en cm 0
vg0 g0s 0 0
vg1 g1s 0 dc {vdd} pwl(0 0 100u {vdd})
xdut vdd 0 inp inn vref ibias g0 g1 out ingmir

.control
tran 20u 20m uic
meas tran supply avg i(vdd) from=18m to=20m
let idd = -supply*1e6
echo "idd_ua = $&idd"
.endc
.end
