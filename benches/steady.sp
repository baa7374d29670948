* supply, reference and input common mode for ac and noise runs
* These are plain dc sources, because the benches find their operating point by source
* stepping (optran 0 0 1 ...) and, where that ends off the guard, by ngspice's transient method
* (optran 0 0 0 2u 3m 1m: a 1 ms ramp of every source, 3 ms in all, steps of at most 2 us).
* Source stepping can end on the branch where the kit's res_xhigh_po body turns negative
* (hundreds of volts across a unit) with X and OUT in range and the buffers dead, which the
* guard refuses; a ramp in time reaches the state that the circuit reaches at power-up.
* Source stepping goes first because ngspice's transient method has no floor on its step
* outside a tran analysis: where it fails to converge it cuts its step for ever. On ss_hot
* sample 7 of the cmrr bench (extracted core) it ran 14 minutes at 2 us steps without ending.
* Every ac or noise analysis finds its operating point again; source stepping started from the
* state that the last analysis left can end elsewhere (ss_hot sample 19 in a signoff sim run: a
* differential gain of -160 dB after a guarded point), so each bench resets the circuit and
* repeats the method that held before every analysis.
vdd vdd 0 {vdd}
vrefsrc vrefs 0 {vdd/2}
vcm cm 0 {vcm}
