* The cells of bench model
.include "/project/build/spice/ingmir_a3.spice"
.include "/project/build/spice/ingmir_bias.spice"
* ingmir_core, extracted by Magic
.subckt ingmir_core VDD VSS
.ends
