.subckt ingmir_tgate A B EN ENB VDD VSS
* transmission gate
XMN1 A EN B VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ; lvt for drive at VREF, under 5 kohm with the pmos
XMP1 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ; shortest lvt pmos in the models
.ends
