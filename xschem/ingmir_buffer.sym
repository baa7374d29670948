v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
L 7 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VDD dir=inout}
T {VDD} 75 -46 0 1 0.2 0.2 {}
L 7 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VSS dir=inout}
T {VSS} 75 -26 0 1 0.2 0.2 {}
L 7 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
T {INP} -75 -46 0 0 0.2 0.2 {}
L 7 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=FB dir=in}
T {FB} -75 -26 0 0 0.2 0.2 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=inout}
T {OUT} 75 -6 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=COPY dir=inout}
T {COPY} 75 14 0 1 0.2 0.2 {}
L 7 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBN dir=in}
T {VBN} -75 -6 0 0 0.2 0.2 {}
L 7 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VCASP dir=in}
T {VCASP} -75 14 0 0 0.2 0.2 {}
L 7 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VCASN dir=in}
T {VCASN} -75 34 0 0 0.2 0.2 {}
T {@symname} -80 65 0 0 0.3 0.3 {}
T {@name} -80 -85 0 0 0.2 0.2 {}
