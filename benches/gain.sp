* ingmir gain at 50 Hz, code 10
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
* the figure is printed only when the operating point passes the guard (opguard.sp)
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
reset
optran 0 0 $held_source $held_step 3m 1m
ac lin 3 49 51
meas ac gain find vdb(out) at=50
if $settled
  echo "gain_db = $&gain"
end
.endc
.end
