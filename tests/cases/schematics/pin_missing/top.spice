* case top level: instantiates case_cell with nets named as its ports
.subckt case_top A B VSS
xcase A B VSS case_cell
.ends
