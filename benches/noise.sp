* ingmir input-referred noise, 0.5 to 150 Hz, code 10, 1 kohm in both leads
.include ../spice/ingmir.spice
.include rig.sp
.include steady.sp
.include opguard.sp
* the R2 copies take the leaf's own netlist, because the extracted A3 is flat and has no segment inside
.include ../build/xschem/ingmir_r2_segment.spice

vdp ep cm dc 0 ac 1
rleadp ep inp 1k
rleadn cm inn 1k
vg0 g0s 0 0
vg1 g1s 0 {vdd}
xdut vdd 0 inp inn vref ibias g0 g1 out ingmir

* copies of R1 and the 40 dB part of the R2 string, to size the body noise that the kit's resistor model leaves out
* R1 is written as the kit resistor it is drawn with, because the extracted core is flat and has no ingmir_r1 inside
vrsense rtop 0 dc 0 ac 1
xr1copy rtop 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=28.6
vr2sense r2top 0 dc 0 ac 1
xr2copy1 r2top r2a 0 ingmir_r2_segment
xr2copy2 r2a r2b 0 ingmir_r2_segment
xr2copy3 r2b r2c 0 ingmir_r2_segment
xr2copy4 r2c 0 0 ingmir_r2_segment

.control
* the figure is printed only when the operating point passes the guard (opguard.sp)
* the operating point comes from source stepping (steady.sp). One that ends off the guard is sought
* again by a ramp in time, then both ways with steps four times shorter, and the noise analysis
* that follows repeats the method that held, each from a reset circuit
set settled = 0
foreach step 2u 0.5u
  foreach sourcestep 1 0
    if $settled eq 0
      reset
      optran 0 0 $sourcestep $step 3m 1m
      op
      let ok = op_ok(v(xdut.x), v(vref), v(vdd), v(out)) and op_live(-i(vdd)) and op_follow(v(xdut.out1), v(inp), v(xdut.out2), v(inn))
      set settled = "$&ok"
      set held_source = $sourcestep
      set held_step = $step
    end
  end
end
* the copies are measured in a 1 Hz ac run: at the end of the transient operating point the
* 100-unit string still carried 0.4 % less than its dc current
reset
optran 0 0 $held_source $held_step 3m 1m
ac lin 1 1 1
let r1 = -1/real(i(vrsense))
let r2 = -1/real(i(vr2sense))
set r1_ohm = "$&r1"
set r2_ohm = "$&r2"
reset
optran 0 0 $held_source $held_step 3m 1m
noise v(out,vref) vdp lin 300 0.5 150 1
* plots are numbered across analyses, so an operating point found on a retry moves their names;
* the integrated noise is the current plot here and the spectra lie in the plot before it

* the resistor bodies are noiseless in ngspice, so their thermal noise is scaled from the 1 kohm lead
* R1 sits across the input, R2 is referred back through the gain 2 R2/R1
let lead = inoise_total_rleadn
let added = lead^2*($r1_ohm/1000 + $r1_ohm^2/(4*$r2_ohm*1000))
let vn = 1e6*sqrt(inoise_total^2 + added)
let vn_sim = 1e6*inoise_total
let vn_resistors = 1e6*sqrt(added)
if $settled
  echo "vn_uv = $&vn"
end
echo "vn_simulated_uv = $&vn_sim"
echo "vn_resistor_bodies_uv = $&vn_resistors"
echo "r1_ohm = $r1_ohm"
echo "r2_40db_ohm = $r2_ohm"

* input-referred density for the datasheet: the resistor bodies are white, so their share of the
* total is spread evenly over the swept band, 0.5 to 150 Hz
set body_total = "$&added"
setplot previous
let band = vecmax(frequency) - vecmin(frequency)
let inoise_density = sqrt(inoise_spectrum^2 + $body_total/band)
if $settled
  wrdata noise_density.dat inoise_density
end
.endc
.end
