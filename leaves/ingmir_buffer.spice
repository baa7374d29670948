.subckt ingmir_buffer VDD VSS INP FB OUT COPY VBN VCASP VCASN
* input pair, self-cascoded, in a deep n-well with its p-well on the tail
XMN5A s1 INP tail tail sky130_fd_pr__nfet_01v8 W=20 L=20 nf=2 ; half of 800 um2, whose flicker noise leads the input noise at ss_hot, body on the tail so gm/I does not move with the common mode
XMN5B s1 INP tail tail sky130_fd_pr__nfet_01v8 W=20 L=20 nf=2 ; other half, common-centroid with XMN6A and XMN6B
XMN6A s2 FB tail tail sky130_fd_pr__nfet_01v8 W=20 L=20 nf=2 ; matches XMN5A
XMN6B s2 FB tail tail sky130_fd_pr__nfet_01v8 W=20 L=20 nf=2 ; matches XMN5B
XMN1A n1 INP s1 tail sky130_fd_pr__nfet_01v8 W=50 L=4 nf=2 ; wide upper device acts as a cascode, first-stage gain for the loop into R1; 200 um2, because its mismatch led the worst CMRR sample of the extracted core at W=25
XMN1B n1 INP s1 tail sky130_fd_pr__nfet_01v8 W=50 L=4 nf=2 ; other half above XMN5B
XMN2A n2 FB s2 tail sky130_fd_pr__nfet_01v8 W=50 L=4 nf=2 ; matches XMN1A
XMN2B n2 FB s2 tail sky130_fd_pr__nfet_01v8 W=50 L=4 nf=2 ; matches XMN1B
* mirror load, self-cascoded, the lower device of each side a stack of two
XMP7A q1 n2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1 ; stack of two 8/20 halves the load's share of the offset against one, which leads it, because L=20 is the longest the lvt model bins take
XMP7B p1 n2 q1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1 ; lower half of the stack
XMP1A n1 n2 p1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ; wide upper device costs little headroom, split into two fingers for the common-centroid row
XMP1B n1 n2 p1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ; other finger
XMP8A q2 n2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1 ; matches XMP7A
XMP8B p2 n2 q2 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=20 nf=1 ; matches XMP7B
XMP2A n2 n2 p2 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ; matches XMP1A
XMP2B n2 n2 p2 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ; matches XMP1B
* tail
XMN3A tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4.75 L=20 nf=1 ; half of the tail, 0.26 uA at tt from the 100 nA unit (0.25 uA set by simulation at 1.9/8, because narrow devices do not scale, kept in W/L), 95 um2 because its mismatch led the worst CMRR sample at 1.9/8, halves interleaved with the other buffer's
XMN3B tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4.75 L=20 nf=1 ; other half
* miller compensation, bottom plates on the nulling node
XR1 n1 nz VSS sky130_fd_pr__res_xhigh_po_0p69 L=92 ; about 290 kohm in one piece, well above 1/gm of the driver so the left-half-plane zero leads the common-mode loop against the stacked load's mirror pole, the bottom plates and the wiring on OUT
XC1A OUT nz sky130_fd_pr__cap_mim_m3_1 W=28.6 L=28.6 ; one of twelve units, 19.6 pF, sized with the nulling resistor for 65 degrees and 10 dB in the common-mode loop against the stacked load's mirror pole and the wide upper pair's gate on FB
XC1B OUT nz sky130_fd_pr__cap_mim_m3_1 W=28.6 L=28.6 ; unit
XC1C OUT nz sky130_fd_pr__cap_mim_m3_1 W=28.6 L=28.6 ; unit
XC1D OUT nz sky130_fd_pr__cap_mim_m3_1 W=28.6 L=28.6 ; unit
XC1E OUT nz sky130_fd_pr__cap_mim_m3_1 W=28.6 L=28.6 ; unit
XC1F OUT nz sky130_fd_pr__cap_mim_m3_1 W=28.6 L=28.6 ; unit
XC1G OUT nz sky130_fd_pr__cap_mim_m3_1 W=28.6 L=28.6 ; unit
XC1H OUT nz sky130_fd_pr__cap_mim_m3_1 W=28.6 L=28.6 ; unit
XC1I OUT nz sky130_fd_pr__cap_mim_m3_1 W=28.6 L=28.6 ; unit
XC1J OUT nz sky130_fd_pr__cap_mim_m3_1 W=28.6 L=28.6 ; unit
XC1K OUT nz sky130_fd_pr__cap_mim_m3_1 W=28.6 L=28.6 ; unit
XC1L OUT nz sky130_fd_pr__cap_mim_m3_1 W=28.6 L=28.6 ; unit
* class-a output
XMP3A dd n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=12 nf=1 ; half of the driver for Iq plus signal current, 2.25 times the area of 4/8 because its mismatch with the copy reaches OUT as (G/2)·Iq·R1·Δ
XMP3B dd n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=12 nf=1 ; other half
XMP6A OUT VCASP dd VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ; cascode gives the driver the copy's drain voltage
XMP6B OUT VCASP dd VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ; other half
XMN4A sk VCASN sm VSS sky130_fd_pr__nfet_01v8 W=2.5 L=20 nf=1 ; sink of Iq = 0.5 uA in two halves interleaved with the other buffer's: the two 2.5/40 stacks are five times the 0.5/20 VCASN unit at 100 nA, strong inversion keeps their gm and noise low
XMN4B sk VCASN sm VSS sky130_fd_pr__nfet_01v8 W=2.5 L=20 nf=1 ; other half
XMN8A sm VCASN VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=20 nf=1 ; lower device of the XMN4A stack, 200 um2 per sink
XMN8B sm VCASN VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=20 nf=1 ; lower device of the XMN4B stack
XMN7A OUT VCASN sk VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ; lvt cascode leaves 0.35 V across the sink, holds Iq against the common mode at OUT
XMN7B OUT VCASN sk VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ; other half, above XMN4B
* supply-current copy
XMP4A cd n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=12 nf=1 ; equal to the driver half so k = 1
XMP4B cd n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=12 nf=1 ; other half
XMP5A COPY VCASP cd VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ; cascode, keeps the copy's drain voltage equal to the driver's
XMP5B COPY VCASP cd VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ; other half
.ends
