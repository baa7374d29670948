* ingmir model parameters, core: copy ratios, buffer gains into R1, input impedance
* The model's command (model/bench.py) includes this body after the corner's header, the cells and
* rig.sp, steady.sp, opguard.sp and electrodes.sp. The core is reached through its ports. Its copy
* lines are held at VREF through 0 V ammeters, so the ratios are read without A3, and its loops
* are opened by probes at FB1 and FB2.

vcmac cmx cm dc 0 ac 0
vdp ep cmx dc 0 ac 0.5
vdn en cmx dc 0 ac -0.5

* core and bias
xcore vdd 0 inpin innpin out1 fb1 out2 fb2 copy1 copy2 ibias vcasp vcasn ingmir_core
xbias vdd 0 ibias vcasp vcasn ingmir_bias

* wire loads of spice/ingmir.spice on the nets that this deck keeps
cwinp inpin 0 20f
cwinn innpin 0 20f
cwibias ibias 0 60f
cwvcasp vcasp 0 40f
cwvcasn vcasn 0 30f

* ammeters and probes
vzinp inp inpin 0
vzinn inn innpin 0
vcopy1 copy1 vrefs 0
vcopy2 copy2 vrefs 0
vprobe1 fb1 out1 dc 0 ac 0
vprobe2 fb2 out2 dc 0 ac 0

* kit copy of R1 at the input common mode
* R1 is written as the kit resistor it is drawn with, because the extracted core is flat
vr1sense r1top cm dc 0 ac 0
xr1copy r1top cm 0 sky130_fd_pr__res_xhigh_po_1p41 l=28.6

.control
* the buffers must follow their inputs and the core must draw a live current; the operating
* point comes from source stepping (steady.sp), and where that ends off the guard from a ramp in
* time, and every analysis repeats the method that held, from a reset circuit
set settled = 0
foreach step 2u 0.5u
  foreach sourcestep 1 0
    if $settled eq 0
      reset
      optran 0 0 $sourcestep $step 3m 1m
      op
      let ok = op_follow(v(out1), v(inpin), v(out2), v(innpin)) and op_live(-i(vdd))
      set settled = "$&ok"
      set held_source = $sourcestep
      set held_step = $step
    end
  end
end
let copy1_dc = i(vcopy1)
print copy1_dc
let copy2_dc = i(vcopy2)
print copy2_dc

reset
optran 0 0 $held_source $held_step 3m 1m
* differential input
ac lin 1 50 50
let differential_out1 = v(out1)
print differential_out1
let differential_out2 = v(out2)
print differential_out2
let differential_copy1 = i(vcopy1)
print differential_copy1
let differential_copy2 = i(vcopy2)
print differential_copy2
let differential_inp = v(inpin)
print differential_inp
let differential_inn = v(innpin)
print differential_inn

* common-mode input
reset
optran 0 0 $held_source $held_step 3m 1m
alter @vdp[acmag]=0
alter @vdn[acmag]=0
alter @vcmac[acmag]=1
ac lin 1 50 50
let common_out1 = v(out1)
print common_out1
let common_out2 = v(out2)
print common_out2
let common_inp = v(inpin)
print common_inp
let common_inn = v(innpin)
print common_inn
let common_current_inp = i(vzinp)
print common_current_inp
let common_current_inn = i(vzinn)
print common_current_inn
let common_copy1 = i(vcopy1)
print common_copy1
let common_copy2 = i(vcopy2)
print common_copy2

* buffer loops opened in antiphase, so each buffer drives R1/2
reset
optran 0 0 $held_source $held_step 3m 1m
alter @vdp[acmag]=0
alter @vdn[acmag]=0
alter @vprobe1[acmag]=1
alter @vprobe2[acmag]=1
alter @vprobe2[acphase]=180
ac lin 3 0.1 1k
let loop_a1_low = (-v(out1)/v(fb1))[0]
print loop_a1_low
let loop_a1_mid = (-v(out1)/v(fb1))[2]
print loop_a1_mid
let loop_a2_low = (-v(out2)/v(fb2))[0]
print loop_a2_low
let loop_a2_mid = (-v(out2)/v(fb2))[2]
print loop_a2_mid
let loop_frequency_low = frequency[0]
print loop_frequency_low
let loop_frequency_mid = frequency[2]
print loop_frequency_mid

* buffer loops opened in phase, R1 unloaded
reset
optran 0 0 $held_source $held_step 3m 1m
alter @vdp[acmag]=0
alter @vdn[acmag]=0
alter @vprobe1[acmag]=1
alter @vprobe2[acmag]=1
alter @vprobe2[acphase]=0
ac lin 3 0.1 1k
let common_a1_low = (-v(out1)/v(fb1))[0]
print common_a1_low
let common_a1_mid = (-v(out1)/v(fb1))[2]
print common_a1_mid
let common_a2_low = (-v(out2)/v(fb2))[0]
print common_a2_low
let common_a2_mid = (-v(out2)/v(fb2))[2]
print common_a2_mid

* resistor copy
reset
optran 0 0 $held_source $held_step 3m 1m
alter @vdp[acmag]=0
alter @vdn[acmag]=0
alter @vr1sense[acmag]=1
ac lin 1 50 50
let resistor_r1 = -1/i(vr1sense)
print resistor_r1
echo "settled = $settled"
.endc
