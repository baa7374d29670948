.subckt ingmir_r2_segment A B VSS
* 25 units of 21 kohm in series
XR1 A n1 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit of R1 and R2, 21 kohm, 530 kohm per segment
XR2 n1 n2 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR3 n2 n3 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR4 n3 n4 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR5 n4 n5 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR6 n5 n6 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR7 n6 n7 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR8 n7 n8 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR9 n8 n9 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR10 n9 n10 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR11 n10 n11 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR12 n11 n12 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR13 n12 n13 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR14 n13 n14 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR15 n14 n15 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR16 n15 n16 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR17 n16 n17 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR18 n17 n18 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR19 n18 n19 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR20 n19 n20 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR21 n20 n21 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR22 n21 n22 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR23 n22 n23 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR24 n23 n24 VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
XR25 n24 B VSS sky130_fd_pr__res_xhigh_po_1p41 L=14.3 ; unit
.ends
