* ingmir_core: buffers A1 and A2 with R1, the drawn core
* the feedback gates FB1 and FB2 are ports so that the stability bench can open the buffer loops

.subckt ingmir_core VDD VSS INP INN OUT1 FB1 OUT2 FB2 COPY1 COPY2 IBIAS VCASP VCASN
xa1 VDD VSS INP FB1 OUT1 COPY1 IBIAS VCASP VCASN ingmir_buffer
xa2 VDD VSS INN FB2 OUT2 COPY2 IBIAS VCASP VCASN ingmir_buffer
xr1 OUT1 OUT2 VSS ingmir_r1
.ends
