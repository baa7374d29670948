* ingmir -3 dB bandwidth at codes 00, 01 and 10
.include ../spice/ingmir.spice
.include rig.sp
.include electrodes.sp
.include nodeset.sp

vdp ep cm dc 0 ac 0.5
vdn en cm dc 0 ac -0.5
.param code0=0 code1=0
vg0 g0s 0 {code0*vdd}
vg1 g1s 0 {code1*vdd}
xdut vdd 0 inp inn vref ibias g0 g1 out ingmir

.control
ac dec 20 10 1meg
meas ac flat28 find vdb(out) at=10
let edge28 = flat28 - 3
meas ac bw28 when vdb(out)=edge28 fall=1

alterparam code0=1
reset
ac dec 20 10 1meg
meas ac flat34 find vdb(out) at=10
let edge34 = flat34 - 3
meas ac bw34 when vdb(out)=edge34 fall=1

alterparam code0=0
alterparam code1=1
reset
ac dec 20 10 1meg
meas ac flat40 find vdb(out) at=10
let edge40 = flat40 - 3
meas ac bw40 when vdb(out)=edge40 fall=1

let lowest = ac1.bw28
if ac2.bw34 < lowest
  let lowest = ac2.bw34
end
if bw40 < lowest
  let lowest = bw40
end
let ratio = bw40/ac1.bw28
echo "bw_min_hz = $&lowest"
echo "bw_ratio = $&ratio"
.endc
.end
