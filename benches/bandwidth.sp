* ingmir -3 dB bandwidth at codes 00, 01 and 10
.include ../spice/ingmir.spice
.include rig.sp
.include steady.sp
.include opguard.sp
.include electrodes.sp

vdp ep cm dc 0 ac 0.5
vdn en cm dc 0 ac -0.5
.param code0=0 code1=0
vg0 g0s 0 {code0*vdd}
vg1 g1s 0 {code1*vdd}
xdut vdd 0 inp inn vref ibias g0 g1 out ingmir

.control
* each code's operating point is checked with the guard (opguard.sp) before its
* figure is printed; the flags are kept as variables, because ngspice does not number the op plots
* in order.
* The operating point comes from source stepping (steady.sp). One that ends off the guard is sought
* again by a ramp in time, then both ways with steps four times shorter, and the ac analyses that
* follow repeat the method that held, each from a reset circuit.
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
set ok28 = $settled
reset
optran 0 0 $held_source $held_step 3m 1m
ac dec 20 10 1meg
meas ac flat28 find vdb(out) at=10
let edge28 = flat28 - 3
meas ac bw28 when vdb(out)=edge28 fall=1
set bw28_hz = "$&bw28"
if $ok28
  wrdata bandwidth_code00.dat vdb(out)
end

alterparam code0=1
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
set ok34 = $settled
reset
optran 0 0 $held_source $held_step 3m 1m
ac dec 20 10 1meg
meas ac flat34 find vdb(out) at=10
let edge34 = flat34 - 3
meas ac bw34 when vdb(out)=edge34 fall=1
set bw34_hz = "$&bw34"
if $ok34
  wrdata bandwidth_code01.dat vdb(out)
end

alterparam code0=0
alterparam code1=1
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
set ok40 = $settled
reset
optran 0 0 $held_source $held_step 3m 1m
ac dec 20 10 1meg
meas ac flat40 find vdb(out) at=10
let edge40 = flat40 - 3
meas ac bw40 when vdb(out)=edge40 fall=1
set bw40_hz = "$&bw40"
if $ok40
  wrdata bandwidth_code10.dat vdb(out)
end

* the ac plots are not numbered in order after an operating point found on a retry, so the
* figures are carried in variables
compose bws values $bw28_hz $bw34_hz $bw40_hz
* a measurement that failed drops out of compose, so all three codes must be there
let complete = length(bws) eq 3
let lowest = vecmin(bws)
let ratio = bws[2]/bws[0]
echo "bw_28db_hz = $bw28_hz"
echo "bw_34db_hz = $bw34_hz"
echo "bw_40db_hz = $bw40_hz"
if $ok28 and $ok34 and $ok40 and complete
  echo "bw_min_hz = $&lowest"
  echo "bw_ratio = $&ratio"
else
  echo "operating point off or a figure missing at one code, no figure printed"
end
.endc
.end
