.subckt ingmir_bias VDD VSS IBIAS VCASP VCASN
* reference diode
XMN1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ; bias unit at 100 nA, its gate is the nmos bias line
* pmos cascode bias
XMN2 VCASP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ; one unit into the pmos diode
XMP1 VCASP VCASP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ; weak diode sets the copies' drain about 0.3 V below VDD
* nmos cascode and sink bias
XMP2 VCASN VCASP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=20 nf=1 ; mirrors XMP1 at 100 nA
XMN3 VCASN VCASN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ; strong-inversion unit for the sinks and the lvt cascode gates
.ends
