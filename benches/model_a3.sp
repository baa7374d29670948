* ingmir model parameters, A3: turn-round ratio, loop gain and transimpedance, and the whole
* amplifier's gain at 50 Hz
* The model's command (model/bench.py) includes this body after the corner's header, the cells,
* spice/ingmir.spice, the R2 segment and gate leaves, rig.sp, steady.sp, opguard.sp and
* electrodes.sp, with a loop probe at XG and current injections at X and at the turn-round mirror
* input.

vcmac cmx cm dc 0 ac 0
vdp ep cmx dc 0 ac 0
vdn en cmx dc 0 ac 0
.param code1=0
vg0 g0s 0 0
vg1 g1s 0 {code1*vdd}

* amplifier with its loops closed, A3's gate apart from X and the mirror input brought out
xdut vdd 0 inp inn vref ibias g0 g1 out out1 out1 out2 out2 x xg copy1 copy1 x ingmir_open

* probe and injections
vprobe3 xg x dc 0 ac 0
iinjx 0 x dc 0 ac 0
iinjm 0 copy1 dc 0 ac 0

* kit copy of the 40 dB feedback path at VREF
vr2sense r2top vrefs dc 0 ac 0
xr2copy1 r2top r2a 0 ingmir_r2_segment
xr2copy2 r2a r2b 0 ingmir_r2_segment
xr2copy3 r2b r2c 0 ingmir_r2_segment
xr2copy4 r2c r2d 0 ingmir_r2_segment
xswcopy r2d vrefs vdd 0 vdd 0 ingmir_tgate

.control
* the turn-round ratio is read at code 00, where 0.5 uA of copy imbalance moves OUT by only
* 0.27 V, so a ratio slip still leaves a working loop to measure it in
* the operating point comes from source stepping (steady.sp); where that ends off the guard, a
* ramp in time, which the R2 copy makes slow, takes steps ten times the other benches' 2 us
* first, and a state still off the guard is sought again with their steps. Every analysis
* repeats the method that held, from a reset circuit.
set settled = 0
foreach step 20u 2u 0.5u
  foreach sourcestep 1 0
    if $settled eq 0
      reset
      optran 0 0 $sourcestep $step 3m 1m
      op
      let ok = op_ok(v(x), v(vref), v(vdd), v(out)) and op_live(-i(vdd)) and op_follow(v(out1), v(inp), v(out2), v(inn))
      set settled = "$&ok"
      set held_source = $sourcestep
      set held_step = $step
    end
  end
end
echo "settled_code00 = $settled"
reset
optran 0 0 $held_source $held_step 3m 1m
alter @iinjx[acmag]=1
ac lin 1 50 50
let code00_out_per_x = v(out)
print code00_out_per_x
reset
optran 0 0 $held_source $held_step 3m 1m
alter @iinjm[acmag]=1
ac lin 1 50 50
let code00_out_per_mirror = v(out)
print code00_out_per_mirror

alterparam code1=1
set settled = 0
foreach step 20u 2u 0.5u
  foreach sourcestep 1 0
    if $settled eq 0
      reset
      optran 0 0 $sourcestep $step 3m 1m
      op
      let ok = op_ok(v(x), v(vref), v(vdd), v(out)) and op_live(-i(vdd)) and op_follow(v(out1), v(inp), v(out2), v(inn))
      set settled = "$&ok"
      set held_source = $sourcestep
      set held_step = $step
    end
  end
end
echo "settled_code10 = $settled"

* a3 loop and transimpedance at 40 dB
reset
optran 0 0 $held_source $held_step 3m 1m
alter @vprobe3[acmag]=1
ac lin 3 0.1 1k
let a3_loop_low = (-v(x)/v(xg))[0]
print a3_loop_low
let a3_loop_mid = (-v(x)/v(xg))[2]
print a3_loop_mid
let a3_frequency_low = frequency[0]
print a3_frequency_low
let a3_frequency_mid = frequency[2]
print a3_frequency_mid
reset
optran 0 0 $held_source $held_step 3m 1m
alter @iinjx[acmag]=1
ac lin 1 50 50
let code10_out_per_x = v(out)
print code10_out_per_x

* whole amplifier at 50 Hz, differential and common-mode input
reset
optran 0 0 $held_source $held_step 3m 1m
alter @vdp[acmag]=0.5
alter @vdn[acmag]=0.5
alter @vdn[acphase]=180
ac lin 1 50 50
let amplifier_out = v(out)
print amplifier_out
let amplifier_source = v(ep) - v(en)
print amplifier_source
reset
optran 0 0 $held_source $held_step 3m 1m
alter @vdp[acmag]=0
alter @vdn[acmag]=0
alter @vcmac[acmag]=1
ac lin 1 50 50
let amplifier_common_out = v(out)
print amplifier_common_out

* resistor copy
reset
optran 0 0 $held_source $held_step 3m 1m
alter @vdp[acmag]=0
alter @vdn[acmag]=0
alter @vr2sense[acmag]=1
ac lin 1 50 50
let resistor_r2_40db = -1/i(vr2sense)
print resistor_r2_40db
.endc
