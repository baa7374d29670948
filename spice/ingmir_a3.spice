* ingmir_a3: transimpedance stage with the R2 string, gain switches, decoder and pin pull-downs
* XG, the inverting gate of the OTA, is a port apart from the summing node X so that the
* stability bench can open the loop at a gate

.subckt ingmir_a3 VDD VSS VREF X XG OUT MIRIN G0 G1 IBIAS VCASN
xota VDD VSS VREF XG OUT X MIRIN IBIAS VCASN ingmir_a3_ota

* r2 string from OUT, taps after 1, 2 and 4 segments
xseg1 OUT tap1 VSS ingmir_r2_segment
xseg2 tap1 tap2 VSS ingmir_r2_segment
xseg3 tap2 tap3 VSS ingmir_r2_segment
xseg4 tap3 tap4 VSS ingmir_r2_segment

* gain switches at the summing node
xsw28 tap1 X en28 en28b VDD VSS ingmir_tgate
xsw34 tap2 X en34 en34b VDD VSS ingmir_tgate
xsw40 tap4 X en40 en40b VDD VSS ingmir_tgate
xdec VDD VSS G0 G1 en28 en28b en34 en34b en40 en40b ingmir_decoder

* pin pull-downs
* a bias unit at minimum width sinks about 40 nA, so an open pin reads 0 and a driven pin barely loads its driver
xpd0 G0 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd1 G1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
