v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 2 5 -40 -300 760 -300 760 440 -40 440 -40 -300 {}
T {ingmir_tgate} 60 320 0 0 0.6 0.6 {}
T {transmission gate between a tap of the R2 string and X} 60 380 0 0 0.3 0.3 {}
T {shortest lvt pmos
in the models} 440 -220 0 0 0.25 0.25 {}
T {lvt for drive at VREF,
under 5 kohm with the pmos} 440 160 0 0 0.25 0.25 {}
N 60 -260 300 -260 {lab=VDD}
N 300 -260 300 -140 {lab=VDD}
N 60 260 300 260 {lab=VSS}
N 300 140 300 260 {lab=VSS}
N 60 0 200 0 {lab=A}
N 200 -140 270 -140 {lab=A}
N 200 -140 200 0 {lab=A}
N 200 0 200 140 {lab=A}
N 200 140 270 140 {lab=A}
N 330 -140 400 -140 {lab=B}
N 400 -140 400 0 {lab=B}
N 400 0 400 140 {lab=B}
N 330 140 400 140 {lab=B}
N 400 0 540 0 {lab=B}
N 60 -60 300 -60 {lab=ENB}
N 300 -100 300 -60 {lab=ENB}
N 60 60 300 60 {lab=EN}
N 300 60 300 100 {lab=EN}
C {devices/iopin.sym} 60 0 0 1 {name=p1 lab=A}
C {devices/iopin.sym} 540 0 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 60 60 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} 60 -60 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} 60 -260 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} 60 260 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 120 3 1 {name=MN1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -120 1 1 {name=MP1
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
