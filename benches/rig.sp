* ingmir bench rig: supply, reference, bias, input common mode, gain pins and output load
* the deck supplies the electrode sources ep and en, the pin sources g0s and g1s, and the dut
* transient runs start from a 100 us ramp of the supply, the reference and the common mode together,
* because a reference held up while VDD is still low can latch A3 into a false state in the simulator

* supply, reference and bias
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vrefsrc vrefs 0 dc {vdd/2} pwl(0 0 100u {vdd/2})
rref vrefs vref 1k
ibias vdd ibias 100n

* input common mode
vcm cm 0 dc {vcm} pwl(0 0 100u {vcm})

* gain pins through 1 kohm
rg0 g0s g0 1k
rg1 g1s g1 1k

* output load
cload out 0 10p
rload out vref 1Meg
