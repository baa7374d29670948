v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 2 40 -300 3820 -300 {}
L 2 3820 -300 3820 1360 {}
L 2 3820 1360 40 1360 {}
L 2 40 1360 40 -300 {}
T {ingmir_buffer} 160 -270 0 0 0.8 0.8 {}
T {Buffers A1 (INP) and A2 (INN) of the core: a two-stage Miller OTA with a class-A output and a supply-current copy.
FB closes the unity-gain loop from OUT at the level above.} 160 -170 0 0 0.4 0.4 {}
T {mirror load, self-cascoded, the lower device of each side a stack of two
input pair, self-cascoded, in a deep n-well with its p-well on the tail} 190 1290 0 0 0.4 0.4 {}
T {miller compensation, bottom plates on the nulling node} 1920 1290 0 0 0.4 0.4 {}
T {class-a output} 2760 1290 0 0 0.4 0.4 {}
T {supply-current copy} 3300 1290 0 0 0.4 0.4 {}
T {stack of two 8/20 halves the load's
share of the offset against one,
which leads it, as l=20 is the
longest the lvt model bins take} 175 52 0 0 0.3 0.3 {layer=8}
T {lower half of the stack} 175 190 0 0 0.3 0.3 {layer=8}
T {wide upper device costs little
headroom, split into two fingers
for the common-centroid row} 175 282 0 0 0.3 0.3 {layer=8}
T {other finger} 895 205 0 0 0.3 0.3 {layer=8}
T {matches mp1b} 1055 205 0 0 0.3 0.3 {layer=8}
T {matches mp7a} 1620 52 0 0 0.3 0.3 {layer=8}
T {matches mp7b} 1620 152 0 0 0.3 0.3 {layer=8}
T {matches mp1a} 1620 272 0 0 0.3 0.3 {layer=8}
T {wide upper device acts as a cascode,
first-stage gain for the loop into
r1, 200 um2, as its mismatch led the
worst cmrr sample of the extracted
core at w=25} 175 432 0 0 0.3 0.3 {layer=8}
T {half of 800 um2, whose flicker
noise leads the input noise at
ss_hot, body on the tail so gm/i
does not move with the common mode} 175 565 0 0 0.3 0.3 {layer=8}
T {other half
above mn5b} 895 440 0 0 0.3 0.3 {layer=8}
T {other half,
common-centroid
with mn6a, mn6b} 895 565 0 0 0.3 0.3 {layer=8}
T {matches mn1b} 1085 440 0 0 0.3 0.3 {layer=8}
T {matches mn5b} 1085 565 0 0 0.3 0.3 {layer=8}
T {matches mn1a} 1620 435 0 0 0.3 0.3 {layer=8}
T {matches mn5a} 1620 555 0 0 0.3 0.3 {layer=8}
T {half of the tail, 0.26 ua at tt from the 100 na unit
(0.25 ua set by simulation at 1.9/8, kept in w/l
because narrow devices do not scale), 95 um2 as
its mismatch led the worst cmrr sample at 1.9/8,
halves interleaved with the other buffer's} 455 720 0 0 0.3 0.3 {layer=8}
T {other half} 1120 845 0 0 0.3 0.3 {layer=8}
T {about 290 kohm in one piece, well above
1/gm of the driver so the left-half-plane
zero leads the common-mode loop against
the stacked load's mirror pole, the bottom
plates and the wiring on out} 1560 610 0 0 0.3 0.3 {layer=8}
T {one of twelve units, 19.6 pf, sized
with the nulling resistor for 65
degrees and 10 db in the common-mode
loop against the stacked load's mirror
pole and the wide upper pair's gate on fb} 2030 440 0 0 0.3 0.3 {layer=8}
T {c1b to c1l: units equal to c1a} 2025 1180 0 0 0.3 0.3 {layer=8}
T {half of the driver for iq plus signal
current, 2.25 times the area of 4/8
because its mismatch with the copy
reaches out as (g/2)·iq·r1·δ} 2380 56 0 0 0.3 0.3 {layer=8}
T {cascode gives the driver
the copy's drain voltage} 2480 182 0 0 0.3 0.3 {layer=8}
T {other half} 3140 52 0 0 0.3 0.3 {layer=8}
T {other half} 3140 152 0 0 0.3 0.3 {layer=8}
T {lvt cascode leaves 0.35 v across the
sink, holds iq against the common
mode at out} 2380 395 0 0 0.3 0.3 {layer=8}
T {sink of iq = 0.5 ua in two halves
interleaved with the other buffer's,
the two 2.5/40 stacks are five times
the 0.5/20 vcasn unit at 100 na,
strong inversion keeps their gm and
noise low} 2380 482 0 0 0.3 0.3 {layer=8}
T {lower device of the mn4a stack,
200 um2 per sink} 2380 620 0 0 0.3 0.3 {layer=8}
T {other half,
above mn4b} 3140 375 0 0 0.3 0.3 {layer=8}
T {other half} 3140 497 0 0 0.3 0.3 {layer=8}
T {lower device of
the mn4b stack} 3140 617 0 0 0.3 0.3 {layer=8}
T {equal to the driver half so k = 1} 3300 372 0 0 0.3 0.3 {layer=8}
T {cascode, keeps the copy's drain
voltage equal to the driver's} 3300 400 0 0 0.3 0.3 {layer=8}
T {other half} 3610 372 0 0 0.3 0.3 {layer=8}
T {other half} 3610 400 0 0 0.3 0.3 {layer=8}
N 160 0 600 0 {lab=VDD}
N 600 0 1480 0 {lab=VDD}
N 1480 0 2830 0 {lab=VDD}
N 2830 0 2990 0 {lab=VDD}
N 2990 0 3390 0 {lab=VDD}
N 3390 0 3550 0 {lab=VDD}
N 600 0 600 70 {lab=VDD}
N 1480 0 1480 70 {lab=VDD}
N 2830 0 2830 70 {lab=VDD}
N 2990 0 2990 70 {lab=VDD}
N 3390 0 3390 70 {lab=VDD}
N 3550 0 3550 70 {lab=VDD}
N 510 100 600 100 {lab=VDD}
N 510 200 600 200 {lab=VDD}
N 510 320 600 320 {lab=VDD}
N 730 320 820 320 {lab=VDD}
N 1480 100 1570 100 {lab=VDD}
N 1480 200 1570 200 {lab=VDD}
N 1480 320 1570 320 {lab=VDD}
N 1260 320 1350 320 {lab=VDD}
N 2740 100 2830 100 {lab=VDD}
N 2740 200 2830 200 {lab=VDD}
N 2990 100 3080 100 {lab=VDD}
N 2990 200 3080 200 {lab=VDD}
N 3300 100 3390 100 {lab=VDD}
N 3300 200 3390 200 {lab=VDD}
N 3550 100 3640 100 {lab=VDD}
N 3550 200 3640 200 {lab=VDD}
N 160 1260 980 1260 {lab=VSS}
N 980 1260 1100 1260 {lab=VSS}
N 1100 1260 2830 1260 {lab=VSS}
N 2830 1260 2990 1260 {lab=VSS}
N 980 830 980 1260 {lab=VSS}
N 1100 830 1100 1260 {lab=VSS}
N 2830 690 2830 1260 {lab=VSS}
N 2990 690 2990 1260 {lab=VSS}
N 890 800 980 800 {lab=VSS}
N 1100 800 1190 800 {lab=VSS}
N 1940 500 1980 500 {lab=VSS}
N 2740 420 2830 420 {lab=VSS}
N 2740 540 2830 540 {lab=VSS}
N 2740 660 2830 660 {lab=VSS}
N 2990 420 3080 420 {lab=VSS}
N 2990 540 3080 540 {lab=VSS}
N 2990 660 3080 660 {lab=VSS}
N 160 540 540 540 {lab=INP}
N 540 480 540 540 {lab=INP}
N 540 540 540 600 {lab=INP}
N 540 480 560 480 {lab=INP}
N 540 600 560 600 {lab=INP}
N 860 480 880 480 {lab=INP}
N 860 600 880 600 {lab=INP}
N 880 480 880 540 {lab=INP}
N 880 540 880 600 {lab=INP}
N 1200 480 1220 480 {lab=FB}
N 1200 600 1220 600 {lab=FB}
N 1200 480 1200 540 {lab=FB}
N 1200 540 1200 600 {lab=FB}
N 1520 480 1540 480 {lab=FB}
N 1520 600 1540 600 {lab=FB}
N 1540 480 1540 540 {lab=FB}
N 1540 540 1540 600 {lab=FB}
N 640 100 660 100 {lab=n2}
N 640 200 660 200 {lab=n2}
N 640 320 660 320 {lab=n2}
N 660 100 660 150 {lab=n2}
N 660 150 660 200 {lab=n2}
N 660 200 660 320 {lab=n2}
N 660 100 1040 100 {lab=n2}
N 860 320 880 320 {lab=n2}
N 880 150 880 320 {lab=n2}
N 660 150 880 150 {lab=n2}
N 1420 100 1440 100 {lab=n2}
N 1420 200 1440 200 {lab=n2}
N 1420 320 1440 320 {lab=n2}
N 1420 100 1420 150 {lab=n2}
N 1420 150 1420 200 {lab=n2}
N 1420 200 1420 320 {lab=n2}
N 1040 100 1420 100 {lab=n2}
N 1200 320 1220 320 {lab=n2}
N 1200 150 1200 320 {lab=n2}
N 1200 150 1420 150 {lab=n2}
N 1040 100 1040 380 {lab=n2}
N 1040 380 1260 380 {lab=n2}
N 1260 350 1260 380 {lab=n2}
N 1260 380 1260 400 {lab=n2}
N 1260 400 1260 450 {lab=n2}
N 1260 400 1480 400 {lab=n2}
N 1480 350 1480 400 {lab=n2}
N 1480 400 1480 450 {lab=n2}
N 600 350 600 400 {lab=n1}
N 600 400 600 450 {lab=n1}
N 600 400 820 400 {lab=n1}
N 820 350 820 400 {lab=n1}
N 820 400 820 420 {lab=n1}
N 820 420 820 450 {lab=n1}
N 820 420 1790 420 {lab=n1}
N 1790 420 1920 420 {lab=n1}
N 1790 40 1790 420 {lab=n1}
N 1920 420 1920 470 {lab=n1}
N 1790 40 2910 40 {lab=n1}
N 2910 40 3470 40 {lab=n1}
N 2910 40 2910 100 {lab=n1}
N 2870 100 2910 100 {lab=n1}
N 2910 100 2950 100 {lab=n1}
N 3470 40 3470 100 {lab=n1}
N 3430 100 3470 100 {lab=n1}
N 3470 100 3510 100 {lab=n1}
N 600 130 600 170 {lab=q1}
N 1480 130 1480 170 {lab=q2}
N 600 230 600 260 {lab=p1}
N 600 260 600 290 {lab=p1}
N 600 260 820 260 {lab=p1}
N 820 260 820 290 {lab=p1}
N 1480 230 1480 260 {lab=p2}
N 1480 260 1480 290 {lab=p2}
N 1260 260 1480 260 {lab=p2}
N 1260 260 1260 290 {lab=p2}
N 600 510 600 540 {lab=s1}
N 600 540 600 570 {lab=s1}
N 600 540 820 540 {lab=s1}
N 820 510 820 540 {lab=s1}
N 820 540 820 570 {lab=s1}
N 1260 510 1260 540 {lab=s2}
N 1260 540 1260 570 {lab=s2}
N 1260 540 1480 540 {lab=s2}
N 1480 510 1480 540 {lab=s2}
N 1480 540 1480 570 {lab=s2}
N 600 480 690 480 {lab=tail}
N 690 480 820 480 {lab=tail}
N 690 480 690 600 {lab=tail}
N 600 600 690 600 {lab=tail}
N 690 600 730 600 {lab=tail}
N 730 600 820 600 {lab=tail}
N 730 600 730 680 {lab=tail}
N 1260 480 1390 480 {lab=tail}
N 1390 480 1480 480 {lab=tail}
N 1390 480 1390 600 {lab=tail}
N 1260 600 1350 600 {lab=tail}
N 1350 600 1390 600 {lab=tail}
N 1390 600 1480 600 {lab=tail}
N 1350 600 1350 680 {lab=tail}
N 600 630 600 680 {lab=tail}
N 820 630 820 680 {lab=tail}
N 1260 630 1260 680 {lab=tail}
N 1480 630 1480 680 {lab=tail}
N 980 680 980 770 {lab=tail}
N 1100 680 1100 770 {lab=tail}
N 600 680 730 680 {lab=tail}
N 730 680 820 680 {lab=tail}
N 820 680 980 680 {lab=tail}
N 980 680 1100 680 {lab=tail}
N 1100 680 1260 680 {lab=tail}
N 1260 680 1350 680 {lab=tail}
N 1350 680 1480 680 {lab=tail}
N 1020 800 1040 800 {lab=VBN}
N 1040 800 1060 800 {lab=VBN}
N 1040 800 1040 860 {lab=VBN}
N 1920 530 1920 560 {lab=nz}
N 1920 560 1920 760 {lab=nz}
N 1920 760 1920 960 {lab=nz}
N 1920 960 1920 1160 {lab=nz}
N 1920 560 2010 560 {lab=nz}
N 2010 560 2180 560 {lab=nz}
N 1920 760 2010 760 {lab=nz}
N 2010 760 2095 760 {lab=nz}
N 2095 760 2180 760 {lab=nz}
N 2180 760 2265 760 {lab=nz}
N 1920 960 2010 960 {lab=nz}
N 2010 960 2095 960 {lab=nz}
N 2095 960 2180 960 {lab=nz}
N 2180 960 2265 960 {lab=nz}
N 1920 1160 2095 1160 {lab=nz}
N 2095 1160 2265 1160 {lab=nz}
N 2010 560 2010 580 {lab=nz}
N 2180 560 2180 580 {lab=nz}
N 2095 740 2095 760 {lab=nz}
N 2265 740 2265 760 {lab=nz}
N 2010 760 2010 780 {lab=nz}
N 2180 760 2180 780 {lab=nz}
N 2095 940 2095 960 {lab=nz}
N 2265 940 2265 960 {lab=nz}
N 2010 960 2010 980 {lab=nz}
N 2180 960 2180 980 {lab=nz}
N 2095 1140 2095 1160 {lab=nz}
N 2265 1140 2265 1160 {lab=nz}
N 2010 660 2095 660 {lab=OUT}
N 2095 660 2180 660 {lab=OUT}
N 2180 660 2265 660 {lab=OUT}
N 2265 660 2370 660 {lab=OUT}
N 2010 860 2095 860 {lab=OUT}
N 2095 860 2180 860 {lab=OUT}
N 2180 860 2265 860 {lab=OUT}
N 2265 860 2370 860 {lab=OUT}
N 2010 1060 2095 1060 {lab=OUT}
N 2095 1060 2180 1060 {lab=OUT}
N 2180 1060 2265 1060 {lab=OUT}
N 2265 1060 2370 1060 {lab=OUT}
N 2010 640 2010 660 {lab=OUT}
N 2180 640 2180 660 {lab=OUT}
N 2095 660 2095 680 {lab=OUT}
N 2265 660 2265 680 {lab=OUT}
N 2010 840 2010 860 {lab=OUT}
N 2180 840 2180 860 {lab=OUT}
N 2095 860 2095 880 {lab=OUT}
N 2265 860 2265 880 {lab=OUT}
N 2010 1040 2010 1060 {lab=OUT}
N 2180 1040 2180 1060 {lab=OUT}
N 2095 1060 2095 1080 {lab=OUT}
N 2265 1060 2265 1080 {lab=OUT}
N 2370 300 2370 660 {lab=OUT}
N 2370 660 2370 860 {lab=OUT}
N 2370 860 2370 1060 {lab=OUT}
N 2370 300 2830 300 {lab=OUT}
N 2830 230 2830 300 {lab=OUT}
N 2830 300 2830 320 {lab=OUT}
N 2830 320 2830 390 {lab=OUT}
N 2830 320 2990 320 {lab=OUT}
N 2990 230 2990 320 {lab=OUT}
N 2990 320 2990 340 {lab=OUT}
N 2990 340 2990 390 {lab=OUT}
N 2990 340 3720 340 {lab=OUT}
N 2830 130 2830 150 {lab=dd}
N 2830 150 2830 170 {lab=dd}
N 2830 150 2990 150 {lab=dd}
N 2990 130 2990 150 {lab=dd}
N 2990 150 2990 170 {lab=dd}
N 2870 200 2910 200 {lab=VCASP}
N 2910 200 2950 200 {lab=VCASP}
N 2910 200 2910 250 {lab=VCASP}
N 3430 200 3470 200 {lab=VCASP}
N 3470 200 3510 200 {lab=VCASP}
N 3470 200 3470 250 {lab=VCASP}
N 2830 450 2830 480 {lab=sk}
N 2830 480 2830 510 {lab=sk}
N 2830 480 2990 480 {lab=sk}
N 2990 450 2990 480 {lab=sk}
N 2990 480 2990 510 {lab=sk}
N 2830 570 2830 600 {lab=sm}
N 2830 600 2830 630 {lab=sm}
N 2830 600 2990 600 {lab=sm}
N 2990 570 2990 600 {lab=sm}
N 2990 600 2990 630 {lab=sm}
N 2870 420 2910 420 {lab=VCASN}
N 2910 420 2950 420 {lab=VCASN}
N 2910 420 2910 450 {lab=VCASN}
N 2870 540 2910 540 {lab=VCASN}
N 2910 540 2950 540 {lab=VCASN}
N 2910 540 2910 570 {lab=VCASN}
N 2870 660 2910 660 {lab=VCASN}
N 2910 660 2950 660 {lab=VCASN}
N 2910 660 2910 690 {lab=VCASN}
N 3390 130 3390 150 {lab=cd}
N 3390 150 3390 170 {lab=cd}
N 3390 150 3550 150 {lab=cd}
N 3550 130 3550 150 {lab=cd}
N 3550 150 3550 170 {lab=cd}
N 3390 230 3390 270 {lab=COPY}
N 3390 270 3550 270 {lab=COPY}
N 3550 230 3550 270 {lab=COPY}
N 3550 270 3720 270 {lab=COPY}
C {devices/iopin.sym} 160 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 160 1260 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 160 540 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 160 800 0 0 {name=p4 lab=FB}
C {devices/iopin.sym} 3720 340 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} 3720 270 0 0 {name=p6 lab=COPY}
C {devices/ipin.sym} 160 860 0 0 {name=p7 lab=VBN}
C {devices/ipin.sym} 160 920 0 0 {name=p8 lab=VCASP}
C {devices/ipin.sym} 160 980 0 0 {name=p9 lab=VCASN}
C {sky130_fd_pr/nfet_01v8.sym} 580 600 0 0 {name=MN5A
W=20
L=20
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 1 {name=MN5B
W=20
L=20
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 1 {name=MN6A
W=20
L=20
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=MN6B
W=20
L=20
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 580 480 0 0 {name=MN1A
W=50
L=4
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 1 {name=MN1B
W=50
L=4
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 1 {name=MN2A
W=50
L=4
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 480 0 0 {name=MN2B
W=50
L=4
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 100 0 1 {name=MP7A
W=8
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 200 0 1 {name=MP7B
W=8
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 320 0 1 {name=MP1A
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 320 0 1 {name=MP1B
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 100 0 0 {name=MP8A
W=8
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 200 0 0 {name=MP8B
W=8
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 320 0 0 {name=MP2A
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 320 0 0 {name=MP2B
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 1 {name=MN3A
W=4.75
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 1080 800 0 0 {name=MN3B
W=4.75
L=20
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
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1920 500 2 0 {name=R1
L=92
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2010 610 2 1 {name=C1A model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 610 2 1 {name=C1B model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2095 710 0 0 {name=C1C model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2265 710 0 0 {name=C1D model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2010 810 2 1 {name=C1E model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 810 2 1 {name=C1F model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2095 910 0 0 {name=C1G model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2265 910 0 0 {name=C1H model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2010 1010 2 1 {name=C1I model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 1010 2 1 {name=C1J model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2095 1110 0 0 {name=C1K model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2265 1110 0 0 {name=C1L model=cap_mim_m3_1 W=28.6 L=28.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2850 100 0 1 {name=MP3A
W=6
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2970 100 0 0 {name=MP3B
W=6
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2850 200 0 1 {name=MP6A
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2970 200 0 0 {name=MP6B
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2850 540 0 1 {name=MN4A
W=2.5
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 2970 540 0 0 {name=MN4B
W=2.5
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 2850 660 0 1 {name=MN8A
W=2.5
L=20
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
C {sky130_fd_pr/nfet_01v8.sym} 2970 660 0 0 {name=MN8B
W=2.5
L=20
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2850 420 0 1 {name=MN7A
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2970 420 0 0 {name=MN7B
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3410 100 0 1 {name=MP4A
W=6
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3530 100 0 0 {name=MP4B
W=6
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3410 200 0 1 {name=MP5A
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3530 200 0 0 {name=MP5B
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 880 540 0 1 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1200 540 0 0 {name=l2 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1540 540 0 1 {name=l3 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1040 860 0 0 {name=l4 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2910 250 0 0 {name=l5 sig_type=std_logic lab=VCASP}
C {devices/lab_pin.sym} 3470 250 0 0 {name=l6 sig_type=std_logic lab=VCASP}
C {devices/lab_pin.sym} 2910 450 0 0 {name=l7 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 2910 570 0 0 {name=l8 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 2910 690 0 0 {name=l9 sig_type=std_logic lab=VCASN}
C {devices/lab_pin.sym} 510 100 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 510 200 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 510 320 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 730 320 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1570 100 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1570 200 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1570 320 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1350 320 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2740 100 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2740 200 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3080 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3080 200 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3300 100 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3300 200 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3640 100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3640 200 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 890 800 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1190 800 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 500 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 420 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 540 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 660 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3080 420 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3080 540 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3080 660 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 600 150 0 0 {name=l35 sig_type=std_logic lab=q1}
C {devices/lab_wire.sym} 700 260 0 0 {name=l36 sig_type=std_logic lab=p1}
C {devices/lab_wire.sym} 1000 420 0 0 {name=l37 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 780 540 0 0 {name=l38 sig_type=std_logic lab=s1}
C {devices/lab_wire.sym} 1180 680 0 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 1480 150 0 0 {name=l40 sig_type=std_logic lab=q2}
C {devices/lab_wire.sym} 1380 260 0 0 {name=l41 sig_type=std_logic lab=p2}
C {devices/lab_wire.sym} 1300 540 0 0 {name=l42 sig_type=std_logic lab=s2}
C {devices/lab_wire.sym} 1150 380 0 0 {name=l43 sig_type=std_logic lab=n2}
C {devices/lab_wire.sym} 1960 560 0 0 {name=l44 sig_type=std_logic lab=nz}
C {devices/lab_wire.sym} 2870 150 0 0 {name=l45 sig_type=std_logic lab=dd}
C {devices/lab_wire.sym} 2870 480 0 0 {name=l46 sig_type=std_logic lab=sk}
C {devices/lab_wire.sym} 2870 600 0 0 {name=l47 sig_type=std_logic lab=sm}
C {devices/lab_wire.sym} 3430 150 0 0 {name=l48 sig_type=std_logic lab=cd}
