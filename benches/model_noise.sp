* ingmir model parameters, noise: every device's output noise density at code 10
* The model's command (model/bench.py) includes this body after the corner's header, the cells and
* spice/ingmir.spice, rig.sp, steady.sp and opguard.sp, and reads the densities from the raw file.
* The leads are 1 kohm each, as in the noise bench.

vdp ep cm dc 0 ac 1
rleadp ep inp 1k
rleadn cm inn 1k
vg0 g0s 0 0
vg1 g1s 0 {vdd}
xdut vdd 0 inp inn vref ibias g0 g1 out ingmir

.control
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
echo "settled = $settled"

* the last argument asks for each device's contribution
reset
optran 0 0 $held_source $held_step 3m 1m
noise v(out,vref) vdp dec 10 0.5 150 1
* the spectra lie in the plot before the integrated noise
setplot previous
set filetype=ascii
write model_noise.raw
.endc
