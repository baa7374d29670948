* ingmir_decoder: gain code to one-hot tap enables
* en28 is NOR(en34, en40), so exactly one tap is on for every code

.subckt ingmir_decoder VDD VSS G0 G1 EN28 EN28B EN34 EN34B EN40 EN40B
xg0b G0 VSS VSS VDD VDD g0b sky130_fd_sc_hd__inv_1
xen40b G1 VSS VSS VDD VDD EN40B sky130_fd_sc_hd__inv_1
xen40 EN40B VSS VSS VDD VDD EN40 sky130_fd_sc_hd__inv_1
xen34 G1 g0b VSS VSS VDD VDD EN34 sky130_fd_sc_hd__nor2_1
xen34b EN34 VSS VSS VDD VDD EN34B sky130_fd_sc_hd__inv_1
xen28 EN34 EN40 VSS VSS VDD VDD EN28 sky130_fd_sc_hd__nor2_1
xen28b EN28 VSS VSS VDD VDD EN28B sky130_fd_sc_hd__inv_1
.ends
