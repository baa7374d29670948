* Stand-in for ingmir in the tests of the closed-loop benches' own measurements. It is not the
* circuit: ideal sources give a flat gain, one output pole per gain code, a set output offset, a
* set supply current and buffers that follow their inputs with a set error, so the benches' own
* measurements and their operating-point guard meet known answers.
* Parameters set by the test deck:
*   gain, cmgain   differential and common-mode gain from the inputs to OUT
*   f28, f34, f40  output pole at codes 00, 01 and 10 (Hz)
*   xoff           X - VREF at the operating point (V); above 0.1 V the guard must refuse
*   xearly         added to xoff before 100 ms only, a false state that the circuit leaves (V)
*   outoff         OUT - VREF with no input (V)
*   idd            current drawn from VDD by the stand-in (A)
*   bufoff         OUT1 - INP and OUT2 - INN (V); a dead buffer leaves its output far from its input
.include stand_in_taps.spice

.subckt ingmir VDD VSS INP INN VREF IBIAS G0 G1 OUT
rbias IBIAS VSS 1Meg
iload VDD VSS {idd}
* the real top keeps the string at xtop.xa3
xtop VREF stand_in_a3_holder
rpd0 G0 VSS 1Meg
rpd1 G1 VSS 1Meg
vx x VREF pwl(0 {xoff+xearly} 100m {xoff+xearly} 100.0001m {xoff})
vbuf1 out1 INP {bufoff}
vbuf2 out2 INN {bufoff}
* flat gain, its current returned to VSS so that VREF stays still
bgain n1 VSS v = v(VREF) + {outoff} + {gain}*(v(INP) - v(INN)) + {cmgain}*((v(INP) + v(INN))/2 - {vcm})
* a conductance of 2 pi f C into C puts the pole at f: f40 when G1 is high, f34 when G0 is high
bpole n1 OUT i = v(n1,OUT) * 6.283185307 * 10n * (v(G1) > {vdd/2} ? {f40} : (v(G0) > {vdd/2} ? {f34} : {f28}))
cpole OUT VSS 10n
.ends
