* ingmir model parameters on one mismatch sample: copy and turn-round ratios, buffer loops loaded
* and unloaded, each buffer's own rejection, and the whole amplifier's differential and
* common-mode gain at 50 Hz, all on the same instances at code 10
* The model's command (model/bench.py) includes this body after the corner's header, the cells,
* spice/ingmir.spice, rig.sp, steady.sp, opguard.sp and electrodes.sp.

vcmac cmx cm dc 0 ac 0
vdp ep cmx dc 0 ac 0
vdn en cmx dc 0 ac 0
vg0 g0s 0 0
vg1 g1s 0 {vdd}

* amplifier with its loops closed through probes, the copy lines through ammeters
xdut vdd 0 inpin innpin vref ibias g0 g1 out out1 fb1 out2 fb2 x x copy1 mirin copy2 ingmir_open

* ammeters, probes and the mirror injection
vzinp inp inpin 0
vzinn inn innpin 0
vcopy1 copy1 mirin 0
vcopy2 copy2 x 0
vprobe1 fb1 out1 dc 0 ac 0
vprobe2 fb2 out2 dc 0 ac 0
iinjm 0 mirin dc 0 ac 0

* kit copy of R1 at the input common mode, apart from the amplifier, so it is read in any run
vr1sense r1top cm dc 0 ac 0
xr1copy r1top cm 0 sky130_fd_pr__res_xhigh_po_1p41 l=28.6

.control
* the operating point comes from source stepping (steady.sp); where that ends off the guard, a
* ramp in time takes steps ten times the other benches' 2 us first, and a state still off the
* guard is sought again with their steps. Every analysis below repeats the method that held,
* from a reset circuit.
set settled = 0
foreach step 20u 2u 0.5u
  foreach sourcestep 1 0
    if $settled eq 0
      reset
      optran 0 0 $sourcestep $step 3m 1m
      op
      let ok = op_ok(v(x), v(vref), v(vdd), v(out)) and op_live(-i(vdd)) and op_follow(v(out1), v(inpin), v(out2), v(innpin))
      set settled = "$&ok"
      set held_source = $sourcestep
      set held_step = $step
    end
  end
end
echo "settled = $settled"

* differential input, with the resistor copy
reset
optran 0 0 $held_source $held_step 3m 1m
alter @vdp[acmag]=0.5
alter @vdn[acmag]=0.5
alter @vdn[acphase]=180
alter @vr1sense[acmag]=1
ac lin 1 50 50
let amplifier_out = v(out)
print amplifier_out
let amplifier_source = v(ep) - v(en)
print amplifier_source
let differential_out1 = v(out1)
print differential_out1
let differential_out2 = v(out2)
print differential_out2
let differential_copy1 = i(vcopy1)
print differential_copy1
let differential_copy2 = i(vcopy2)
print differential_copy2
let resistor_r1 = -1/i(vr1sense)
print resistor_r1

* common-mode input
reset
optran 0 0 $held_source $held_step 3m 1m
alter @vdp[acmag]=0
alter @vdn[acmag]=0
alter @vcmac[acmag]=1
ac lin 1 50 50
let amplifier_common_out = v(out)
print amplifier_common_out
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
ac lin 3 0.1 99.9
let loop_a1_low = (-v(out1)/v(fb1))[0]
print loop_a1_low
let loop_a1_mid = (-v(out1)/v(fb1))[1]
print loop_a1_mid
let loop_a2_low = (-v(out2)/v(fb2))[0]
print loop_a2_low
let loop_a2_mid = (-v(out2)/v(fb2))[1]
print loop_a2_mid
let loop_frequency_mid = frequency[1]
print loop_frequency_mid

* buffer loops opened in phase, R1 unloaded, with a current into the mirror input
* The copies carry almost no current here, so OUT answers the injection, and with the
* differential run it gives both of A3's transimpedances: from X and from the mirror input.
set injection = 1e-6
reset
optran 0 0 $held_source $held_step 3m 1m
alter @vdp[acmag]=0
alter @vdn[acmag]=0
alter @vprobe1[acmag]=1
alter @vprobe2[acmag]=1
alter @vprobe2[acphase]=0
alter @iinjm[acmag]=$injection
ac lin 3 0.1 99.9
let common_a1_low = (-v(out1)/v(fb1))[0]
print common_a1_low
let common_a1_mid = (-v(out1)/v(fb1))[1]
print common_a1_mid
let common_a2_low = (-v(out2)/v(fb2))[0]
print common_a2_low
let common_a2_mid = (-v(out2)/v(fb2))[1]
print common_a2_mid
let injection_out = v(out)[1]
print injection_out
let injection_copy1 = i(vcopy1)[1]
print injection_copy1
let injection_copy2 = i(vcopy2)[1]
print injection_copy2
echo "injection_current = $injection"

* noise of this sample, each device's contribution written for the model's blocks
reset
optran 0 0 $held_source $held_step 3m 1m
alter @vdp[acmag]=1
alter @vdn[acmag]=0
noise v(out,vref) vdp dec 10 0.5 150 1
* the spectra lie in the plot before the integrated noise
setplot previous
set filetype=ascii
write model_sample_noise.raw
.endc
