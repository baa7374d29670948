* ingmir loop gains: buffers in common mode and in antiphase, A3 at codes 00, 01 and 10
* each loop is opened at a gate by a probe source, so the returned signal sees no loading change
.include ../spice/ingmir.spice
.include rig.sp
.include steady.sp
.include opguard.sp
.include electrodes.sp

vdp ep cm 0
vdn en cm 0
.param code0=0 code1=0
vg0 g0s 0 {code0*vdd}
vg1 g1s 0 {code1*vdd}
xdut vdd 0 inp inn vref ibias g0 g1 out out1 fb1 out2 fb2 x xg copy1 copy1 x ingmir_open

* loop probes
vprobe1 fb1 out1 dc 0 ac 1
vprobe2 fb2 out2 dc 0 ac 1
vprobe3 xg x dc 0 ac 0

.control
* each code's operating point is checked with op_ok (opguard.sp) before its figure is printed;
* the flags are kept as variables, because ngspice does not number the op plots in order.
* The operating point comes from a ramp in time (steady.sp). One that ends off the guard is sought
* again by source stepping, then both ways with steps four times shorter, and the ac analyses that
* follow repeat the method that held.
set settled = 0
foreach step 2u 0.5u
  foreach sourcestep 0 1
    if $settled eq 0
      reset
      optran 0 0 $sourcestep $step 3m 1m
      op
      let ok = op_ok(v(x), v(vref), v(vdd), v(out)) and op_live(-i(vdd))
      set settled = "$&ok"
    end
  end
end
set ok28 = $settled

* buffers driven together
ac dec 20 10 100meg
let loop = -(v(out1) + v(out2))/(v(fb1) + v(fb2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_cm when loop_db=0 fall=1
meas ac phase_cm find loop_deg at=ugf_cm
let pm_cm = 180 + phase_cm

* buffers in antiphase
alter @vprobe2[acphase]=180
ac dec 20 10 100meg
let loop = -(v(out1) - v(out2))/(v(fb1) - v(fb2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_dm when loop_db=0 fall=1
meas ac phase_dm find loop_deg at=ugf_dm
let pm_dm = 180 + phase_dm

* a3 at each code
alter @vprobe1[acmag]=0
alter @vprobe2[acmag]=0
alter @vprobe3[acmag]=1
ac dec 20 10 100meg
let loop = -v(x)/v(xg)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_a3_28 when loop_db=0 fall=1
meas ac phase_a3_28 find loop_deg at=ugf_a3_28
let pm_28 = 180 + phase_a3_28

alterparam code0=1
set settled = 0
foreach step 2u 0.5u
  foreach sourcestep 0 1
    if $settled eq 0
      reset
      optran 0 0 $sourcestep $step 3m 1m
      op
      let ok = op_ok(v(x), v(vref), v(vdd), v(out)) and op_live(-i(vdd))
      set settled = "$&ok"
    end
  end
end
set ok34 = $settled
alter @vprobe1[acmag]=0
alter @vprobe2[acmag]=0
alter @vprobe3[acmag]=1
ac dec 20 10 100meg
let loop = -v(x)/v(xg)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_a3_34 when loop_db=0 fall=1
meas ac phase_a3_34 find loop_deg at=ugf_a3_34
let pm_34 = 180 + phase_a3_34

alterparam code0=0
alterparam code1=1
set settled = 0
foreach step 2u 0.5u
  foreach sourcestep 0 1
    if $settled eq 0
      reset
      optran 0 0 $sourcestep $step 3m 1m
      op
      let ok = op_ok(v(x), v(vref), v(vdd), v(out)) and op_live(-i(vdd))
      set settled = "$&ok"
    end
  end
end
set ok40 = $settled
alter @vprobe1[acmag]=0
alter @vprobe2[acmag]=0
alter @vprobe3[acmag]=1
ac dec 20 10 100meg
let loop = -v(x)/v(xg)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_a3_40 when loop_db=0 fall=1
meas ac phase_a3_40 find loop_deg at=ugf_a3_40
let pm_40 = 180 + phase_a3_40

compose pms_buffer values $&ac1.pm_cm $&ac2.pm_dm
compose pms_tia values $&ac3.pm_28 $&ac4.pm_34 $&ac5.pm_40
* a measurement that failed drops out of compose, so every probe and code must be there
let complete = length(pms_buffer) eq 2 and length(pms_tia) eq 3
let pm_buffer = vecmin(pms_buffer)
let pm_tia = vecmin(pms_tia)
echo "pm_buffer_cm_deg = $&ac1.pm_cm"
echo "pm_buffer_dm_deg = $&ac2.pm_dm"
echo "pm_tia_28_deg = $&ac3.pm_28"
echo "pm_tia_34_deg = $&ac4.pm_34"
echo "pm_tia_40_deg = $&ac5.pm_40"
if $ok28 and $ok34 and $ok40 and complete
  echo "pm_buffer_deg = $&pm_buffer"
  echo "pm_tia_deg = $&pm_tia"
else
  echo "operating point off or a figure missing at one code, no figure printed"
end
.endc
.end
