v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 2 5 -40 -400 1320 -400 1320 380 -40 380 -40 -400 {}
T {ingmir_bias} 40 260 0 0 0.6 0.6 {}
T {bias lines from the 100 nA reference: VCASP for the copies' cascodes,
VCASN for the sinks and the lvt cascodes} 40 320 0 0 0.3 0.3 {}
T {bias unit at 100 nA,
its gate is the nmos
bias line} 120 40 0 0 0.25 0.25 {}
T {one unit into the
pmos diode} 500 40 0 0 0.25 0.25 {}
T {weak diode sets the
copies' drain about
0.3 V below VDD} 320 -200 0 0 0.25 0.25 {}
T {mirrors MP1
at 100 nA} 840 -340 0 0 0.25 0.25 {}
T {strong-inversion unit
for the sinks and the
lvt cascode gates} 840 40 0 0 0.25 0.25 {}
N 40 -360 300 -360 {lab=VDD}
N 300 -360 480 -360 {lab=VDD}
N 480 -360 820 -360 {lab=VDD}
N 820 -360 1000 -360 {lab=VDD}
N 300 -240 480 -240 {lab=VDD}
N 300 -360 300 -240 {lab=VDD}
N 480 -360 480 -270 {lab=VDD}
N 820 -360 820 -270 {lab=VDD}
N 820 -240 1000 -240 {lab=VDD}
N 1000 -360 1000 -240 {lab=VDD}
N 40 200 100 200 {lab=VSS}
N 100 200 280 200 {lab=VSS}
N 280 200 480 200 {lab=VSS}
N 480 200 660 200 {lab=VSS}
N 660 200 820 200 {lab=VSS}
N 820 200 1000 200 {lab=VSS}
N 100 0 280 0 {lab=VSS}
N 100 0 100 200 {lab=VSS}
N 280 30 280 200 {lab=VSS}
N 480 30 480 200 {lab=VSS}
N 480 0 660 0 {lab=VSS}
N 660 0 660 200 {lab=VSS}
N 820 30 820 200 {lab=VSS}
N 820 0 1000 0 {lab=VSS}
N 1000 0 1000 200 {lab=VSS}
N 40 -80 280 -80 {lab=IBIAS}
N 280 -80 380 -80 {lab=IBIAS}
N 280 -80 280 -30 {lab=IBIAS}
N 380 -80 380 0 {lab=IBIAS}
N 320 0 380 0 {lab=IBIAS}
N 380 0 440 0 {lab=IBIAS}
N 480 -210 480 -160 {lab=VCASP}
N 480 -160 480 -30 {lab=VCASP}
N 480 -160 600 -160 {lab=VCASP}
N 600 -240 600 -160 {lab=VCASP}
N 520 -240 600 -240 {lab=VCASP}
N 600 -240 780 -240 {lab=VCASP}
N 600 -160 1180 -160 {lab=VCASP}
N 820 -210 820 -100 {lab=VCASN}
N 820 -100 820 -30 {lab=VCASN}
N 760 -100 820 -100 {lab=VCASN}
N 760 -100 760 0 {lab=VCASN}
N 760 0 780 0 {lab=VCASN}
N 820 -100 1180 -100 {lab=VCASN}
C {devices/iopin.sym} 40 -360 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 200 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -80 0 1 {name=p3 lab=IBIAS}
C {devices/iopin.sym} 1180 -160 0 0 {name=p4 lab=VCASP}
C {devices/iopin.sym} 1180 -100 0 0 {name=p5 lab=VCASN}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 1 {name=MN1
W=1
L=8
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MN2
W=1
L=8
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -240 0 1 {name=MP1
W=0.5
L=20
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -240 0 0 {name=MP2
W=0.5
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN3
W=0.5
L=20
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
model=nfet_01v8
spiceprefix=X}
