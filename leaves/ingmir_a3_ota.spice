.subckt ingmir_a3_ota VDD VSS VREF XG OUT X MIRIN VBN VCASN
* degenerated input pair
XMN1 n1 VREF s1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ; lvt keeps the tail in saturation at VREF = 0.81 V
XMN2 n2 XG s2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ; matches XMN1
XR1 s1 tail VSS sky130_fd_pr__res_xhigh_po_1p41 L=717.2 ; 1 Mohm cuts the pair to about 0.7 uS
XR2 s2 tail VSS sky130_fd_pr__res_xhigh_po_1p41 L=717.2 ; matches XR1
* mirror load
XMP1 n1 n2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=10 nf=1 ; long for first-stage gain
XMP2 n2 n2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=10 nf=1 ; matches XMP1
* tail
XMN3 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.7 L=8 nf=1 ; 0.2 uA from the 100 nA unit
* miller compensation
XR3 n1 nz VSS sky130_fd_pr__res_xhigh_po_1p41 L=28.7 ; about 1/gm of the driver
XC1A OUT nz sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3 ; one of nine units, 10 pF for a crossover near 10 kHz, split because the kit's MIM generator stops at 30 um a side
XC1B OUT nz sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3 ; unit
XC1C OUT nz sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3 ; unit
XC1D OUT nz sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3 ; unit
XC1E OUT nz sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3 ; unit
XC1F OUT nz sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3 ; unit
XC1G OUT nz sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3 ; unit
XC1H OUT nz sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3 ; unit
XC1I OUT nz sky130_fd_pr__cap_mim_m3_1 W=23.3 L=23.3 ; unit
* class-a output
XMP3 OUT n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=2 ; weak inversion so OUT reaches 1.31 V at 1.62 V
XMN4 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=9.6 L=8 nf=1 ; 1.4 uA for 1 Mohm and the R2 string at full swing
* turn-round mirror for the A1 copy
XMN5 m1 MIRIN q1 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ; nfet_01v8 in strong inversion, low gm and flicker noise
XMN9 q1 MIRIN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ; lower half of the XMN5 stack
XMN6 MIRIN VCASN m1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 ; lvt cascode leaves 0.35 V across the mirror
XMN7 m2 MIRIN q2 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ; matches XMN5
XMN10 q2 MIRIN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ; matches XMN9
XMN8 X VCASN m2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 ; matches XMN6, sinks the copy from X
.ends
