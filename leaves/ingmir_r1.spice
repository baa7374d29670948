.subckt ingmir_r1 A B VSS
* two units of the R2 string
XR1 A m VSS sky130_fd_pr__res_xhigh_po W=1 L=10 ; 20 kohm unit, shared with the R2 segments for ratio matching
XR2 m B VSS sky130_fd_pr__res_xhigh_po W=1 L=10 ; second unit, 40 kohm in all
.ends
