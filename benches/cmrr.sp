* ingmir cmrr at 50 Hz, code 10, differential run then common-mode run
.include ../spice/ingmir.spice
.include rig.sp
.include opguard.sp
.include electrodes.sp
.include nodeset.sp

vcmac cmx cm dc 0 ac 0
vdp ep cmx dc 0 ac 0.5
vdn en cmx dc 0 ac -0.5
vg0 g0s 0 0
vg1 g1s 0 {vdd}
xdut vdd 0 inp inn vref ibias g0 g1 out ingmir

.control
* the figure is printed only when the operating point passes op_ok (opguard.sp)
op
let ok = op_ok(v(xdut.x), v(vref), v(vdd), v(out))
ac lin 3 49 51
meas ac ad find vm(out) at=50

alter @vdp[acmag]=0
alter @vdn[acmag]=0
alter @vcmac[acmag]=1
ac lin 3 49 51
meas ac acm find vm(out) at=50

let cmrr = 20*log10(ac1.ad/acm)
if op1.ok
  echo "cmrr_db = $&cmrr"
end
.endc
.end
