v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 2 5 -40 -220 1320 -220 1320 680 -40 680 -40 -220 {}
T {ingmir_r2_segment} 60 540 0 0 0.6 0.6 {}
T {one segment of the R2 string: 25 units of 21 kohm in series, 530 kohm} 60 600 0 0 0.3 0.3 {}
T {unit of R1 and R2,
21 kohm, 530 kohm
per segment} 20 -160 0 0 0.25 0.25 {}
T {R2 to R25:
the same unit} 1120 100 0 0 0.25 0.25 {}
N 60 0 170 0 {lab=A}
N 230 0 270 0 {lab=#net1}
N 330 0 370 0 {lab=#net2}
N 430 0 470 0 {lab=#net3}
N 530 0 570 0 {lab=#net4}
N 630 0 670 0 {lab=#net5}
N 730 0 770 0 {lab=#net6}
N 830 0 870 0 {lab=#net7}
N 930 0 970 0 {lab=#net8}
N 1030 0 1080 0 {lab=#net9}
N 1080 0 1080 120 {lab=#net9}
N 1030 120 1080 120 {lab=#net9}
N 930 120 970 120 {lab=#net10}
N 830 120 870 120 {lab=#net11}
N 730 120 770 120 {lab=#net12}
N 630 120 670 120 {lab=#net13}
N 530 120 570 120 {lab=#net14}
N 430 120 470 120 {lab=#net15}
N 330 120 370 120 {lab=#net16}
N 220 120 270 120 {lab=#net17}
N 220 120 220 420 {lab=#net17}
N 220 420 270 420 {lab=#net17}
N 330 420 370 420 {lab=#net18}
N 430 420 470 420 {lab=#net19}
N 530 420 570 420 {lab=#net20}
N 630 420 670 420 {lab=#net21}
N 730 420 770 420 {lab=#net22}
N 830 420 870 420 {lab=#net23}
N 930 420 970 420 {lab=#net24}
N 1030 420 1200 420 {lab=B}
N 120 60 200 60 {lab=VSS}
N 200 60 300 60 {lab=VSS}
N 300 60 400 60 {lab=VSS}
N 400 60 500 60 {lab=VSS}
N 500 60 600 60 {lab=VSS}
N 600 60 700 60 {lab=VSS}
N 700 60 800 60 {lab=VSS}
N 800 60 900 60 {lab=VSS}
N 900 60 1000 60 {lab=VSS}
N 200 20 200 60 {lab=VSS}
N 300 20 300 60 {lab=VSS}
N 400 20 400 60 {lab=VSS}
N 500 20 500 60 {lab=VSS}
N 600 20 600 60 {lab=VSS}
N 700 20 700 60 {lab=VSS}
N 800 20 800 60 {lab=VSS}
N 900 20 900 60 {lab=VSS}
N 1000 20 1000 60 {lab=VSS}
N 300 60 300 100 {lab=VSS}
N 400 60 400 100 {lab=VSS}
N 500 60 500 100 {lab=VSS}
N 600 60 600 100 {lab=VSS}
N 700 60 700 100 {lab=VSS}
N 800 60 800 100 {lab=VSS}
N 900 60 900 100 {lab=VSS}
N 1000 60 1000 100 {lab=VSS}
N 120 60 120 480 {lab=VSS}
N 60 480 120 480 {lab=VSS}
N 120 480 300 480 {lab=VSS}
N 300 480 400 480 {lab=VSS}
N 400 480 500 480 {lab=VSS}
N 500 480 600 480 {lab=VSS}
N 600 480 700 480 {lab=VSS}
N 700 480 800 480 {lab=VSS}
N 800 480 900 480 {lab=VSS}
N 900 480 1000 480 {lab=VSS}
N 300 440 300 480 {lab=VSS}
N 400 440 400 480 {lab=VSS}
N 500 440 500 480 {lab=VSS}
N 600 440 600 480 {lab=VSS}
N 700 440 700 480 {lab=VSS}
N 800 440 800 480 {lab=VSS}
N 900 440 900 480 {lab=VSS}
N 1000 440 1000 480 {lab=VSS}
C {devices/iopin.sym} 60 0 0 1 {name=p1 lab=A}
C {devices/iopin.sym} 1200 420 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 60 480 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 0 1 1 {name=R1
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 0 1 1 {name=R2
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 0 1 1 {name=R3
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 500 0 1 1 {name=R4
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 0 1 1 {name=R5
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 700 0 1 1 {name=R6
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 0 1 1 {name=R7
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 900 0 1 1 {name=R8
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 0 1 1 {name=R9
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 120 3 1 {name=R10
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 900 120 3 1 {name=R11
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 120 3 1 {name=R12
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 700 120 3 1 {name=R13
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 120 3 1 {name=R14
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 500 120 3 1 {name=R15
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 120 3 1 {name=R16
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 120 3 1 {name=R17
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 300 420 1 1 {name=R18
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 420 1 1 {name=R19
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 500 420 1 1 {name=R20
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 420 1 1 {name=R21
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 700 420 1 1 {name=R22
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 420 1 1 {name=R23
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 900 420 1 1 {name=R24
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1000 420 1 1 {name=R25
L=14.3
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
