.subckt ingmir_r1 A B VSS
* one resistor of two r2 unit lengths
XR1 A B VSS sky130_fd_pr__res_xhigh_po_1p41 L=28.6 ; 42 kohm, the width and twice the length of an R2 unit, drawn whole because a node between two units falls on the res_xhigh_po trap at power-up
.ends
