* ingmir input-referred noise, 0.5 to 150 Hz, code 10, 1 kohm in both leads
.include ../spice/ingmir.spice
.include rig.sp
.include opguard.sp
.include nodeset.sp

vdp ep cm dc 0 ac 1
rleadp ep inp 1k
rleadn cm inn 1k
vg0 g0s 0 0
vg1 g1s 0 {vdd}
xdut vdd 0 inp inn vref ibias g0 g1 out ingmir

* copies of R1 and the 40 dB part of the R2 string, to size the body noise that the kit's resistor model leaves out
vrsense rtop 0 0.1
xr1copy rtop 0 0 ingmir_r1
vr2sense r2top 0 0.1
xr2copy1 r2top r2a 0 ingmir_r2_segment
xr2copy2 r2a r2b 0 ingmir_r2_segment
xr2copy3 r2b r2c 0 ingmir_r2_segment
xr2copy4 r2c 0 0 ingmir_r2_segment

.control
* the figure is printed only when the operating point passes op_ok (opguard.sp)
op
let ok = op_ok(v(xdut.x), v(vref), v(vdd), v(out))
let r1 = -0.1/i(vrsense)
let r2 = -0.1/i(vr2sense)
noise v(out,vref) vdp dec 20 0.5 150 1
setplot noise2

* the resistor bodies are noiseless in ngspice, so their thermal noise is scaled from the 1 kohm lead
* R1 sits across the input, R2 is referred back through the gain 2 R2/R1
let lead = inoise_total_rleadn
let added = lead^2*(op1.r1/1000 + op1.r1^2/(4*op1.r2*1000))
let vn = 1e6*sqrt(inoise_total^2 + added)
let vn_sim = 1e6*inoise_total
let vn_resistors = 1e6*sqrt(added)
if op1.ok
  echo "vn_uv = $&vn"
end
echo "vn_simulated_uv = $&vn_sim"
echo "vn_resistor_bodies_uv = $&vn_resistors"
echo "r1_ohm = $&op1.r1"
echo "r2_40db_ohm = $&op1.r2"
.endc
.end
