* ingmir: top level with estimated wire loads
* ingmir_open brings out the loop nodes for the stability bench, and the copy lines apart from
* X and the turn-round mirror input for the model's ammeters; ingmir closes the loops and joins them

.subckt ingmir_open VDD VSS INP INN VREF IBIAS G0 G1 OUT OUT1 FB1 OUT2 FB2 X XG COPY1 MIRIN COPY2
xcore VDD VSS INP INN OUT1 FB1 OUT2 FB2 COPY1 COPY2 IBIAS vcasp vcasn ingmir_core
xa3 VDD VSS VREF X XG OUT MIRIN G0 G1 IBIAS vcasn ingmir_a3
xbias VDD VSS IBIAS vcasp vcasn ingmir_bias

* wire loads, about 0.1 fF/um of metal 2 over the routes expected between blocks; every net
* inside the core, A3 and the bias block comes from their extractions
cwinp INP VSS 20f
cwinn INN VSS 20f
cwcopy1 COPY1 VSS 40f
cwx X VSS 40f
cwout OUT VSS 30f
cwvref VREF VSS 30f
cwibias IBIAS VSS 60f
cwvcasp vcasp VSS 40f
cwvcasn vcasn VSS 30f
cwg0 G0 VSS 20f
cwg1 G1 VSS 20f
.ends

.subckt ingmir VDD VSS INP INN VREF IBIAS G0 G1 OUT
xtop VDD VSS INP INN VREF IBIAS G0 G1 OUT out1 out1 out2 out2 x x copy1 copy1 x ingmir_open
.ends
