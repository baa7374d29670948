.subckt ingmir_buffer VDD VSS INP FB OUT COPY VBN VCASP VCASN
* input pair, self-cascoded
XMN5 s1 INP tail VSS sky130_fd_pr__nfet_01v8 W=25 L=20 nf=5 ; 500 um2 sets gm, offset and flicker noise
XMN1 n1 INP s1 VSS sky130_fd_pr__nfet_01v8 W=50 L=4 nf=5 ; wide upper device acts as a cascode, first-stage gain for the loop into R1
XMN6 s2 FB tail VSS sky130_fd_pr__nfet_01v8 W=25 L=20 nf=5 ; matches XMN5
XMN2 n2 FB s2 VSS sky130_fd_pr__nfet_01v8 W=50 L=4 nf=5 ; matches XMN1
* mirror load, self-cascoded
XMP7 p1 n2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1 ; long so its flicker noise and gm stay low
XMP1 n1 n2 p1 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=1 ; wide upper device costs little headroom
XMP8 p2 n2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1 ; matches XMP7
XMP2 n2 n2 p2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=4 nf=1 ; matches XMP1
* tail
XMN3 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.8 L=8 nf=1 ; 0.5 uA from the 100 nA unit, width set by simulation because narrow devices do not scale
* miller compensation
XR1 n1 nz VSS sky130_fd_pr__res_xhigh_po W=1 L=100 ; about 210 kohm, above 1/gm of the driver so the zero lands in the left half plane near the second pole
XC1 nz OUT sky130_fd_pr__cap_mim_m3_1 W=70 L=70 ; 10 pF for about 100 kHz gain-bandwidth
* class-a output
XMP3 dd n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ; driver for Iq plus signal current
XMP6 OUT VCASP dd VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ; cascode gives the driver the copy's drain voltage
XMN4 sk VCASN sm VSS sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ; sink of Iq = 0.5 uA: the 5/40 stack is five times the 0.5/20 VCASN unit at 100 nA, strong inversion keeps its gm and noise low
XMN8 sm VCASN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ; lower half of the XMN4 stack, 200 um2 per sink
XMN7 OUT VCASN sk VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 ; lvt cascode leaves 0.35 V across the sink, holds Iq against the common mode at OUT
* supply-current copy
XMP4 cd n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ; equal to the driver so k = 1
XMP5 COPY VCASP cd VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ; cascode, wide so the copy keeps its drain voltage
.ends
