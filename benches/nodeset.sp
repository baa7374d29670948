* operating-point guesses for the ingmir instance xdut
* with the kit's res_xhigh_po, source stepping alone reaches unphysical points in some mismatch samples
* (OUT above VDD and current flowing back into the supply), so the summing node, the string and the
* outputs are started at their nominal levels
.nodeset v(out)={vdd/2} v(xdut.x)={vdd/2} v(xdut.out1)={vcm} v(xdut.out2)={vcm}
.nodeset v(xdut.xtop.xa3.tap1)={vdd/2} v(xdut.xtop.xa3.tap2)={vdd/2} v(xdut.xtop.xa3.tap3)={vdd/2} v(xdut.xtop.xa3.tap4)={vdd/2}
