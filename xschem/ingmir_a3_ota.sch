v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 2 5 -20 -640 3000 -640 3000 780 -20 780 -20 -640 {}
T {ingmir_a3_ota} 60 660 0 0 0.6 0.6 {}
T {turn-round mirror for the A1 copy, then the two-stage miller ota of A3 that holds X at VREF} 60 720 0 0 0.3 0.3 {}
T {turn-round mirror for the A1 copy} 60 -320 0 0 0.35 0.35 {}
T {mirror load} 1250 -520 0 0 0.35 0.35 {}
T {degenerated input pair} 1240 -200 0 0 0.35 0.35 {}
T {miller compensation} 1800 -260 0 0 0.35 0.35 {}
T {class-a output} 2560 -520 0 0 0.35 0.35 {}
T {lvt cascode leaves
0.35 V across the
mirror} 20 10 0 0 0.25 0.25 {}
T {nfet_01v8 in strong
inversion, low gm
and flicker noise} 20 190 0 0 0.25 0.25 {}
T {lower half of
the MN5 stack} 20 370 0 0 0.25 0.25 {}
T {matches MN6, sinks
the copy from X} 760 10 0 0 0.25 0.25 {}
T {matches MN5} 760 190 0 0 0.25 0.25 {}
T {matches MN9} 760 370 0 0 0.25 0.25 {}
T {matches MP1} 1010 -320 0 0 0.25 0.25 {}
T {long for
first-stage gain} 1640 -330 0 0 0.25 0.25 {}
T {matches MN1} 1020 -40 0 0 0.25 0.25 {}
T {lvt keeps the tail
in saturation at
VREF = 0.81 V} 1600 -30 0 0 0.25 0.25 {}
T {matches R1} 1020 100 0 0 0.25 0.25 {}
T {1 Mohm cuts the pair
to about 0.7 uS} 1560 100 0 0 0.25 0.25 {}
T {0.2 uA from the
100 nA unit} 1500 270 0 0 0.25 0.25 {}
T {about 1/gm of the driver} 1900 -150 0 0 0.25 0.25 {}
T {C1A to C1I: nine units, 10 pF in all for a
crossover near 10 kHz, split because the kit's
MIM generator stops at 30 um a side} 1800 350 0 0 0.25 0.25 {}
T {weak inversion so OUT
reaches 1.31 V at 1.62 V} 2680 -330 0 0 0.25 0.25 {}
T {1.4 uA for 1 Mohm and the
R2 string at full swing} 2680 350 0 0 0.25 0.25 {}
N 60 600 180 600 {lab=VSS}
N 180 600 300 600 {lab=VSS}
N 300 600 620 600 {lab=VSS}
N 620 600 740 600 {lab=VSS}
N 740 600 1360 600 {lab=VSS}
N 1360 600 1480 600 {lab=VSS}
N 1480 600 2540 600 {lab=VSS}
N 2540 600 2660 600 {lab=VSS}
N 180 0 300 0 {lab=VSS}
N 180 180 300 180 {lab=VSS}
N 180 360 300 360 {lab=VSS}
N 180 0 180 180 {lab=VSS}
N 180 180 180 360 {lab=VSS}
N 180 360 180 600 {lab=VSS}
N 300 390 300 600 {lab=VSS}
N 620 0 740 0 {lab=VSS}
N 620 180 740 180 {lab=VSS}
N 620 360 740 360 {lab=VSS}
N 740 0 740 180 {lab=VSS}
N 740 180 740 360 {lab=VSS}
N 740 360 740 600 {lab=VSS}
N 620 390 620 600 {lab=VSS}
N 60 -80 300 -80 {lab=MIRIN}
N 300 -80 300 -30 {lab=MIRIN}
N 300 -80 420 -80 {lab=MIRIN}
N 420 -80 420 180 {lab=MIRIN}
N 420 180 420 360 {lab=MIRIN}
N 340 180 420 180 {lab=MIRIN}
N 420 180 580 180 {lab=MIRIN}
N 340 360 420 360 {lab=MIRIN}
N 420 360 580 360 {lab=MIRIN}
N 60 -200 520 -200 {lab=VCASN}
N 520 -200 520 0 {lab=VCASN}
N 340 0 520 0 {lab=VCASN}
N 520 0 580 0 {lab=VCASN}
N 620 -120 620 -30 {lab=X}
N 620 -120 860 -120 {lab=X}
N 300 30 300 150 {lab=#net1}
N 300 210 300 330 {lab=#net2}
N 620 30 620 150 {lab=#net3}
N 620 210 620 330 {lab=#net4}
N 1000 -560 1100 -560 {lab=VDD}
N 1100 -560 1220 -560 {lab=VDD}
N 1220 -560 1500 -560 {lab=VDD}
N 1500 -560 1620 -560 {lab=VDD}
N 1620 -560 2540 -560 {lab=VDD}
N 2540 -560 2660 -560 {lab=VDD}
N 1100 -340 1220 -340 {lab=VDD}
N 1100 -560 1100 -340 {lab=VDD}
N 1220 -560 1220 -370 {lab=VDD}
N 1500 -560 1500 -370 {lab=VDD}
N 1500 -340 1620 -340 {lab=VDD}
N 1620 -560 1620 -340 {lab=VDD}
N 2540 -560 2540 -370 {lab=VDD}
N 2540 -340 2660 -340 {lab=VDD}
N 2660 -560 2660 -340 {lab=VDD}
N 1000 -60 1180 -60 {lab=XG}
N 1540 -60 1620 -60 {lab=VREF}
N 1000 260 1320 260 {lab=VBN}
N 2440 340 2500 340 {lab=VBN}
N 1220 -310 1220 -250 {lab=#net5}
N 1220 -250 1220 -90 {lab=#net5}
N 1220 -250 1300 -250 {lab=#net5}
N 1300 -340 1300 -250 {lab=#net5}
N 1260 -340 1300 -340 {lab=#net5}
N 1300 -340 1460 -340 {lab=#net5}
N 1500 -310 1500 -200 {lab=#net6}
N 1500 -200 1500 -90 {lab=#net6}
N 1500 -200 1780 -200 {lab=#net6}
N 1780 -200 1780 -160 {lab=#net6}
N 1780 -200 2460 -200 {lab=#net6}
N 2460 -340 2460 -200 {lab=#net6}
N 2460 -340 2500 -340 {lab=#net6}
N 1220 -60 1360 -60 {lab=VSS}
N 1360 -60 1500 -60 {lab=VSS}
N 1360 -60 1360 -20 {lab=VSS}
N 1140 80 1200 80 {lab=VSS}
N 1520 80 1580 80 {lab=VSS}
N 1220 -30 1220 50 {lab=#net7}
N 1500 -30 1500 50 {lab=#net8}
N 1220 110 1220 160 {lab=#net9}
N 1220 160 1360 160 {lab=#net9}
N 1360 160 1500 160 {lab=#net9}
N 1500 110 1500 160 {lab=#net9}
N 1360 160 1360 230 {lab=#net9}
N 1360 290 1360 600 {lab=VSS}
N 1360 260 1480 260 {lab=VSS}
N 1480 260 1480 600 {lab=VSS}
N 1800 -130 1850 -130 {lab=VSS}
N 1780 -100 1780 30 {lab=#net10}
N 1780 30 1780 170 {lab=#net10}
N 1780 170 1780 310 {lab=#net10}
N 1780 30 1900 30 {lab=#net10}
N 1900 30 2080 30 {lab=#net10}
N 2080 30 2260 30 {lab=#net10}
N 1780 170 1900 170 {lab=#net10}
N 1900 170 2080 170 {lab=#net10}
N 2080 170 2260 170 {lab=#net10}
N 1780 310 1900 310 {lab=#net10}
N 1900 310 2080 310 {lab=#net10}
N 2080 310 2260 310 {lab=#net10}
N 1900 -30 2080 -30 {lab=OUT}
N 2080 -30 2260 -30 {lab=OUT}
N 2260 -30 2400 -30 {lab=OUT}
N 1900 110 2080 110 {lab=OUT}
N 2080 110 2260 110 {lab=OUT}
N 2260 110 2400 110 {lab=OUT}
N 1900 250 2080 250 {lab=OUT}
N 2080 250 2260 250 {lab=OUT}
N 2260 250 2400 250 {lab=OUT}
N 2400 -30 2400 110 {lab=OUT}
N 2400 110 2400 250 {lab=OUT}
N 2400 110 2540 110 {lab=OUT}
N 2540 -310 2540 110 {lab=OUT}
N 2540 110 2540 310 {lab=OUT}
N 2540 110 2760 110 {lab=OUT}
N 2540 370 2540 600 {lab=VSS}
N 2540 340 2660 340 {lab=VSS}
N 2660 340 2660 600 {lab=VSS}
C {devices/iopin.sym} 1000 -560 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 600 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 1620 -60 0 1 {name=p3 lab=VREF}
C {devices/ipin.sym} 1000 -60 0 0 {name=p4 lab=XG}
C {devices/iopin.sym} 2760 110 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} 860 -120 0 0 {name=p6 lab=X}
C {devices/iopin.sym} 60 -80 0 1 {name=p7 lab=MIRIN}
C {devices/ipin.sym} 1000 260 0 0 {name=p8 lab=VBN}
C {devices/ipin.sym} 60 -200 0 0 {name=p9 lab=VCASN}
C {devices/lab_pin.sym} 2440 340 0 0 {name=l1 lab=VBN}
C {devices/lab_pin.sym} 1360 -20 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 1140 80 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 1580 80 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 1850 -130 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 -60 0 1 {name=MN1
W=4
L=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -60 0 0 {name=MN2
W=4
L=4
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
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1500 80 2 0 {name=R1
L=717.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1220 80 2 1 {name=R2
L=717.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -340 0 0 {name=MP1
W=2
L=10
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -340 0 1 {name=MP2
W=2
L=10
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 260 0 0 {name=MN3
W=1.7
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
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1780 -130 2 0 {name=R3
L=28.7
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=C1A
model=cap_mim_m3_1
W=23.3
L=23.3
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 0 0 0 {name=C1B
model=cap_mim_m3_1
W=23.3
L=23.3
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 0 0 0 {name=C1C
model=cap_mim_m3_1
W=23.3
L=23.3
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 140 0 0 {name=C1D
model=cap_mim_m3_1
W=23.3
L=23.3
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 140 0 0 {name=C1E
model=cap_mim_m3_1
W=23.3
L=23.3
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 140 0 0 {name=C1F
model=cap_mim_m3_1
W=23.3
L=23.3
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 280 0 0 {name=C1G
model=cap_mim_m3_1
W=23.3
L=23.3
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 280 0 0 {name=C1H
model=cap_mim_m3_1
W=23.3
L=23.3
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 280 0 0 {name=C1I
model=cap_mim_m3_1
W=23.3
L=23.3
MF=1
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 -340 0 0 {name=MP3
W=20
L=1
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 2520 340 0 0 {name=MN4
W=9.6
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
C {sky130_fd_pr/nfet_01v8.sym} 320 180 0 1 {name=MN5
W=5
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
C {sky130_fd_pr/nfet_01v8.sym} 320 360 0 1 {name=MN9
W=5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 1 {name=MN6
W=8
L=0.5
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 0 {name=MN7
W=5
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
C {sky130_fd_pr/nfet_01v8.sym} 600 360 0 0 {name=MN10
W=5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN8
W=8
L=0.5
nf=2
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
