* ingmir loop gains by double injection: buffers in common mode and in antiphase, A3 at codes 00, 01, 10 and 11
.include ../spice/ingmir.spice
* the blocks that stay schematic, for the drawn A3's own configuration (signoff drops a listed cell's copy)
.include ../build/spice/ingmir_core.spice
.include ../build/spice/ingmir_bias.spice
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

* loop breaks
* Each loop is broken at one point, between the node that drives it and the gate that it feeds,
* once by a series voltage for the voltage return ratio Tv and once by a current into the joint
* for the current return ratio Ti, read through vmeter and vinject. benches/post/loop.py combines
* the two, because in the common-mode loop the gates load a high-impedance node and a voltage
* probe alone misreads the loop.
vmeter1 out1 j1 0
vinject1 fb1 j1 dc 0 ac 0
iinject1 0 j1 dc 0 ac 0
vmeter2 out2 j2 0
vinject2 fb2 j2 dc 0 ac 0
iinject2 0 j2 dc 0 ac 0
vmeter3 x j3 0
vinject3 xg j3 dc 0 ac 0
iinject3 0 j3 dc 0 ac 0

.control
* Each code's operating point comes from source stepping (steady.sp) and must pass the guard
* (opguard.sp), or its loops write no data file and the post script fails. One that ends off
* the guard is sought again by a ramp in time, then both ways with steps four times shorter,
* and the ac analyses that follow repeat the method that held, each from a reset circuit.
foreach code 00 01 10 11
  let bit1 = floor($code/10)
  let bit0 = $code - 10*bit1
  alterparam code0=$&bit0
  alterparam code1=$&bit1
  set settled = 0
  foreach step 2u 0.5u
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
  if $settled eq 0
    echo "code $code: operating point off the guard, no loop data written"
  end

  * buffers together, then in antiphase
  if $settled and $code eq 0
    foreach phase 0 180
      set mode = cm
      set sign = 1
      if $phase eq 180
        set mode = dm
        set sign = -1
      end
      reset
      optran 0 0 $held_source $held_step 3m 1m
      alter @iinject1[acmag]=0
      alter @iinject2[acmag]=0
      alter @vinject3[acmag]=0
      alter @iinject3[acmag]=0
      alter @vinject1[acmag]=1
      alter @vinject2[acmag]=1
      alter @vinject2[acphase]=$phase
      ac dec 50 10 100meg
      let tv = -(v(out1) + $sign*v(out2))/(v(fb1) + $sign*v(fb2))
      set voltage_run = $curplot

      reset
      optran 0 0 $held_source $held_step 3m 1m
      alter @vinject1[acmag]=0
      alter @vinject2[acmag]=0
      alter @iinject1[acmag]=1
      alter @iinject2[acmag]=1
      alter @iinject2[acphase]=$phase
      ac dec 50 10 100meg
      let ti = (i(vmeter1) + $sign*i(vmeter2))/(i(vinject1) + $sign*i(vinject2))
      let tv = {$voltage_run}.tv
      let tv_re = real(tv)
      let tv_im = imag(tv)
      let ti_re = real(ti)
      let ti_im = imag(ti)
      wrdata loop_buffer_{$mode}.dat tv_re tv_im ti_re ti_im
    end
  end

  * a3
  if $settled
    reset
    optran 0 0 $held_source $held_step 3m 1m
    alter @vinject1[acmag]=0
    alter @vinject2[acmag]=0
    alter @iinject1[acmag]=0
    alter @iinject2[acmag]=0
    alter @iinject3[acmag]=0
    alter @vinject3[acmag]=1
    ac dec 50 10 100meg
    let tv = -v(x)/v(xg)
    set voltage_run = $curplot

    reset
    optran 0 0 $held_source $held_step 3m 1m
    alter @vinject3[acmag]=0
    alter @iinject3[acmag]=1
    ac dec 50 10 100meg
    let ti = i(vmeter3)/i(vinject3)
    let tv = {$voltage_run}.tv
    let tv_re = real(tv)
    let tv_im = imag(tv)
    let ti_re = real(ti)
    let ti_im = imag(ti)
    wrdata loop_tia_{$code}.dat tv_re tv_im ti_re ti_im
  end
end
.endc
.end
