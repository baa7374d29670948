* ingmir input impedance of INP and INN at 50 Hz, code 10, through the electrode leads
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

* each pin's current is the current of its electrode source, as the lead is all that lies between
* the capacitance comes from the imaginary part of the admittance. The real part is left out,
* because rshunt=1e12 adds 1 pS at every node, the same order as the circuit's own.

* differential drive
reset
optran 0 0 $held_source $held_step 3m 1m
ac lin 3 49 51
let yinp = -i(vdp)/v(inp)
let yinn = -i(vdn)/v(inn)
let zinp = 1e-9/mag(yinp)
let zinn = 1e-9/mag(yinn)
let cinp = 1e15*imag(yinp)/(2*pi*frequency)
let cinn = 1e15*imag(yinn)/(2*pi*frequency)
meas ac zinp_dm find zinp at=50
meas ac zinn_dm find zinn at=50
meas ac cinp_dm find cinp at=50
meas ac cinn_dm find cinn at=50
set zinp_dm = "$&zinp_dm"
set zinn_dm = "$&zinn_dm"
set cinp_dm = "$&cinp_dm"
set cinn_dm = "$&cinn_dm"

* common-mode drive
* this is the impedance that, with unequal electrode impedances, turns mains common mode into a
* differential signal
reset
optran 0 0 $held_source $held_step 3m 1m
alter @vdn[acmag]=0.5
ac lin 3 49 51
let yinp = -i(vdp)/v(inp)
let yinn = -i(vdn)/v(inn)
let zinp = 1e-9/mag(yinp)
let zinn = 1e-9/mag(yinn)
let cinp = 1e15*imag(yinp)/(2*pi*frequency)
let cinn = 1e15*imag(yinn)/(2*pi*frequency)
meas ac zinp_cm find zinp at=50
meas ac zinn_cm find zinn at=50
meas ac cinp_cm find cinp at=50
meas ac cinn_cm find cinn at=50

if $settled
  echo "zin_inp_gohm = $zinp_dm"
  echo "zin_inn_gohm = $zinn_dm"
  echo "cin_inp_ff = $cinp_dm"
  echo "cin_inn_ff = $cinn_dm"
  echo "zin_cm_inp_gohm = $&zinp_cm"
  echo "zin_cm_inn_gohm = $&zinn_cm"
  echo "cin_cm_inp_ff = $&cinp_cm"
  echo "cin_cm_inn_ff = $&cinn_cm"
end
.endc
.end
