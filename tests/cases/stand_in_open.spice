* Stand-in for ingmir_open in the tests of the stability bench's own measurement. It is not the
* circuit: ideal sources give each loop a0 / ((1 + s/(2 pi f1)) (1 + s/(2 pi f2))), driven through
* a resistor zout into a gate capacitance cgate, so the true loop gain carries a third pole at
* 1/(2 pi zout cgate) that a voltage probe alone misreads. The bench's margins, its worst picks
* and its operating-point guard meet known answers.
* The buffers' error is split into a common-mode and a differential part with loops of their own.
* Parameters set by the test deck:
*   a0, f1                 dc gain and first pole of every loop (Hz)
*   fcm2, fdm2             second pole of the buffers' common-mode and differential loops (Hz)
*   f28, f34, f40, f11     second pole of the A3 loop at codes 00, 01, 10 and 11 (Hz)
*   g28, g34, g40, g11     extra gain of the A3 loop at each code (1 leaves a0 alone)
*   zout, cgate            source resistance of each driving node (ohm) and capacitance of each gate (F)
*   outoff                 OUT - VREF at the operating point (V); off the rails the guard must refuse
*   bufoff                 input offset of each buffer, so OUT1 - INP and OUT2 - INN at the operating point (V)
.include stand_in_taps.spice

.subckt ingmir_open VDD VSS INP INN VREF IBIAS G0 G1 OUT OUT1 FB1 OUT2 FB2 X XG COPY1 MIRIN COPY2
rcopy1 COPY1 VSS 1Meg
rmirin MIRIN VSS 1Meg
rcopy2 COPY2 VSS 1Meg
rbias IBIAS VSS 1Meg
xa3 VREF stand_in_taps
rpd0 G0 VSS 1Meg
rpd1 G1 VSS 1Meg

* buffer errors
becm ecm VSS v = (v(INP) + {bufoff} - v(FB1) + v(INN) + {bufoff} - v(FB2))/2
bedm edm VSS v = (v(INP) - v(FB1) - v(INN) + v(FB2))/2
* common-mode loop
gcm1 VSS cm1 ecm VSS 1m
rcm1 cm1 VSS {a0*1k}
ccm1 cm1 VSS {1/(6.283185307*f1*a0*1k)}
gcm2 VSS cm2 cm1 VSS 1m
rcm2 cm2 VSS 1k
ccm2 cm2 VSS {1/(6.283185307*fcm2*1k)}
* differential loop
gdm1 VSS dm1 edm VSS 1m
rdm1 dm1 VSS {a0*1k}
cdm1 dm1 VSS {1/(6.283185307*f1*a0*1k)}
gdm2 VSS dm2 dm1 VSS 1m
rdm2 dm2 VSS 1k
cdm2 dm2 VSS {1/(6.283185307*fdm2*1k)}
bout1 drive1 VSS v = v(INP) + v(cm2) + v(dm2)
bout2 drive2 VSS v = v(INN) + v(cm2) - v(dm2)
rout1 drive1 OUT1 {zout}
rout2 drive2 OUT2 {zout}
cfb1 FB1 VSS {cgate}
cfb2 FB2 VSS {cgate}

* A3 loop, its second pole and extra gain chosen by the code
ea3 e3 VSS VREF XG 1
ga31 VSS a31 e3 VSS 1m
ra31 a31 VSS {a0*1k}
ca31 a31 VSS {1/(6.283185307*f1*a0*1k)}
* a conductance of 2 pi f C into C puts the pole at f
ba32 VSS a32 i = (v(a31) * (v(G1) > {vdd/2} ? (v(G0) > {vdd/2} ? {g11} : {g40}) : (v(G0) > {vdd/2} ? {g34} : {g28})) - v(a32))
+ * 6.283185307 * 1n * (v(G1) > {vdd/2} ? (v(G0) > {vdd/2} ? {f11} : {f40}) : (v(G0) > {vdd/2} ? {f34} : {f28}))
ca32 a32 VSS 1n
bx drivex VSS v = v(VREF) + v(a32)
routx drivex X {zout}
cxg XG VSS {cgate}
bout OUT VSS v = v(VREF) + {outoff}
.ends
