* supply, reference and input common mode for ac and noise runs
* These are plain dc sources, because the benches find their operating point with ngspice's
* transient method (optran 0 0 0 2u 3m 1m: a 1 ms ramp of every source, 3 ms in all, steps of
* at most 2 us). Source stepping could end on the branch where the kit's res_xhigh_po body
* turns negative (hundreds of volts across a unit) with X and OUT in range and the buffers
* dead, and a ramp in time reaches the state that the circuit reaches at power-up.
vdd vdd 0 {vdd}
vrefsrc vrefs 0 {vdd/2}
vcm cm 0 {vcm}
