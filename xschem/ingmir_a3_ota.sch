v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 2 5 -20 -640 3400 -640 3400 780 -20 780 -20 -640 {}
T {ingmir_a3_ota} 60 660 0 0 0.6 0.6 {}
T {turn-round mirror for the A1 copy, then the two-stage miller ota of A3 that holds X at VREF} 60 720 0 0 0.3 0.3 {}
T {turn-round mirror for the A1 copy} 60 -320 0 0 0.35 0.35 {}
T {mirror load} 1450 -520 0 0 0.35 0.35 {}
T {degenerated input pair} 1440 -200 0 0 0.35 0.35 {}
T {miller compensation} 2200 -260 0 0 0.35 0.35 {}
T {class-a output} 2960 -520 0 0 0.35 0.35 {}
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
T {matches MP1} 1210 -320 0 0 0.25 0.25 {}
T {long for
first-stage gain} 1840 -330 0 0 0.25 0.25 {}
T {matches MN1A, one of two
halves of W=2, split for
the common-centroid row} 1010 -30 0 0 0.25 0.25 {}
T {other half} 1435 -30 0 0 0.25 0.25 {}
T {other half} 1625 -30 0 0 0.25 0.25 {}
T {lvt keeps the tail in
saturation at VREF =
0.81 V. One of two
halves of W=2, split for
the common-centroid row} 1880 -25 0 0 0.25 0.25 {}
T {matches R1} 1220 100 0 0 0.25 0.25 {}
T {1 Mohm cuts the pair
to about 0.7 uS} 1760 100 0 0 0.25 0.25 {}
T {0.2 uA from the
100 nA unit} 1700 270 0 0 0.25 0.25 {}
T {about 1/gm of the driver} 2300 -150 0 0 0.25 0.25 {}
T {C1A to C1I: nine units, 10 pF in all for a
crossover near 10 kHz, split because the kit's
MIM generator stops at 30 um a side} 2200 350 0 0 0.25 0.25 {}
T {weak inversion so OUT
reaches 1.31 V at 1.62 V} 3080 -330 0 0 0.25 0.25 {}
T {1.4 uA for 1 Mohm and the
R2 string at full swing} 3080 350 0 0 0.25 0.25 {}
N 60 600 180 600 {lab=VSS}
N 180 600 300 600 {lab=VSS}
N 300 600 620 600 {lab=VSS}
N 620 600 740 600 {lab=VSS}
N 740 600 1560 600 {lab=VSS}
N 1560 600 1680 600 {lab=VSS}
N 1680 600 2940 600 {lab=VSS}
N 2940 600 3060 600 {lab=VSS}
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
N 300 30 300 150 {lab=m1}
N 300 210 300 330 {lab=q1}
N 620 30 620 150 {lab=m2}
N 620 210 620 330 {lab=q2}
N 1200 -560 1300 -560 {lab=VDD}
N 1300 -560 1420 -560 {lab=VDD}
N 1420 -560 1700 -560 {lab=VDD}
N 1700 -560 1820 -560 {lab=VDD}
N 1820 -560 2940 -560 {lab=VDD}
N 2940 -560 3060 -560 {lab=VDD}
N 1300 -340 1420 -340 {lab=VDD}
N 1300 -560 1300 -340 {lab=VDD}
N 1420 -560 1420 -370 {lab=VDD}
N 1700 -560 1700 -370 {lab=VDD}
N 1700 -340 1820 -340 {lab=VDD}
N 1820 -560 1820 -340 {lab=VDD}
N 2940 -560 2940 -370 {lab=VDD}
N 2940 -340 3060 -340 {lab=VDD}
N 3060 -560 3060 -340 {lab=VDD}
N 1300 -60 1340 -60 {lab=XG}
N 1340 -60 1380 -60 {lab=XG}
N 1340 -60 1340 -30 {lab=XG}
N 1740 -60 1780 -60 {lab=VREF}
N 1780 -60 1820 -60 {lab=VREF}
N 1780 -60 1780 -30 {lab=VREF}
N 1200 260 1520 260 {lab=VBN}
N 2840 340 2900 340 {lab=VBN}
N 1420 -310 1420 -250 {lab=n2}
N 1420 -250 1420 -150 {lab=n2}
N 1420 -150 1420 -90 {lab=n2}
N 1260 -150 1260 -90 {lab=n2}
N 1260 -150 1420 -150 {lab=n2}
N 1420 -250 1500 -250 {lab=n2}
N 1500 -340 1500 -250 {lab=n2}
N 1460 -340 1500 -340 {lab=n2}
N 1500 -340 1660 -340 {lab=n2}
N 1700 -310 1700 -200 {lab=n1}
N 1700 -200 1700 -150 {lab=n1}
N 1700 -150 1700 -90 {lab=n1}
N 1860 -150 1860 -90 {lab=n1}
N 1700 -150 1860 -150 {lab=n1}
N 1700 -200 2180 -200 {lab=n1}
N 2180 -200 2180 -160 {lab=n1}
N 2180 -200 2860 -200 {lab=n1}
N 2860 -340 2860 -200 {lab=n1}
N 2860 -340 2900 -340 {lab=n1}
N 1180 -60 1260 -60 {lab=VSS}
N 1420 -60 1560 -60 {lab=VSS}
N 1560 -60 1700 -60 {lab=VSS}
N 1860 -60 1940 -60 {lab=VSS}
N 1560 -60 1560 -20 {lab=VSS}
N 1340 80 1400 80 {lab=VSS}
N 1720 80 1780 80 {lab=VSS}
N 1420 -30 1420 20 {lab=s2}
N 1420 20 1420 50 {lab=s2}
N 1260 -30 1260 20 {lab=s2}
N 1260 20 1420 20 {lab=s2}
N 1700 -30 1700 20 {lab=s1}
N 1700 20 1700 50 {lab=s1}
N 1860 -30 1860 20 {lab=s1}
N 1700 20 1860 20 {lab=s1}
N 1420 110 1420 160 {lab=tail}
N 1420 160 1560 160 {lab=tail}
N 1560 160 1700 160 {lab=tail}
N 1700 110 1700 160 {lab=tail}
N 1560 160 1560 230 {lab=tail}
N 1560 290 1560 600 {lab=VSS}
N 1560 260 1680 260 {lab=VSS}
N 1680 260 1680 600 {lab=VSS}
N 2200 -130 2250 -130 {lab=VSS}
N 2180 -100 2180 30 {lab=nz}
N 2180 30 2180 170 {lab=nz}
N 2180 170 2180 310 {lab=nz}
N 2180 30 2300 30 {lab=nz}
N 2300 30 2480 30 {lab=nz}
N 2480 30 2660 30 {lab=nz}
N 2180 170 2300 170 {lab=nz}
N 2300 170 2480 170 {lab=nz}
N 2480 170 2660 170 {lab=nz}
N 2180 310 2300 310 {lab=nz}
N 2300 310 2480 310 {lab=nz}
N 2480 310 2660 310 {lab=nz}
N 2300 -30 2480 -30 {lab=OUT}
N 2480 -30 2660 -30 {lab=OUT}
N 2660 -30 2800 -30 {lab=OUT}
N 2300 110 2480 110 {lab=OUT}
N 2480 110 2660 110 {lab=OUT}
N 2660 110 2800 110 {lab=OUT}
N 2300 250 2480 250 {lab=OUT}
N 2480 250 2660 250 {lab=OUT}
N 2660 250 2800 250 {lab=OUT}
N 2800 -30 2800 110 {lab=OUT}
N 2800 110 2800 250 {lab=OUT}
N 2800 110 2940 110 {lab=OUT}
N 2940 -310 2940 110 {lab=OUT}
N 2940 110 2940 310 {lab=OUT}
N 2940 110 3160 110 {lab=OUT}
N 2940 370 2940 600 {lab=VSS}
N 2940 340 3060 340 {lab=VSS}
N 3060 340 3060 600 {lab=VSS}
C {devices/iopin.sym} 1200 -560 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 600 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 1960 -120 0 1 {name=p3 lab=VREF}
C {devices/ipin.sym} 1160 -120 0 0 {name=p4 lab=XG}
C {devices/iopin.sym} 3160 110 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} 860 -120 0 0 {name=p6 lab=X}
C {devices/iopin.sym} 60 -80 0 1 {name=p7 lab=MIRIN}
C {devices/ipin.sym} 1200 260 0 0 {name=p8 lab=VBN}
C {devices/ipin.sym} 60 -200 0 0 {name=p9 lab=VCASN}
C {devices/lab_pin.sym} 2840 340 0 0 {name=l1 lab=VBN}
C {devices/lab_pin.sym} 1560 -20 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 1340 80 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 1780 80 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 2250 -130 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 1340 -30 0 0 {name=l6 lab=XG}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l7 lab=VREF}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 1940 -60 0 1 {name=l9 lab=VSS}
C {devices/lab_wire.sym} 300 90 0 0 {name=l10 sig_type=std_logic lab=m1}
C {devices/lab_wire.sym} 300 270 0 0 {name=l11 sig_type=std_logic lab=q1}
C {devices/lab_wire.sym} 620 90 0 0 {name=l12 sig_type=std_logic lab=m2}
C {devices/lab_wire.sym} 620 270 0 0 {name=l13 sig_type=std_logic lab=q2}
C {devices/lab_wire.sym} 1340 -150 0 0 {name=l14 sig_type=std_logic lab=n2}
C {devices/lab_wire.sym} 1940 -200 0 0 {name=l15 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 1340 20 0 0 {name=l16 sig_type=std_logic lab=s2}
C {devices/lab_wire.sym} 1780 20 0 0 {name=l17 sig_type=std_logic lab=s1}
C {devices/lab_wire.sym} 1490 160 0 0 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 2180 100 0 0 {name=l19 sig_type=std_logic lab=nz}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 -60 0 0 {name=MN1A
W=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 -60 0 1 {name=MN1B
W=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -60 0 1 {name=MN2A
W=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -60 0 0 {name=MN2B
W=2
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
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1700 80 2 0 {name=R1
L=717.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1420 80 2 1 {name=R2
L=717.2
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -340 0 0 {name=MP1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -340 0 1 {name=MP2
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
C {sky130_fd_pr/nfet_01v8.sym} 1540 260 0 0 {name=MN3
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
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2180 -130 2 0 {name=R3
L=28.7
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 0 0 0 {name=C1A
model=cap_mim_m3_1
W=23.3
L=23.3
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 0 0 0 {name=C1B
model=cap_mim_m3_1
W=23.3
L=23.3
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 0 0 0 {name=C1C
model=cap_mim_m3_1
W=23.3
L=23.3
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 140 0 0 {name=C1D
model=cap_mim_m3_1
W=23.3
L=23.3
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 140 0 0 {name=C1E
model=cap_mim_m3_1
W=23.3
L=23.3
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 140 0 0 {name=C1F
model=cap_mim_m3_1
W=23.3
L=23.3
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 280 0 0 {name=C1G
model=cap_mim_m3_1
W=23.3
L=23.3
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 280 0 0 {name=C1H
model=cap_mim_m3_1
W=23.3
L=23.3
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 280 0 0 {name=C1I
model=cap_mim_m3_1
W=23.3
L=23.3
MF=1
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 -340 0 0 {name=MP3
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
C {sky130_fd_pr/nfet_01v8.sym} 2920 340 0 0 {name=MN4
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
