* ingmir supply rejection at 50 Hz, code 10, referred to the input
.include ../spice/ingmir.spice
.include rig.sp
.include steady.sp
.include opguard.sp
.include electrodes.sp

vdp ep cm dc 0 ac 0.5
vdn en cm dc 0 ac -0.5
vg0 g0s 0 0
vg1 g1s 0 {vdd}
xdut vdd 0 inp inn vref ibias g0 g1 out ingmir

.control
* the figures are printed only when the operating point passes the guard (opguard.sp)
* the operating point comes from source stepping (steady.sp). One that ends off the guard is sought
* again by a ramp in time, then both ways with steps four times shorter, and the ac analyses that
* follow repeat the method that held, each from a reset circuit
set settled = 0
foreach step 2u 0.5u
  foreach sourcestep 1 0
    if $settled eq 0
      reset
      optran 0 0 $sourcestep $step 3m 1m
      op
      let ok = op_ok(v(xdut.x), v(vref), v(vdd), v(out)) and op_live(-i(vdd)) and op_follow(v(xdut.out1), v(inp), v(xdut.out2), v(inn))
      set settled = "$&ok"
      set held_source = $sourcestep
      set held_step = $step
    end
  end
end

* differential gain, output read about VREF
reset
optran 0 0 $held_source $held_step 3m 1m
ac lin 3 49 51
let outgain = mag(v(out) - v(vref))
meas ac ad find outgain at=50
set differential = "$&ad"

* ripple on VDD, with VREF from a divider of the same supply
* psrr_db assumes the integrator's case, VREF moving by half the ripple, and reads OUT about VREF
* as the load and the next stage do. psrr_vref_held_db holds VREF still, as a buffered reference
* would. IBIAS and the gain pins keep their quiet sources in both.
reset
optran 0 0 $held_source $held_step 3m 1m
alter @vdp[acmag]=0
alter @vdn[acmag]=0
alter @vdd[acmag]=1
alter @vrefsrc[acmag]=0.5
ac lin 3 49 51
let outgain = mag(v(out) - v(vref))
meas ac asupply find outgain at=50
set divided = "$&asupply"

* ripple on VDD alone
reset
optran 0 0 $held_source $held_step 3m 1m
alter @vdp[acmag]=0
alter @vdn[acmag]=0
alter @vdd[acmag]=1
alter @vrefsrc[acmag]=0
ac lin 3 49 51
let outgain = mag(v(out) - v(vref))
meas ac aheld find outgain at=50

let psrr = 20*log10($differential/$divided)
let psrr_held = 20*log10($differential/aheld)
if $settled
  echo "psrr_db = $&psrr"
  echo "psrr_vref_held_db = $&psrr_held"
end
.endc
.end
