* Nodes that the benches' .nodeset lines name inside A3's R2 string, for the stand-ins:
* ngspice stops on a .nodeset of a node that does not exist.
.subckt stand_in_taps REF
rtap1 tap1 REF 1k
rtap2 tap2 REF 1k
rtap3 tap3 REF 1k
rtap4 tap4 REF 1k
.ends

.subckt stand_in_a3_holder REF
xa3 REF stand_in_taps
.ends
