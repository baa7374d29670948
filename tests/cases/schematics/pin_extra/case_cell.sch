v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {case_cell: the cell that every schematic case breaks in one way} 0 -500 0 0 0.5 0.5 {}
T {keeps a on b, its reason beside it} 40 50 0 0 0.3 0.3 {layer=8}
T {ties a to b, its reason beside it} 1040 50 0 0 0.3 0.3 {layer=8}
C {devices/iopin.sym} -200 -100 0 1 {name=p1 lab=A}
C {devices/iopin.sym} -200 -60 0 1 {name=p2 lab=B}
C {devices/iopin.sym} -200 -20 0 1 {name=p3 lab=VSS}
C {devices/iopin.sym} -200 20 0 1 {name=p4 lab=C}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1000 0 0 0 {name=R1
L=6.9
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l6 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 980 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
