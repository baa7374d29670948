* netlist writer cases in sky130_fd_sc_hd cells

.subckt sample VDD VSS A B Y YB
xnor A B VSS VSS VDD VDD
+ Y sky130_fd_sc_hd__nor2_1
xinv Y VSS VSS VDD VDD YB sky130_fd_sc_hd__inv_1 ; output inverter
.ends

.subckt inner_net VDD VSS A Y
xfirst A VSS VSS VDD VDD mid sky130_fd_sc_hd__inv_1
xsecond mid VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1
.ends

.subckt swapped_supply VDD VSS A Y
xinv A VDD VSS VDD VSS Y sky130_fd_sc_hd__inv_1
.ends

.subckt wrong_kit VDD VSS A Y
xinv A VSS VSS VDD VDD Y nokit__inv_1
.ends

.subckt missing_node VDD VSS A Y
xinv A VSS VSS VDD Y sky130_fd_sc_hd__inv_1
.ends

.subckt two_drivers VDD VSS A Y
xfirst A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1
xsecond A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1
.ends

.subckt floating_net VDD VSS A Y
xinv A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1
xdangling A VSS VSS VDD VDD unused sky130_fd_sc_hd__inv_1
.ends
