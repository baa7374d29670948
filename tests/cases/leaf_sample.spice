.subckt leaf_sample VDD VSS INP INM OUT VBN TOP BOT
* input pair
XMN1 n1 INP tail VSS sky130_fd_pr__nfet_01v8 W=20 L=10 nf=2 ; 400 um2 for offset below 0.6 mV
XMN2 n2 INM tail VSS sky130_fd_pr__nfet_01v8 W=20 L=10 nf=2 ; matches XMN1
XMN3 tail VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 ; tail source
* load
XMP1 n1 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=4 ; diode side
XMP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=4 ; matches XMP1
* output stage
XMP3 OUT n2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ; driver
XMN4 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=8 ; sink
XR1 n2 nz VSS sky130_fd_pr__res_xhigh_po W=1 L=10 ; nulling resistor
XC1 nz OUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; 2 pF Miller capacitor
* divider string
XRS1 TOP s1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; 25 units of 29 kohm
XRS2 s1 s2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS3 s2 s3 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS4 s3 s4 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS5 s4 s5 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS6 s5 s6 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS7 s6 s7 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS8 s7 s8 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS9 s8 s9 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS10 s9 s10 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS11 s10 s11 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS12 s11 s12 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS13 s12 s13 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS14 s13 s14 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS15 s14 s15 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS16 s15 s16 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS17 s16 s17 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS18 s17 s18 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS19 s18 s19 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS20 s19 s20 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS21 s20 s21 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS22 s21 s22 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS23 s22 s23 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS24 s23 s24 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
XRS25 s24 BOT VSS sky130_fd_pr__res_xhigh_po W=0.35 L=5 ; unit of the string
.ends
