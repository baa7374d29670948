* operating-point guard shared by the benches
* A failed operating point falls back to a transient one with the ramps at zero, and a Newton
* overshoot can settle in a false state, so a bench prints its figure only when op_ok holds:
* A3 keeps its summing node X within 100 mV of VREF, VREF stands above 0.45 VDD and OUT lies
* between the rails. The AC and noise benches apply it to their operating point, the transient
* benches to the averages of their settled window.
.control
define op_ok(xnode, ref, supply, output) abs(xnode - ref) lt 0.1 and ref gt 0.45*supply and output gt 0 and output lt supply
.endc
