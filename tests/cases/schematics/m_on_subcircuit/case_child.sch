v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ties a to b} 40 50 0 0 0.3 0.3 {layer=8}
C {devices/iopin.sym} -200 -100 0 1 {name=p1 lab=A}
C {devices/iopin.sym} -200 -60 0 1 {name=p2 lab=B}
C {devices/iopin.sym} -200 -20 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 0 0 0 {name=R1
L=6.9
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
