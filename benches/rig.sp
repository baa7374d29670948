* ingmir bench rig: reference, bias, gain pins and output load
* the deck supplies the electrode sources ep and en, the pin sources g0s and g1s and the dut, and
* includes ramp.sp (transient benches) or steady.sp (ac and noise benches) for vdd, vrefs and cm

* reference and bias
rref vrefs vref 1k
ibias vdd ibias 100n

* gain pins through 1 kohm
rg0 g0s g0 1k
rg1 g1s g1 1k

* output load
cload out 0 10p
rload out vref 1Meg
