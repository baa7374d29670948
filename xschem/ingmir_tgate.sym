v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -50 80 -50 80 50 -80 50 -80 -50 {}
L 7 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=A dir=inout}
T {A} 75 -36 0 1 0.2 0.2 {}
L 7 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=B dir=inout}
T {B} 75 -16 0 1 0.2 0.2 {}
L 7 -80 -30 -100 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=EN dir=in}
T {EN} -75 -36 0 0 0.2 0.2 {}
L 7 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ENB dir=in}
T {ENB} -75 -16 0 0 0.2 0.2 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=VDD dir=inout}
T {VDD} 75 4 0 1 0.2 0.2 {}
L 7 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=VSS dir=inout}
T {VSS} 75 24 0 1 0.2 0.2 {}
T {@symname} -80 55 0 0 0.3 0.3 {}
T {@name} -80 -75 0 0 0.2 0.2 {}
