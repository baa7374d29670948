* operating-point guard shared by the benches
* A Newton overshoot can settle in a false state on the branch where the kit's res_xhigh_po body
* turns negative, so a bench prints its figure only when op_ok holds:
* A3 keeps its summing node X within 100 mV of VREF, VREF stands above 0.45 VDD and OUT lies
* between the rails. The AC and noise benches apply it to their operating point, the transient
* benches to the averages of their settled window.
* op_live adds that the circuit draws between 0 and 20 uA from VDD: the trap states seen either
* returned milliamperes to the supply or drew 34 uA, with X and OUT in range in one of them.
* op_follow adds that each buffer's output (OUT1, OUT2) lies within 50 mV of its input (INP, INN),
* because a trapped state with both buffers dead can keep X, OUT and the supply current in range.
.control
define op_ok(xnode, ref, supply, output) abs(xnode - ref) lt 0.1 and ref gt 0.45*supply and output gt 0 and output lt supply
define op_live(drawn) drawn gt 0 and drawn lt 20e-6
define op_follow(out1, in1, out2, in2) abs(out1 - in1) lt 0.05 and abs(out2 - in2) lt 0.05
.endc
