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
ac lin 3 49 51
meas ac gain_db find vdb(out) at=50
.endc
.end
