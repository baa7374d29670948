* supply, reference and input common mode for transient runs: a 100 us ramp of all three
* together, so that no pin is held above the supply while it rises.
* The ramp is written as 50 segments of 2 us: every corner is a breakpoint, which keeps the time
* step short while the circuit wakes up. With one 100 us segment the steps grew long enough
* for a Newton overshoot to land on the branch where the kit's res_xhigh_po body turns
* negative (tens of volts across a unit), and a false state with OUT below ground settled.
vdd vdd 0 dc {vdd} pwl(
+ 0 0 2u {vdd*2/100} 4u {vdd*4/100} 6u {vdd*6/100} 8u {vdd*8/100} 10u {vdd*10/100} 12u {vdd*12/100} 14u {vdd*14/100} 16u {vdd*16/100} 18u {vdd*18/100}
+ 20u {vdd*20/100} 22u {vdd*22/100} 24u {vdd*24/100} 26u {vdd*26/100} 28u {vdd*28/100} 30u {vdd*30/100} 32u {vdd*32/100} 34u {vdd*34/100} 36u {vdd*36/100} 38u {vdd*38/100}
+ 40u {vdd*40/100} 42u {vdd*42/100} 44u {vdd*44/100} 46u {vdd*46/100} 48u {vdd*48/100} 50u {vdd*50/100} 52u {vdd*52/100} 54u {vdd*54/100} 56u {vdd*56/100} 58u {vdd*58/100}
+ 60u {vdd*60/100} 62u {vdd*62/100} 64u {vdd*64/100} 66u {vdd*66/100} 68u {vdd*68/100} 70u {vdd*70/100} 72u {vdd*72/100} 74u {vdd*74/100} 76u {vdd*76/100} 78u {vdd*78/100}
+ 80u {vdd*80/100} 82u {vdd*82/100} 84u {vdd*84/100} 86u {vdd*86/100} 88u {vdd*88/100} 90u {vdd*90/100} 92u {vdd*92/100} 94u {vdd*94/100} 96u {vdd*96/100} 98u {vdd*98/100}
+ 100u {vdd*100/100})
vrefsrc vrefs 0 dc {vdd/2} pwl(
+ 0 0 2u {vdd/2*2/100} 4u {vdd/2*4/100} 6u {vdd/2*6/100} 8u {vdd/2*8/100} 10u {vdd/2*10/100} 12u {vdd/2*12/100} 14u {vdd/2*14/100} 16u {vdd/2*16/100} 18u {vdd/2*18/100}
+ 20u {vdd/2*20/100} 22u {vdd/2*22/100} 24u {vdd/2*24/100} 26u {vdd/2*26/100} 28u {vdd/2*28/100} 30u {vdd/2*30/100} 32u {vdd/2*32/100} 34u {vdd/2*34/100} 36u {vdd/2*36/100} 38u {vdd/2*38/100}
+ 40u {vdd/2*40/100} 42u {vdd/2*42/100} 44u {vdd/2*44/100} 46u {vdd/2*46/100} 48u {vdd/2*48/100} 50u {vdd/2*50/100} 52u {vdd/2*52/100} 54u {vdd/2*54/100} 56u {vdd/2*56/100} 58u {vdd/2*58/100}
+ 60u {vdd/2*60/100} 62u {vdd/2*62/100} 64u {vdd/2*64/100} 66u {vdd/2*66/100} 68u {vdd/2*68/100} 70u {vdd/2*70/100} 72u {vdd/2*72/100} 74u {vdd/2*74/100} 76u {vdd/2*76/100} 78u {vdd/2*78/100}
+ 80u {vdd/2*80/100} 82u {vdd/2*82/100} 84u {vdd/2*84/100} 86u {vdd/2*86/100} 88u {vdd/2*88/100} 90u {vdd/2*90/100} 92u {vdd/2*92/100} 94u {vdd/2*94/100} 96u {vdd/2*96/100} 98u {vdd/2*98/100}
+ 100u {vdd/2*100/100})
vcm cm 0 dc {vcm} pwl(
+ 0 0 2u {vcm*2/100} 4u {vcm*4/100} 6u {vcm*6/100} 8u {vcm*8/100} 10u {vcm*10/100} 12u {vcm*12/100} 14u {vcm*14/100} 16u {vcm*16/100} 18u {vcm*18/100}
+ 20u {vcm*20/100} 22u {vcm*22/100} 24u {vcm*24/100} 26u {vcm*26/100} 28u {vcm*28/100} 30u {vcm*30/100} 32u {vcm*32/100} 34u {vcm*34/100} 36u {vcm*36/100} 38u {vcm*38/100}
+ 40u {vcm*40/100} 42u {vcm*42/100} 44u {vcm*44/100} 46u {vcm*46/100} 48u {vcm*48/100} 50u {vcm*50/100} 52u {vcm*52/100} 54u {vcm*54/100} 56u {vcm*56/100} 58u {vcm*58/100}
+ 60u {vcm*60/100} 62u {vcm*62/100} 64u {vcm*64/100} 66u {vcm*66/100} 68u {vcm*68/100} 70u {vcm*70/100} 72u {vcm*72/100} 74u {vcm*74/100} 76u {vcm*76/100} 78u {vcm*78/100}
+ 80u {vcm*80/100} 82u {vcm*82/100} 84u {vcm*84/100} 86u {vcm*86/100} 88u {vcm*88/100} 90u {vcm*90/100} 92u {vcm*92/100} 94u {vcm*94/100} 96u {vcm*96/100} 98u {vcm*98/100}
+ 100u {vcm*100/100})

