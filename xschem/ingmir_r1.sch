v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 2 140 -300 980 -300 {}
L 2 980 -300 980 220 {}
L 2 980 220 140 220 {}
L 2 140 220 140 -300 {}
T {ingmir_r1} 180 -260 0 0 0.6 0.6 {}
T {R1 of the core, between the buffer outputs OUT1 and OUT2:
one resistor of two R2 unit lengths} 180 -210 0 0 0.3 0.3 {}
T {42 kohm, the width of an r2 unit and twice its
length, drawn whole because a node between two
units falls on the res_xhigh_po trap at power-up} 500 -40 0 0 0.3 0.3 {layer=8}
N 400 -30 400 -80 {lab=B}
N 400 -80 600 -80 {lab=B}
N 400 30 400 80 {lab=A}
N 200 80 400 80 {lab=A}
N 420 0 480 0 {lab=VSS}
N 480 0 480 160 {lab=VSS}
N 200 160 480 160 {lab=VSS}
C {devices/iopin.sym} 200 80 0 1 {name=p1 lab=A}
C {devices/iopin.sym} 600 -80 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 200 160 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 0 0 1 {name=R1
L=28.6
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
