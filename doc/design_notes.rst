Design notes
============

Each entry is a failure met while the design was built, with its cause and its fix. Figures
are schematic figures from ngspice runs at the corner named, unless an entry says that they
come from the extracted core.

Bias units that do not scale with fingers
-----------------------------------------

A tail drawn as W = 5 um in five fingers of 1 um carried 0.39 uA from the 100 nA
reference unit (W = 1 um, L = 8 um) at tt instead of 0.5 uA, and one 5 um finger carried
0.69 uA. The continuous models do not scale narrow nfet_01v8 devices linearly with W or
with nf. The current sources are now single fingers whose widths were set by simulation
(3.8 um for 0.5 uA, 1.7 um for 0.2 uA, 9.6 um for 1.4 uA). The two buffers' tails and
sinks are still equal devices, which is what the matching needs.

Copy ratio low by 2.6 %
-----------------------

The copy's drain sat about 0.35 V below VDD under its cascode while the driver's drain
was the buffer output near VCM, so the copy carried 2.6 % less than the driver at tt and
more at ff_hot. The driver now has a cascode on the same VCASP line as the copy, so both
see the same drain voltage and the ratio is within 0.1 % at tt.

Buffer gain loss at ff_hot
--------------------------

The differential loop gain of each buffer into R1/2 fell to about 12 at ff_hot, a 7.5 %
loss of the 40 dB gain. A two-device stack in the mirror load made it worse (gain down to
0.89), because the load's source-gate voltage then exceeded the drain voltage left by the
driver and the output side of the mirror went into triode. The fix is a single L = 20 um
load at W = 8 um, a driver at W = L = 8 um, and stacked input devices for output
resistance. The buffer transfer into R1 is 0.975 at tt and 0.96 at ff_hot.

False operating point at ss_hot
-------------------------------

With the kit's res_xhigh_po, ngspice's dynamic gmin stepping converged at ss_hot to a
point with X at 2.47 V, OUT at -1.1 V and 2.9 mA flowing back into VDD, a solution no
real circuit has. The operating point is now found by source stepping
(``options = "gminsteps=0"`` in the sign-off configuration), which finds X at VREF at every
corner.

False states in the supply ramp
-------------------------------

In one mismatch sample at tt the offset bench settled with OUT at -0.94 V, a state no
silicon can reach. The bench then held VREF and the input common mode at their final values
while VDD ramped from zero. The rig was changed to ramp VREF and the common mode with the
supply over the same 100 us, and that sample settled at 62 mV of offset.

That was not the whole cause. After the buffers and sinks were redesigned, the ``offset``
bench of ``signoff sim signoff/ingmir.toml offset`` (schematic) again missed the 0.25 V
limit in one sample of each slow corner: 1.79 V at ss_cold_cmhigh (sample 9), 2.04 V at
ss_cold_cmlow (sample 1) and 1.99 V at ss_hot (sample 20). In sample 9 at ss_cold_cmhigh
OUT fell to -0.98 V about 65 us into the ramp, X to -0.79 V, one tap of the R2 string
read 3.27 V and the next 4.6e8 V, and 3 mA flowed back into VDD. The kit's res_xhigh_po
body is ``rbody*(1.1228 - 0.1228*sqrt(1 + (k*V)^2))`` with k near 0.125 per volt for a
W = 1 um, L = 10 um unit, so the body turns negative, a source of energy, above about
73 V across a unit. One Newton overshoot during a long time step put the transient on
that branch, and it stayed there. It is the same model trap as the false operating point
at ss_hot above, not a latch-up.

Fix: the rig's ramps are written as 50 segments of 2 us. Each corner is a breakpoint, so
the time step stays short while the circuit wakes up. The same sample then settles at
0.123 V in 6.9 s of run time (a limit of 5 us on the step gave the same 0.123 V in 21 s,
1 us in 88 s). With the new rig, ``signoff sim signoff/ingmir.toml offset`` (schematic,
20 samples at each of the five corners) gave a worst offset of 0.179 V at ss_hot
(sample 16), and no sample outside the limit.

Turn-round mirror out of saturation
-----------------------------------

The turn-round mirror's drains sat at 0.14 V at tt, because the cascode (W = 4 um,
L = 1 um) needed most of the 0.73 V cascode bias. The cascodes are now W = 8 um and
L = 0.5 um, which leaves about 0.19 V across the mirror devices at tt.

Buffer phase margin in the common-mode loop
-------------------------------------------

With a nulling resistor of about 106 kohm (close to 1/gm of the driver) the common-mode
loop of the buffers had 47 degrees of margin at tt, with a crossover of 66 kHz, while the
differential loop, whose output R1/2 loads, had 87 degrees. The output node of the
common-mode loop carries the large feedback gate, so its pole is low. A 210 kohm resistor
puts the left-half-plane zero near that pole, and the common-mode margin became 78 degrees
at tt.

Single-buffer probe against the common-mode probe
-------------------------------------------------

A probe in one buffer with the other loop closed sees R1 to a low-impedance node and reads
like the differential loop (87 to 90 degrees at tt in the runs above). The common-mode
loop, with no current in R1, is the worse one, so the stability bench prints the smaller
of the two margins from the in-phase and antiphase injections.

Bench codes that did not change
-------------------------------

The first bandwidth and stability benches changed the gain code with ``alter`` of a
source whose value was ``{vdd}``. Inside ``.control`` that left the code at 00, so the
three bandwidths read equal. The code is now a parameter changed by ``alterparam`` and
``reset``, and the loop probes are set again after each ``reset``.

Resistor bodies are silent in .noise
------------------------------------

The kit's res_xhigh_po body is a behavioural resistor, and in the noise run only its heads
make noise. The noise bench measures R1 and the 40 dB string on copies of the real cells
and adds their thermal noise, scaled from the 1 kohm lead at the same temperature. At tt
this adds 0.32 uVrms (root-sum-square) to the simulated 4.88 uVrms.

A bias diode outside the model bins
-----------------------------------

An nfet_01v8 of W = 0.42 um and L = 20 um stopped ngspice at ss with a negative Pclm in its
model bin. The NMOS cascode bias diode is W = 0.5 um.

Gain pins left open
-------------------

A transient run at tt (schematic) with G0 and G1 open and 5 mVpp at 40 Hz on the inputs
settled with both pins at 0 V through the pull-downs, en28 asserted, OUT swinging
0.122 Vpp about 0.902 V (27.8 dB) and 5.0 uA drawn from VDD with the bias current. The
deck was a one-off run outside CI.

Stability bench on a transient operating point
----------------------------------------------

The first full ``signoff run signoff/ingmir.toml`` after the supply-ramp fix above gave no
stability figure at ss_cold_cmlow (schematic). At code 10, source stepping failed to find
the operating point, and ngspice fell back to a transient operating point in which every
ramped source stood at its time-zero value, so VREF, X and OUT sat at 0 V and the A3 loop
gain never crossed 0 dB. The bench had start guesses on both sides of each loop probe. With
one guess per probe, on the amplifier side as in the closed-loop benches, source stepping
converges at every code and corner. ``signoff sim signoff/ingmir.toml stability``
(schematic) then gave a worst buffer margin of 61.3 degrees (common-mode loop, ff_hot) and
a worst A3 margin of 86.3 degrees (code 10, ff_hot).

Noise over the limit at ss_hot
------------------------------

The first cut missed the noise limit at ss_hot. ``signoff sim signoff/ingmir.toml noise``
on its leaves (schematic) gave 4.77 uVrms at tt and 5.27 uVrms at ss_hot against 5 uVrms.
The current of each buffer's sink must come from its driver, so the sink's noise current
reaches X through the copies one for one, and the first-cut sinks (W = 3.8 um, L = 8 um on
the tail's bias line) ran in moderate inversion with a high gm for their 0.5 uA. The sinks
are now two stacked W = 5 um, L = 20 um devices on the VCASN line, with lvt cascodes so that
the longer devices keep their drain voltage, and the turn-round mirror got the same stacks.
The buffer input pair and its load became self-cascoded pairs (a long lower device for gm,
offset and flicker noise, a wide upper device as cascode) to keep the first-stage gain. The
same bench then gave 4.47 uVrms at tt and 4.71 uVrms at ss_hot, and the worst CMRR of
``signoff sim signoff/ingmir.toml cmrr`` moved from 80.7 dB to 79.4 dB (ss_cold_cmlow).

Operating-point options
-----------------------

The sign-off configuration runs ngspice with ``noopiter gminsteps=0 rshunt=1e12``: no
direct Newton solve, no gmin stepping, straight to source stepping, and 1 Tohm from every
node to ground. With ``gminsteps=0`` alone, ``signoff sim`` of every bench on the present
leaves (schematic) passed all rows but two: three CMRR samples (tt sample 14, ss_cold_cmlow
samples 9 and 14) stopped with the res_xhigh_po body evaluated at 1.5e154 V, and the
offset of ss_hot sample 8 settled at 0.71 V with OUT at 0.10 V. The CMRR failures are the
model trap described above. The offset sample also pulled 0.9 uA through the 1 kohm VREF
resistor, whose node drives only gates, so it is taken for the same trap, but it was not
traced further. Each 1 Tohm shunt carries at most 2 pA, far below any current in the design.

Figures from a false operating point
------------------------------------

The AC and noise benches printed their figures from whatever operating point ngspice
settled on. A trial rig that drove the supply, the reference and the common mode from one
ramp source through three voltage-controlled sources settled, in ``signoff sim
signoff/ingmir.toml cmrr --corner tt`` (schematic), at tt sample 11 on X = 2.66 V and OUT =
-1.05 V with VREF at 0.90 V: source stepping had ended on the res_xhigh_po trap described
above. With the rig's three separate sources, the same sample settles at X = 0.891 V and
CMRR 95.1 dB. The trial rig was dropped. The gain, cmrr, bandwidth, noise and stability
benches now run ``op`` first and print their figure only when the one guard in
``benches/opguard.sp`` holds: A3 holds X within 100 mV of VREF, VREF stands above 0.45 VDD and OUT lies between the rails, so a false state leaves
the row unmeasured, which fails it, instead of giving a number. The bandwidth and stability
benches check each gain code's operating point, keep the flags as ngspice variables (the op
plots are not numbered in order: the stability bench's second op landed in a plot named
op3) and take the worst of their figures with ``vecmin``. The whole ``signoff run
signoff/ingmir.toml`` after this change (schematic, 2026-12-25) measured every row at every
corner it names; bandwidth_min moved from 5418.4 Hz to 5420.6 Hz and the phase margins by
less than 0.01 degrees. Each AC run now follows an explicit ``op``; that this moved the
converged point slightly is a guess, not traced.

The transient benches had no such guard. ``idd`` and ``offset`` now average X, VREF, VDD
and OUT over their settled windows and print their figure only when the same guard holds;
``thd`` and ``function`` write the data file for their post scripts only then, so a false
settled state leaves those rows unmeasured too. ``function`` first checked only its last
window (code 11), so a false state at an earlier code that the circuit left again would have
gone unseen; it now checks the average of each code's window, and a stand-in test with X
off VREF before 100 ms only shows that no data file is written. ``signoff sim
signoff/ingmir.toml function --corner tt`` (schematic, 2026-12-25) then gave the same
gain error, 0.0795 dB, with X within 1.9 mV of VREF in all four windows. ``signoff sim`` of all nine benches at tt
(schematic, 2026-12-25) gave the same figures after the change. One limit stays: the AC
benches test the ``op`` they run first, and ngspice's ``ac`` and ``noise`` compute their
own operating point with the same options; that both land on the same point was not
traced.

A failed measurement dropped out of the worst pick
--------------------------------------------------

The bandwidth and stability benches gather their per-code figures with ``compose`` and
take the worst with ``vecmin``. A ``meas`` that fails (no -3 dB edge, no 0 dB crossing)
leaves its vector undefined, and ``compose`` silently left it out, so the benches printed a
worst figure over the codes that were measured. The stand-in tests in
``tests/test_bench_measures.py`` found it: with the loop gain at code 01 held below 0 dB the
stability bench still printed an A3 margin. Both benches now count the figures gathered
(three bandwidths; two buffer and three A3 margins) and print no worst figure unless every
one is there. ``signoff sim signoff/ingmir.toml bandwidth --corner tt`` and ``stability
--corner tt`` (schematic, 2026-12-25) gave bw_min 6212.2 Hz and margins of 83.06 and
87.36 degrees, as before.

CMRR led by each buffer's own rejection
---------------------------------------

In the first cut the worst CMRR sample was the same seed at every corner, and at ss and
0 C it lost 6.1 dB when the common mode fell from 1.0 to 0.8 V (sample 9: 85.46 dB at
ss_cold_cmhigh, 79.37 dB at ss_cold_cmlow). The contributions of the device groups were
measured on that sample with ``analysis/contributions.py --figure cmrr``. It reruns one sample's deck
from ``signoff sim signoff/ingmir.toml cmrr --corner CORNER --samples 20`` with the mismatch
of every device outside one group shrunk a million times. The kit draws each device's
threshold mismatch as AGAUSS(0,1,1)/sqrt(l·w·mult) and mult scales nothing else in its
device subcircuits, so mult = 1e12 silences a device while every other draw keeps its value.
The figure of a group is the CMRR with that group's mismatch alone, and its share is its
common-mode gain over that of the whole sample. Shares add as phasors, not as numbers.
"No device" is the term at no mismatch, set by the unbalanced electrode and the input
capacitance.

.. list-table:: First cut, sample 9 (schematic)
   :header-rows: 1

   * - Mismatch in
     - ss_cold_cmhigh (dB)
     - share
     - ss_cold_cmlow (dB)
     - share
   * - every device
     - 85.46
     - 1.000
     - 79.37
     - 1.000
   * - no device
     - 98.08
     - 0.241
     - 97.49
     - 0.128
   * - input pairs, lower devices
     - 96.57
     - 0.286
     - 95.49
     - 0.161
   * - input pairs, upper devices
     - 95.55
     - 0.322
     - 94.47
     - 0.181
   * - loads, lower devices
     - 84.40
     - 1.163
     - 78.47
     - 1.143
   * - loads, upper devices
     - 98.55
     - 0.228
     - 97.75
     - 0.124
   * - tails
     - 95.51
     - 0.324
     - 95.02
     - 0.170
   * - drivers and copies
     - 97.92
     - 0.242
     - 97.30
     - 0.129
   * - sinks
     - 97.98
     - 0.244
     - 97.38
     - 0.130
   * - Miller capacitors and nulling resistors
     - 98.11
     - 0.240
     - 97.52
     - 0.127
   * - turn-round mirror
     - 98.08
     - 0.241
     - 97.49
     - 0.128

The threshold mismatch of the long lower devices of the mirror loads (pfet_01v8_lvt, W = 8 um,
L = 20 um) set the figure alone, and nothing else came within 10 dB of it. The input pair's
bulk sat on VSS, so its slope factor, and with it the pair's gm/I, moved with the common
mode. The load mismatch turns a change of gm/I or of tail current into an input-referred
error inside each buffer, and A1 and A2 make independent errors.

Two changes that did not help enough were tried on the first cut and dropped:

* A tail of W = 9.5 um, L = 20 um in place of W = 3.8 um, L = 8 um gave 80.8 dB at
  ss_cold_cmlow (20 samples), against 80.9 dB for the load change below alone.
* The lower load devices as two stacked W = 16 um, L = 20 um devices (four times the area
  at the same W/L) gave 80.9 dB at ss_cold_cmlow, 85.9 dB at ss_cold_cmhigh and 84.1 dB at tt.

Fix: the input pair of each buffer sits in a deep n-well, and its p-well, the body of all
four devices, is tied to that buffer's tail. The body effect is gone, so gm/I no longer
follows the common mode, and the follower bootstraps the gate-to-body capacitance, which
raises the term at no mismatch from about 98 dB to about 120 dB. The loads are unchanged.
On the final schematic the same method gives:

.. list-table:: Final schematic, worst samples of ``signoff sim signoff/ingmir.toml cmrr``
   :header-rows: 1

   * - Mismatch in
     - ss_cold_cmhigh s1 (dB)
     - share
     - ss_cold_cmlow s10 (dB)
     - share
     - tt s10 (dB)
     - share
   * - every device
     - 91.71
     - 1.000
     - 87.28
     - 1.000
     - 92.02
     - 1.000
   * - no device
     - 124.02
     - 0.024
     - 117.56
     - 0.031
     - 127.62
     - 0.017
   * - input pairs, lower devices
     - 100.18
     - 0.377
     - 100.09
     - 0.230
     - 102.57
     - 0.298
   * - input pairs, upper devices
     - 97.41
     - 0.519
     - 124.79
     - 0.013
     - 123.78
     - 0.026
   * - loads, lower devices
     - 126.74
     - 0.018
     - 89.72
     - 0.757
     - 95.46
     - 0.675
   * - loads, upper devices
     - 108.20
     - 0.150
     - 112.50
     - 0.055
     - 120.66
     - 0.037
   * - tails
     - 104.73
     - 0.224
     - 116.66
     - 0.034
     - 117.78
     - 0.052
   * - drivers and copies
     - 125.65
     - 0.020
     - 120.21
     - 0.023
     - 120.95
     - 0.036
   * - sinks
     - 120.09
     - 0.038
     - 119.11
     - 0.026
     - 127.39
     - 0.017
   * - Miller capacitors and nulling resistors
     - 123.95
     - 0.024
     - 124.67
     - 0.014
     - 130.83
     - 0.012
   * - turn-round mirror
     - 124.98
     - 0.022
     - 128.87
     - 0.008
     - 131.11
     - 0.011

The worst sample at ss_cold_cmlow is still led by the lower load devices, and it still loses
4.9 dB between the two common modes (sample 10: 92.23 dB at 1.0 V, 87.28 dB at 0.8 V).
Sample 1, led by the input pairs and the tails, loses nothing (91.71 and 91.77 dB). The
worst samples of 20 on the schematic went from 79.37 to 87.28 dB (ss_cold_cmlow), 85.16 to
91.71 dB (ss_cold_cmhigh) and 83.30 to 92.02 dB (tt). ``signoff sim signoff/ingmir.toml
noise --schematic`` then gave 4.48 uVrms at tt and 4.76 uVrms at ss_hot, and the supply
current at tt was 5.25 uA.

Attempts on cmrr_typical_stretch
--------------------------------

The stretch row asks for 90 dB of CMRR at 50 Hz in every tt mismatch sample. It is printed
and does not gate.

* Attempt 1, the first cut: 83.3 dB at tt sample 9 in the CI run of ``signoff run
  signoff/ingmir.toml`` (schematic), 8 of 20 samples below 90 dB, median 91.8 dB.
* Attempt 2, the lower load devices stacked at four times the area: 84.1 dB at tt (20
  samples, ``signoff sim``, schematic). Not kept.
* Attempt 3, the input pairs in deep n-wells with their bodies on the tails: 92.0 dB at tt
  on the schematic (20 samples, ``signoff sim``). Kept. The figure on the extracted core is
  in the README.

The row was met on the extracted core from issue 5 on (91.58 dB at tt in the clean-clone run
of commit 039fef7). The clean-clone run of commit 7b77a33, after the offset and noise work
below, gave 86.77 dB at tt sample 18, and that of commit 806054f, after the first CMRR work
below, 87.68 dB at tt sample 3 with 17 of 20 samples at or above 90 dB, led by the tails.
With the larger tails the clean-clone run of commit 3d1c0c2 gives 95.13 dB at tt sample 8,
so the row is met again (section CMRR margin on the extracted core).

Buffer margin with the Miller capacitor's bottom plate on the output
--------------------------------------------------------------------

The Miller capacitor was written ``nz OUT``. The first terminal of a MIM is its top plate,
so the metal-3 bottom plate would have loaded the buffer output, the second pole of the
common-mode loop. The capacitor is now six units written ``OUT nz``, and until the core was
drawn 0.15 pF stood on OUT1 and OUT2 at the top level. With that load and the first cut's
210 kohm nulling resistor, ``signoff sim signoff/ingmir.toml stability`` (schematic) gave a
common-mode margin of 60.6 degrees at ff_hot (ugf 68 kHz) and 81.8 degrees at tt. The
nulling resistor is now about 280 kohm, which puts the left-half-plane zero lower. The same
bench then gave 74.8 degrees at ff_hot and 100 to 126 degrees at the other corners, with
the differential loop at 89 to 96 degrees. The large margins at the slow corners come from
the zero sitting below the crossover, which rises to 140 kHz at ss_cold_cmhigh.

A second operating point in the ac benches
------------------------------------------

With the input pairs moved into deep n-wells, ``signoff sim signoff/ingmir.toml cmrr``
(schematic) printed -4.8 dB at ss_hot sample 12 and 20.4 dB at ff_hot sample 14. The
bench's own ``op`` had passed the guard, but ngspice's ``ac`` found its operating point
again, starting from the state that the first one left, and source stepping from there ended
with OUT1 at -0.99 V and the buffers dead (differential gain 4e-7). A ``reset`` before
each analysis made the second point equal to the first, and both samples read 91 dB.

That was not the whole cause. In tt sample 17 the first operating point itself was false:
X, VREF and OUT were in range, so the guard passed it, but OUT1 and OUT2 stood at 3.11 V,
R1's midpoint at -2.7e9 V and 8 mA flowed back into VDD. This is the res_xhigh_po trap of
the entries above. Nodesets did not move source stepping off it. ``srcsteps=40`` mended that sample, but with
``srcsteps=100`` 20 of the 80 samples at the four other corners failed the guard.

Fix: the ac and noise benches drive the supply, the reference and the common mode from
plain dc sources (``benches/steady.sp``) and find their operating point by ngspice's
transient method, ``optran 0 0 0 2u 3m 1m``: a 1 ms ramp of every source and 3 ms in all.
Every analysis of a run then starts from the same point. With 5 us steps the ramp still fell
on the trap at ss_hot code 00 (OUT at 2.76 V). The guard gained a second test, ``op_live``:
the circuit must draw between 0 and 20 uA from VDD, because every trap state seen either
returned milliamperes to the supply or drew 34 uA. An operating point that fails the guard
is sought again by source stepping and then both ways with 0.5 us steps, and the analyses
that follow repeat the method that held. The transient benches run again once with steps
ten times shorter when their settled window fails the guard. A real state of the circuit
does not depend on the step or the method, so a latch-up would still fail every attempt.

A node between resistor units on the trap
-----------------------------------------

Three of the false states above sat on a node that only resistor bodies hold: R1's midpoint
between its two units (tt sample 17 at -2.7e9 V, an offset run at ss_hot sample 4 at 97 V
with OUT1 at 5.4 V and OUT2 at -2.6 V, and ss_hot sample 6 at 2.4e9 V), and tap 3 of the R2
string, which no switch uses (ss_hot sample 18 at 1.2e9 V). The first cut of the layout also
drew each nulling resistor as four units in series, which would have added three such
nodes on the floating nz side. Fix: R1 is one res_xhigh_po_1p41 of 28.6 um, the width and
twice the length of an R2 unit, so it matches the string in sheet and width. In the kit's
model it reads 42.29 kohm at tt against 42.34 kohm for two units (0.11 %), because the
length offset of the one pair of heads it saves partly cancels their resistance. Each nulling resistor is one
res_xhigh_po_0p69 of 88.9 um (about 280 kohm), drawn straight. The R2 string keeps its
units; its inner nodes are covered by the guard and the retries of the entry above.

Input pairs in two deep n-well islands
--------------------------------------

The body of each buffer's input pair is that buffer's tail, so the two pairs cannot share
one p-well, and the drawn core cannot interleave A1's pair with A2's in one array. Each pair
is a deep n-well island with an n-well ring on VDD, and the two islands are mirror images.
Inside an island the halves of the lower and the upper devices are common-centroid
(XMN5A XMN6A XMN6B XMN5B, dummies at both ends). The extraction puts 0.49 pF from each tail
to VDD (the p-well to deep n-well junction), equal in A1 and A2. Beside the six MIM units it
finds 440.1 fF from OUT to nz in A1 and 446.0 fF in A2, and 88.1 and 92.8 fF from nz to VSS,
because the two Miller arrays have one orientation rather than mirrored ones. The difference
is 0.06 % of the 10 pF Miller capacitance.

Crossings outside the locked corners
------------------------------------

The specification's ranges allow crossings that the five corners do not hold. A scratch
configuration outside the repository tree's committed files (build/crossings.toml, the
benches and netlists of signoff/ingmir.toml with the extracted core) was run once with
``signoff sim build/crossings.toml gain bandwidth stability noise idd thd cmrr offset`` on
2026-12-25, and cmrr and offset again with 20 samples at the two corners that the first
command left at one sample. Every row met its limit:

.. list-table:: Crossings (extracted core)
   :header-rows: 1

   * - Figure
     - ff, 1.62 V, 70 C, low passives, 1.0 V
     - ss, 1.62 V, 0 C, low passives, 0.8 V
     - ff, 1.98 V, 70 C, high passives, 1.0 V
   * - CMRR, worst of 20 (dB)
     - 92.83
     - 87.14
     - 92.82
   * - gain at 40 dB (dB)
     - 39.91
     - 39.98
     - 39.93
   * - offset, worst of 20 (V)
     - 0.163
     - 0.193
     - 0.184
   * - lowest bandwidth (Hz)
     - 5008
     - 7562
     - 4339
   * - noise, 0.5 to 150 Hz (uVrms)
     - 4.77
     - 4.26
     - 4.83
   * - THD at 40 Hz (%)
     - 0.056
     - 0.0025
     - 0.061
   * - buffer margin (deg)
     - 74.9
     - 91.2
     - 91.4
   * - A3 margin (deg)
     - 85.9
     - 86.7
     - 87.2
   * - supply current (uA)
     - 4.74
     - 5.73
     - 4.79

The supply current is printed at each crossing although its row names only tt. No block
stopped working, so no case was added as a row.

Resistor copies read from a transient operating point
-----------------------------------------------------

After the ac benches moved to the transient operating point, the noise bench read its R2
copy from that point as 2.1007 Mohm at tt (extracted core), 0.75 % below the 2.1166 Mohm
that a dc solution of the same 100-unit string gives, because the string had not settled
by the end of the 3 ms ramp. The noise figure moved by less than 0.01 %. The copies are now
measured in a 1 Hz ac run, and ``signoff sim signoff/ingmir.toml noise --corner tt`` prints
2.1167 Mohm.

Resistor sizes in LVS
---------------------

An earlier note here said that signoff's LVS compares transistor sizes but not resistor
bodies, and tests/test_layout_sizes.py held the layout script's R1, nulling resistor and MIM
sizes to the leaves. That was wrong: signoff's LVS compares the W and L of every resistor as
well, within 1%, so a resistor drawn at another size than its leaf fails LVS in
``signoff run signoff/ingmir_core.toml``. The test repeated that check in a weaker form
(it read the script's size table, not the extraction) and has been removed. A copy of the
committed tree with only the leaf's nulling resistor lengthened to L=100 failed
``signoff run signoff/ingmir_core.toml --only lvs`` with "xa1/XR1 is res_xhigh_po W=0.69 L=100
in the schematic and W=0.69 L=88.9 in the layout", and likewise for xa2.

Noise band that stopped at 140.9 Hz
-----------------------------------

The noise bench swept ``dec 20 0.5 150``, whose last point lies at 140.9 Hz, so vn_uv was
integrated from 0.5 to 140.9 Hz and not over the 0.5 to 150 Hz of noise_input. The sweep is
now ``lin 300 0.5 150``, whose points are 0.5 Hz apart and end at 150 Hz, and ngspice
integrates each interval as a power law. ``signoff sim signoff/ingmir.toml noise --corner
tt`` (extracted core) moved from 4.4776 to 4.5301 uVrms.

Gain-mismatch term taken with the loaded loop gain
--------------------------------------------------

The first model took the buffers' gain-mismatch term with each loop gain loaded by R1/2,
the gain that sets the differential signal. At tt (``signoff sim signoff/ingmir.toml model
--corner tt``, extracted core, no mismatch) that term read 107.4 dB, the residue of each
buffer's own rejection 107.6 dB in nearly the opposite phase, and their sum 132.4 dB against
127.6 dB for the transistors. In common mode R1 carries no current, so each buffer works
with its unloaded loop gain (118 dB at dc against 45 dB), and the loaded gains overstate the
conversion. The model now probes the loops in phase as well and takes the common-mode term
with those gains. The term is then 128.7 dB and each buffer's own residue 133.1 dB, and with
one gain for both the term is the usual ``(A1 + A2 + 2·A1·A2)/(2·|A1 - A2|)``, which the tests
hold it to. At the nominal sample the model's CMRR (132.5 dB) and the transistors'
(127.6 dB) both lie where the terms nearly cancel. The model is held to the transistors on
the gain alone.

Flicker noise fitted as 1/f
---------------------------

The first noise fit took each block's flicker density as F/f. The kit's flicker spectra fall
as f^-0.84 in the core at tt, so the fit was 34 % high at 0.5 Hz and 28 % low at 125 Hz, and
the model's noise read 4.19 uVrms against 4.39 uVrms integrated from the same spectrum on
its grid (0.5 to 125.6 Hz). The exponent is now fitted with the amplitude, as a straight line
in log-log through each block's flicker spectrum, and the white part is the mean of the
rest. The fitted densities then lie within 0.1 % of the simulated ones, and at tt the model
reads 4.5301 uVrms with R1 and R2 added, the same as the noise bench's 4.5301 uVrms.

Turn-round mirror 1.3 times as wide
-----------------------------------

The planted fault turn_round_wide_output draws XMN7 and XMN10, the output stack of A3's
turn-round mirror, at W = 6.5 um against 5 um. It is planted there rather than in CM2,
because the simulated CM2 comes from the core's layout, while the turn-round mirror stays a
schematic. The earlier fault drew the stack at twice the width: the two copies then no longer
cancelled their quiescent currents, the 0.5 uA left over drove OUT to the rail, the gain bench
printed no gain at four corners and the model bench stopped with no gain, so the fault moved
no figure of the model. At 1.3 times the operating point holds and the transistors' gain and
the model's move together. With the schematic A3 and the extracted core of the tree before
commit 423ff78, the gain bench read 41.28, 41.31, 41.31, 41.29 and 41.22 dB at tt,
ss_cold_cmhigh, ss_cold_cmlow, ss_hot and ff_hot, and the model (``signoff run
signoff/ingmir.toml --only =spec --items=model_gain_40db`` on a patched copy) read 41.27,
41.30, 41.30, 41.28 and 41.22 dB, with turn-round ratios of 1.323 to 1.329. gain_40db and
model_gain_40db both failed at every corner. The fault has two entries in
signoff/ingmir.toml, one for each row. In the clean-clone CI run of commit 3d1c0c2 its two
runs read 41.233 to 41.325 dB for gain_40db and 41.236 to 41.319 dB for model_gain_40db, the
worst of each at ss_cold_cmhigh, and both rows failed at all five corners.

Model against the transistors
-----------------------------

The clean-clone CI run of commit 039fef7 (``signoff run signoff/ingmir.toml``, extracted
core, no mismatch) gave these figures. The model's 40 dB gain at 50 Hz differs from the
transistors' by 0.0039 dB at tt, 0.0078 dB at ss_cold_cmhigh, 0.0076 dB at ss_cold_cmlow,
0.0037 dB at ss_hot and 0.0055 dB at ff_hot. The terms that matter at that level are the
buffers' loss into R1/2 and A3's loop. At ff_hot, the lowest buffer gain, each buffer's
loop into R1/2 reads 107 at dc with a gain-bandwidth of 5.8 kHz, A3's loop 46 dB at 50 Hz,
the copy ratios 0.9998 and the turn-round ratio 1.0009, and the model's transimpedance lies
within 0.08 % of the one read by injecting a current at X. The model's noise equals the
noise bench's to five figures (4.5301 uVrms at tt, 4.8149 uVrms at ss_hot), because both add
the same resistor bodies to the same device spectra.

Decoder timing
--------------

The first SDC timed the decoder against a virtual 100 ns clock with 10 ns input and output
delays, which left at least 20 ns of hold slack whatever the path, so the slack rows could not
fail. The gain pins are static straps, so the clock stays virtual, and its period is the
decoder's share of a gain change, 10 ns, with no input or output delay. The hold slack is then
the shortest path and the setup slack the period less the longest one. In ``signoff sim
signoff/ingmir.toml flow`` (2026-12-25) the worst slack was the hold check, 0.510 ns at the
slow Liberty and 0.184 ns at the fast one, with setup slack at 8.886 and 9.669 ns.

Baseline wander that swamped the ECG record
-------------------------------------------

The first synthetic record kept the baseline z0 = 0.15·sin(2π·0.25 Hz·t) of the dynamical
model in the model's own units. The P to T events move z by only about 0.1 in those units,
so after the record was scaled to 2 mVpp the breathing wander was larger than the R wave. The
baseline is now held at zero: the electrodes are AC coupled, and the record is there for
the 50 Hz residue.

Noise contributions left out of the sum
---------------------------------------

ngspice names a MOS device's noise ``onoise.m.PATH`` with components after a dot, but a
resistor's ``onoise_PATH`` with ``_thermal`` and ``_1overf`` after an underscore. The first
grouping read only the first form, so the leads, the load and the end resistances of every
res_xhigh_po were dropped, and the check that the blocks add up to the output noise still
passed because they came to less than its 1 % tolerance. Both forms are now read, the R2
string's ends form a block of their own, and the tolerance is 0.1 %.

Complex values in echo
----------------------

``echo "$&vector[0]"`` of an ac vector stops ngspice with "no such variable", and a vector of
one point cannot be indexed. The model's decks assign each value with ``let`` and write it
with ``print``, which gives ``name = real,imaginary``, and model/bench.py reads both parts.

Delay cells on the decoder's ports
----------------------------------

The stock sky130hd flow buffered the decoder's ports with sky130_fd_sc_hd__clkdlybuf4s15_1
delay cells. flow/config.mk sets ``BUFFER_PORTS_ARGS`` to sky130_fd_sc_hd__buf_2.

Input admittance under rshunt
-----------------------------

``rshunt=1e12`` puts about 1 pS from every node to ground, the same order as the pins' own
conductance at 50 Hz, so the real part of the input admittance says nothing about the
circuit. The zin bench takes the input capacitance from the imaginary part.

Model deck that repeated the top level
--------------------------------------

The first A3 deck of the model wired ingmir_core, ingmir_a3 and ingmir_bias again with a copy
of the top level's wire loads, to reach the turn-round mirror's input. ingmir_open now brings
that net out as COPY1, and the deck instantiates ingmir_open, so a change to the top level
reaches the model too. ``signoff sim signoff/ingmir.toml model --corner tt`` (extracted core)
gave the same figures before and after, a gain error of 0.0039 dB. The core deck keeps its
own small top, because it holds the copy lines at VREF without A3.

Offset and noise margin
-----------------------

The first cut met the offset limit with 0.029 V to spare (0.221 V worst, extracted) and the
noise limit with 4 % (4.81 uVrms at ss_hot). The plan asks for 0.15 V worst of the 20 samples
at every corner and 4.5 uVrms at ss_hot, both on the extracted core.

The offset of the first cut was split by device group with ``analysis/contributions.py
--figure offset`` on the worst seeds of each slow corner of ``signoff sim signoff/ingmir.toml
offset --schematic --corner ss_cold_cmhigh,ss_cold_cmlow,ss_hot`` (commit 7cab6d7, schematic).
Each figure is OUT - VREF with only that group's mismatch, and the shares add as numbers.

.. list-table:: Offset by device group, first cut (schematic, V)
   :header-rows: 1

   * - Group
     - ss_cold_cmhigh 7
     - ss_cold_cmlow 7
     - ss_cold_cmlow 20
     - ss_hot 7
     - ss_hot 20
   * - Whole sample
     - -0.1542
     - -0.1543
     - 0.1426
     - -0.1499
     - 0.1358
   * - Loads
     - -0.1071
     - -0.1074
     - 0.0553
     - -0.1087
     - 0.0560
   * - Drivers and copies
     - -0.0221
     - -0.0221
     - 0.0492
     - -0.0178
     - 0.0423
   * - Input pairs
     - -0.0084
     - -0.0082
     - 0.0394
     - -0.0075
     - 0.0399
   * - Turn-round mirror
     - 0.0055
     - 0.0055
     - below 0.005
     - 0.0055
     - 0.0047
   * - A3 and R2
     - -0.0055
     - -0.0055
     - below 0.005
     - -0.0046
     - 0.0031
   * - Sinks
     - -0.0022
     - -0.0023
     - below 0.005
     - -0.0012
     - 0.0040
   * - Tails
     - 0.0025
     - 0.0025
     - below 0.005
     - 0.0029
     - 0.0029
   * - No device
     - 0.0025
     - 0.0025
     - below 0.005
     - 0.0028
     - 0.0028

The lower halves of the load mirrors led (0.57 of sample 7 at ss_cold_cmlow by themselves),
then the drivers and copies and the input pairs. A load's share referred to the input goes as
its gm over its threshold spread, which at a fixed current and W/L falls only with L, and L=20
is the longest that the lvt model bins take, so each lower load became a stack of two 8/20
devices. The input noise at ss_hot was split with ``analysis/noise_groups.py`` on the noise
bench's run folder (schematic, first cut): the lower input pairs gave 4.415 uVrms (0.836 of
the power), the lower loads 1.316, the upper pairs 0.724, the drivers and copies 0.669, the
turn-round mirror 0.647, the sinks 0.645, the upper loads 0.33 and the resistor bodies 0.372,
4.828 uVrms in all. Flicker noise of the lower input pair leads, and it falls with gate area.

Attempts, each on ``signoff sim`` runs of 2026-12-25 (double-injection stability bench):

* Attempt 1: lower pair 12.5 to 16 um a half, loads stacked, drivers and copies 4/8 to 6/12,
  tails and sinks in halves. On the schematic the worst offset of 100 samples was 0.110 V and
  the noise at ss_hot 4.33 uVrms, but the common-mode loop fell to 51.8 degrees at ff_hot. One
  change at a time (voltage-only bench at ff_hot, 75.6 degrees before) cost 1.5 degrees for the
  pair, 8.6 for the stacked load, whose doubled gate area and halved gm put its mirror pole near
  the crossover, 3.6 for the drivers and 1.9 for the halves. Not kept.
* Attempt 2: the same with the nulling resistor at 120 um. The common-mode loop had 66.0
  degrees at ff_hot and a gain margin of 8.98 dB at ss_cold_cmhigh (schematic). On the
  extracted core the worst offset was 0.1517 V (ss_cold_cmlow sample 19, rms 51 mV over the 20
  samples of that corner), the noise 4.333 uVrms and cmrr_50hz at worst 87.85 dB. The offset
  missed its target by 1.7 mV on one sample, the next worst being 0.080 V. On the way the
  nulling resistor was swept (110 um gave 61.7 degrees and 10.4 dB, 133 um 71.2 degrees and
  7.5 dB), and an upper pair of 37.5/6 raised the worst CMRR sample by 3.9 dB but cost 5.5
  degrees. Not kept.
* Attempt 3: lower pair at 20 um a half (800 um² a side), the Miller capacitor in eight units
  (13 pF) and the nulling resistor at 110 um. On the extracted core the worst offset was
  0.1235 V (ss_hot sample 12), the noise 3.994 uVrms at ss_hot, the common-mode loop 68.18
  degrees at ff_hot with a gain margin of 9.85 dB at the cold corners.
* The present design: attempt 3 with the nulling resistor at 105 um, which trades 2.4 degrees
  at ff_hot for 0.8 dB at the cold corners. ``signoff sim signoff/ingmir.toml stability
  offset`` on the extracted core (commit 7f22824) gave a worst offset of 0.1235 V (ss_hot
  sample 12, 0.118 to 0.124 V at the five corners), the common-mode loop 65.76 degrees at
  ff_hot and at least 10.63 dB of gain margin. ``signoff sim signoff/ingmir.toml noise idd``
  on the same tree gave 3.994 uVrms at ss_hot and 4.97 uA at tt. The clean-clone run of
  that design (commit 7b77a33) gave the same offset and noise, 0.1235 V and 3.994 uVrms.
* The CMRR work below then doubled the width of the pair's upper devices and took the Miller
  capacitor to twelve units with the nulling resistor at 96 um. The clean-clone run of commit
  806054f gives a worst offset of 0.0883 V (ss_cold_cmlow sample 12) and 4.193 uVrms at
  ss_hot, both inside their targets.
* Last, the tails went to W = 4.75 um, L = 20 um and the nulling resistor to 92 um (CMRR
  section below). The figures of the present design are in the README.

The offset's worst sample moves with the order in which the extraction lists the devices,
because the kit draws each device's mismatch in that order, so a layout change deals a new set
of 20 samples. The rms over the 20 samples is the steadier figure: 51 mV in attempt 2 and
59 mV in attempt 3 at ss_cold_cmlow, within the spread expected of 20 samples.

Loops measured by double injection
----------------------------------

The stability bench opened each loop with a series voltage source at the gate that the loop
feeds. In the buffers' common-mode loop R1 carries no current, so OUT1 and OUT2 are
high-impedance nodes that the input pairs' gates load, and the voltage return ratio alone
overstated the margin. Its curve also rose back above 0 dB, between 0.38 and 0.79 MHz in the
common-mode loop and between 5.7 and 10 MHz in the antiphase loop, at every corner. The bench
now breaks each loop at the same point twice, once with a series voltage (Tv) and once with a
current into the joint (Ti), and benches/post/loop.py takes the loop gain as
T = (Tv·Ti - 1)/(Tv + Ti + 2). It prints the phase and gain margin of both buffers in common
mode and in antiphase and of A3 at codes 00, 01, 10 and 11. A loop that crosses 0 dB more than
once gets no phase margin, so its row fails. tests/test_post_loop.py feeds loops of known
margins (three equal poles, 27.14 degrees and 6.02 dB by hand), a loop that crosses 0 dB three
times, and unequal loops in both orders.

Both methods on the first cut's buffer (commit 7cab6d7, ``signoff sim signoff/ingmir.toml
stability --schematic``, the old bench and then the new one) gave for the common-mode loop
101.22 against 89.87 degrees at tt, 127.39 against 99.15 at ss_cold_cmhigh, 127.13 against
99.50 at ss_cold_cmlow, 115.23 against 101.56 at ss_hot and 75.60 against 66.12 at ff_hot,
with common-mode gain margins of 10.85 to 18.82 dB. The antiphase and A3 loops moved by less
than 0.2 degrees. The present design on the extracted core (commit 7f22824, double injection):

.. list-table:: Loop margins of the present design (extracted core)
   :header-rows: 1

   * - Corner
     - Common mode (deg, dB, crossover)
     - Antiphase (deg, dB)
     - A3, worst code (deg, dB)
   * - tt
     - 87.76, 15.32, 67 kHz
     - 91.40, 37.95
     - 86.62, 32.52
   * - ss_cold_cmhigh
     - 88.47, 10.63, 137 kHz
     - 95.96, 32.40
     - 87.49, 29.01
   * - ss_cold_cmlow
     - 89.01, 10.68, 135 kHz
     - 95.86, 32.36
     - 87.48, 29.12
   * - ss_hot
     - 96.61, 13.52, 75 kHz
     - 93.25, 36.05
     - 87.27, 30.82
   * - ff_hot
     - 65.76, 19.49, 50 kHz
     - 89.23, 44.78
     - 85.64, 29.78

Operating-point guard on the buffers
------------------------------------

A trapped state with both buffers dead can hold X at VREF, OUT between the rails and the
supply current under 20 uA, which the guard accepted. Every bench now also requires each
buffer's output within 50 mV of its input (``op_follow`` in benches/opguard.sp), and the
cmrr bench prints its figure only when the differential gain of the same run lies within
1 dB of 40 dB. In the live circuit the buffers follow within 0.6 mV (tt, schematic, nominal
and two mismatch samples), so the bound refuses no live state. In tests/test_bench_measures.py
a stand-in with a 0.3 V buffer offset prints figures under the former guard and none under the
new one, for the gain, offset, idd, bandwidth, cmrr, thd and function benches. The noise,
psrr and zin benches carry the same guard line but have no stand-in case, because the stand-in
has no supply path, input current or inner resistor nodes.

Bandwidth figures lost after a retried operating point
------------------------------------------------------

The bandwidth bench read its three figures back as ``$&ac1.bw28`` and the like. When an
operating point was found only on a retry, those plot names no longer pointed at the ac runs
of the three codes, and two mismatch samples at tt printed no figure. The bench keeps each
figure in a variable right after its measurement. A failed measurement still leaves the
figure out, because ``compose`` then has fewer than three values.

Model on mismatch samples
-------------------------

The model ran on one sample with no mismatch, so its CMRR (125 to 132 dB) and its ECG residue
meant nothing beside the transistors' 87 dB. The model bench now runs its core, A3 and noise
decks once a corner, and on each of the 20 seeds of cmrr_50hz it runs one short deck on the
whole amplifier, benches/model_sample.sp. That deck reads, on the same instances, the copy
ratios, each buffer's loop gain loaded with R1/2 and unloaded, each buffer's own rejection,
the pin admittances, the sample's noise and the transistors' differential and common-mode
gain at 50 Hz. The turn-round ratio is taken from two runs, because OUT is linear in the
currents into X and into the mirror input, which ammeters read: the differential run, and the
in-phase loop run with 1 uA injected at the mirror input. Every analysis repeats the operating
point's ramp, so the deck ramps first with 20 us steps and falls back to the benches' 2 us
steps when the guard fails. A sample then takes about 15 s at tt. The same ramp brings A3's
deck from 121 s to 41 s, with its printed values within 5e-5.

The model's CMRR on a sample is held against the transistors' by the distance between the two
complex common-mode errors over the error at the 76 dB limit (model_cmrr_agreement, at most
0.1). A run of ``signoff sim signoff/ingmir.toml model`` on the tree before commit 423ff78
(extracted core, 20 samples at five corners) gave at most 2.84e-4, at ss_cold_cmlow sample
8, and the model's worst CMRR at each corner lay within 0.01 dB of the transistors' (87.397
against 87.393 dB at ss_cold_cmlow). The deck draws the same mismatch as the CMRR bench: at
tt, samples 1 to 3 read 106.272, 102.161 and 106.175 dB on the cmrr bench and 106.193,
102.201 and 106.231 dB in the model's deck. The figures of the present design are in the
README's results table.

tests/test_model.py feeds a gain mismatch against a buffer rejection of fixed sign in both
orders of A1 and A2 (100.66 and 74.39 dB), unequal loaded and unloaded loop gains, and the
high-gain limit A1·A2/(A1 - A2). With the sign of the gain-mismatch term flipped in a scratch
copy (``mismatch = (follower(common2) - follower(common1)) / differential`` in
model/ingmir_model.py), ``python3 -m pytest -q tests/test_model.py`` gave 3 failed and 44
passed.

Matching in the drawn core
--------------------------

The mirror load of each buffer is drawn in two turned rows on its island's axis, the upper
halves next to the island as D 1A 2A 2B 1B D and the stacked lower halves above them as
D 7A 8A 8B 7B D, so both sides of each mirror have their centroid on the axis. The tails, sink
cascodes and sink stacks of A1 and A2 share four rows of the form D a1 a2 a2 a1 D, which
centres both buffers on x = 0. A1 takes the outer places in every row and A2 the inner ones,
so their neighbours differ and only the dummies at the row ends even this out. Each FB track
runs outward and ends 0.5 um from its OUT trunk at the island's outer edge, and INP and INN are
the only signals left in the channel between the islands. With the wider lower pair the
input-pair tracks run inp, fb, s1, s2 from the bottom, because the old order would have
shorted FB to s2.

Every dimension in layout/ingmir_core.tcl follows its size table. The script was redrawn with
17 altered tables (the pair, loads, tail, driver, cascodes, sink and sink cascode moved by
0.05 to 4 um, and the nulling resistor at 110 and 125 um), and each passed DRC with LVS
reporting only the changed sizes. Two generator traps turned up on the way. A via centred off
the 5 nm grid rounds its cut below the minimum and Magic then writes none, so via positions
are snapped to the grid. Where a ring side's row of contact cuts leaves less than 10 nm at its
ends, two abutted cells put contacts 0.17 um apart, so such a row keeps ring contacts on its
dummies only.

Transient operating point that never ended
------------------------------------------

The clean-clone CI run of commit 420dae6 stopped in the drawn core's configuration: ss_hot
sample 7 of the cmrr bench (extracted core) had run 14 minutes in its first operating point,
``optran 0 0 0 2u 3m 1m`` followed by ``op``, when the run was stopped by hand. The same
deck ended in seconds without the compatibility mode that signoff's spiceinit selects
(``ngbehavior=hsa``), so it was run again with that spiceinit: steps of 1, 2 and 5 us and
a transient of 0.1 ms in all each ran on past a minute, while source stepping passed the
guard in 6 s with a CMRR of 93.67 dB. The likely cause, as read in ngspice's public source
(the transient operating point in cktop.c and the job set-up; the binary here was not traced):
the step floor of the transient operating point is the transient analysis' minimum step,
which only a ``tran`` sets, so in an ``op``, ``ac`` or ``noise`` job the floor is zero and a
point that does not converge divides its step by eight for ever instead of failing. Inside a
``tran 1n 2n`` the same sample's transient operating point ended normally, which fits that
reading.

Source stepping first was not enough on its own. ``signoff sim signoff/ingmir.toml cmrr
--corner ss_hot`` then printed a differential gain of -160 dB at sample 19: its guarded
operating point was live, but each ``ac`` finds its operating point again, and there source
stepping ended with the buffers dead; after a ``reset`` it ends where the guarded point did.
What carries over from one analysis to the next was not traced.

Fix: every bench (gain, cmrr, noise, psrr, zin, bandwidth, stability and the model's four
decks) seeks its operating point by source stepping first and by the ramp only where that
fails the guard, and before every ``ac`` or ``noise`` it resets the circuit and repeats the
method that held, with the alterations that analysis needs. The same ss_hot run then gave
20 of 20 samples in about a minute (sample 7: 93.67 dB, sample 19: 101.6 dB, worst 86.67 dB
at sample 18, where the stopped CI run had printed 86.65 dB), none of them needing the ramp.
``signoff sim signoff/ingmir.toml gain noise psrr zin bandwidth stability --corner tt`` took
29 s; those benches were not run with the ramp on this design, so the two methods' figures
were compared on the CMRR samples above only. The ramp is still the fallback, so a sample on
which source stepping fails the guard can still meet the endless loop; where signoff noted the
fallback in later runs (ss_hot sample 9 of the cmrr bench, in a run of the drawn core on the
way to commit 806054f), it ended.
The model bench merged ngspice's standard error into its decks' logs, and the notes of
source stepping, written unbuffered, split a printed line (``common_a2_mid``); the decks'
notes now go to a file of their own, which is searched for errors with the log.

The cascade and the reset before each analysis are written out in every deck (the cascade in
14 places, the reset in 35), because ngspice's control language has no procedures. A command
file on the source path does not serve: ngspice reads a file named as a command as a new
circuit and drops the one being simulated (tried with a two-line file under the sourcepath
that signoff's spiceinit sets). A change to the method must therefore be made in every deck.

CMRR margin on the extracted core
---------------------------------

The plan asks for 86 dB of CMRR at 50 Hz on the worst extracted sample (the limit is 76 dB).
The clean-clone CI run of commit 7b77a33 (``signoff run signoff/ingmir_core.toml`` and
``signoff/ingmir.toml``, extracted core) gives 84.42 dB at ss_cold_cmlow sample 18, 84.99 dB
at ss_cold_cmhigh, 86.67 dB at ss_hot and 86.77 dB at tt on the same seed; the next worst
sample of the 100 is 87.25 dB (ss_cold_cmlow sample 12). Attempt 2 of the offset work above
had 87.85 dB on the extracted core, but every change to the layout deals new mismatch draws,
so the two worst samples are not the same devices.

Sample 18 was split by device group on the extracted core with a scratch script (kept out of
the project) that applies the method of ``analysis/contributions.py`` to the extracted
netlist of the CI run: every kit device outside one group gets mult = 1e12, the groups being
told apart by model and size, and the CMRR with that group's mismatch alone is compared with
the whole sample's. Shares are common-mode gains over the whole sample's.

.. list-table:: Sample 18, extracted core (dB and share of the common-mode gain)
   :header-rows: 1

   * - Mismatch in
     - ss_cold_cmlow
     - ss_cold_cmhigh
     - tt
   * - every device
     - 84.42 (1.000)
     - 84.99 (1.000)
     - 86.77 (1.000)
   * - no device
     - 120.63 (0.015)
     - 121.03 (0.016)
     - 123.45 (0.015)
   * - input pairs, upper devices
     - 90.64 (0.489)
     - 89.91 (0.567)
     - 92.15 (0.539)
   * - loads, lower devices
     - 94.19 (0.324)
     - 97.64 (0.233)
     - 98.28 (0.266)
   * - input pairs, lower devices
     - 99.14 (0.184)
     - 98.08 (0.221)
     - 100.59 (0.204)
   * - tails
     - 108.40 (0.063)
     - 108.50 (0.067)
     - 108.06 (0.086)
   * - every other group of the core, and A3 and the bias block
     - below 0.04 each
     - below 0.03 each
     - below 0.04 each

The upper devices of the self-cascoded input pairs (W = 25 um, L = 4 um a half) lead at every
corner, so the seed is simply a large draw there, not a cold-corner effect. The common mode
moves each pair's drain-to-source voltage one for one, because the drains sit a load's
gate-source voltage below VDD, and a pair's mismatch then turns that into a differential
current. The plan names the tail's output conductance; longer tails, which lower it, did not
move the worst schematic sample (below).

Attempts, each ``signoff sim signoff/ingmir.toml cmrr stability --schematic --corner
ss_cold_cmlow,ss_cold_cmhigh,ff_hot`` (60 samples) on a copy of commit 7b77a33 with one leaf
change, against the unchanged schematic (worst CMRR 88.41 dB, common-mode loop 65.56 degrees
at ff_hot, gain margin 11.31 dB):

* Upper pair devices at L = 8 um: 89.07 dB, 62.53 degrees, 11.35 dB.
* Upper pair devices at W = 50 um, L = 8 um: 91.42 dB, 55.71 degrees (below the 60 degree
  limit), 9.48 dB.
* Upper pair devices at W = 50 um, L = 4 um: 91.49 dB, 62.53 degrees, 9.79 dB.
* Tails at W = 4.75 um, L = 20 um (same W/L, 2.5 times the length): 88.24 dB, 64.70
  degrees, 10.18 dB.
* Tails at W = 3.8 um, L = 16 um: 88.43 dB, 64.91 degrees, 10.41 dB.

The wider upper device gains 3.1 dB on the schematic's worst sample, but its gate capacitance
on FB costs the common-mode loop 3 degrees and 1.5 dB, below the plan's 65 degrees and 10 dB.
A larger Miller capacitor lowers the crossover and wins the phase back, and the nulling
resistor then trades phase for gain margin. On the schematic with the wide upper device and
the nulling resistor at 105 um, ten units gave 69.64 degrees and 9.88 dB and twelve units
74.93 degrees and 9.94 dB; twelve units with the resistor at 100 um gave 72.22 degrees and
10.77 dB (stability at five corners), with the lowest bandwidth at 2.79 kHz (ff_hot). The
worst CMRR of those runs is not comparable with the others, because added capacitors take
their own mismatch draws and shift every later device's.

Drawn, on the extracted core (``signoff run signoff/ingmir_core.toml`` and ``signoff sim
signoff/ingmir.toml stability``, each on the working tree):

* Upper devices at W = 50 um, ten Miller units as arrays of 2 by 5, nulling resistor at
  100 um: LVS failed. In each array the lowest unit of one column had its top plate apart
  from OUT; 2 by 6 failed the same way, and the cause in the generated array was not traced.
  Arrays of 3 by 4 (twelve units) pass LVS. The extraction of the failed layout is not used
  for any figure.
* Twelve units as 3 by 4 with the resistor at 100 um: DRC failed, because the resistor's upper
  contact came within 0.25 um of a via of its own n1 track (metal 3 and 4 spacing). At 102 um
  it passed DRC and LVS (91 devices), cmrr_50hz was 87.30 dB at worst (ss_hot sample 3, 100
  samples), the common-mode loop 73.63 degrees at ff_hot, but the gain margin 9.80 dB at
  ss_cold_cmlow, below the plan's 10 dB.
* The resistor at 96 um: 70.31 degrees at ff_hot and at least 10.88 dB (ss_cold_cmhigh), DRC
  and LVS clean (commit 806054f).

The clean-clone CI run of commit 806054f (both configurations, extracted core) gives
cmrr_50hz 87.305 dB at worst (ss_hot sample 3; 87.30 to 87.97 dB for the worst sample of
each corner, medians 94.5 to 96.1 dB), so the 86 dB target is met. The same run gives the
worst offset 0.0883 V (ss_cold_cmlow sample 12), the noise 4.193 uVrms at ss_hot, 4.967 uA
at tt, the common-mode loop 70.31 degrees at ff_hot with at least 10.88 dB, and the lowest
bandwidth 2.66 kHz at ff_hot. The input capacitance went from 289 to 432 fF at tt
(differential drive) with the wider upper devices. The noise rose from 3.99 uVrms; the
noise split of the new design was not run.

The worst sample of that run was split again with the scratch script (upper devices now
25 um a finger). At ss_hot sample 3 the tails give 0.934 of the common-mode gain (87.89 dB
alone), the lower loads 0.085 and no other group over 0.035; at tt sample 3, the worst tt
sample of cmrr_typical_stretch, the tails give 0.938. The tails are the smallest devices in
the pair's path (W = 1.9 um, L = 8 um a half). On the first attempts above, on other draws,
longer tails had not moved the worst sample, because the tails did not lead it there.

Tails at W = 4.75 um, L = 20 um (the same W/L, 6.25 times the area), on a copy of commit
70a515c with that leaf change alone: ``signoff sim signoff/ingmir.toml cmrr stability idd
--schematic --corner tt,ss_cold_cmlow,ff_hot`` moved the worst CMRR of the 60 samples from
86.04 to 93.10 dB on the same draws, the supply current at tt from 4.966 to 5.132 uA, and the
common-mode loop from 70.01 to 69.16 degrees with the gain margin from 11.47 to 10.37 dB.
Drawn with the nulling resistor at 92 um to win the gain margin back, the extracted core gave
DRC and LVS clean (91 devices), cmrr_50hz 92.39 dB at worst (ss_cold_cmlow sample 1, 100
samples), the common-mode loop 66.94 degrees at ff_hot with at least 10.27 dB, 5.133 uA at
tt and 4.056 uVrms at ss_hot (``signoff run signoff/ingmir_core.toml`` and ``signoff sim
signoff/ingmir.toml stability idd noise bandwidth`` on the working tree). This is the
present design.

The clean-clone CI run of commit 3d1c0c2 (both configurations, extracted core, 17 min 58 s)
gives cmrr_50hz 92.391 dB at worst (ss_cold_cmlow sample 1; the worst sample of each corner
from 92.39 to 95.50 dB, medians 100.6 to 102.7 dB), cmrr_typical_stretch 95.13 dB (tt sample
8), the worst offset 0.108 V (ss_cold_cmlow sample 7), 4.056 uVrms at ss_hot, 5.133 uA at
tt, the common-mode loop 66.94 degrees at ff_hot with at least 10.27 dB, and the lowest
bandwidth 3.01 kHz (ff_hot). The offset rose from 0.088 V with the new draws; it was not
split again.

Schematics drawn as the source
------------------------------

The xschem views were written by a program from device lists, with 60 or more net labels a
cell and no wires. They are now drawn by hand and are the source of the leaf netlists. Each
sheet was checked by netlisting it: the buffer's, R1's, the bias block's and the gate's
netlists are byte for byte the ones that the device lists gave, and the R2 segment's and
A3 OTA's hold the same devices with the same names, models and sizes on the same nets (the
inner nets of those two compared by connection). The core's LVS still matches 91 devices and
13 ports (``signoff run signoff/ingmir_core.toml --only lvs``).

* In batch mode xschem's SVG export zooms to the wires and symbols, so a title or a reason
  outside them was cut off or dropped from the picture. Each sheet carries a thin frame on
  layer 2 around the drawing.
* xschem takes a subcircuit's port order from its .sym, not from the pins of the .sch, and
  exits 10 when the two disagree but still writes a netlist. tests/test_schematics.py holds
  the pins of both files and the instances in spice/ to one order.
* A wire that runs through a pin end connects it: a body-to-source short appeared on a trial
  sheet. Each crossing without a junction was checked in the netlist.
* Text on layer 8 did not read on the export's dark background, and the reasons of rotated
  gate devices ran into each other where the bodies faced inward. The reasons use the
  default text layer, and the gate's bodies go out to the rails.

A3's Miller capacitor in nine units
-----------------------------------

The kit's MIM generator stops at 30 um a side, so A3's 70 by 70 um Miller capacitor cannot be
drawn as one device. It is nine units of 23.3 um (4,886 um² against 4,900), placed as a 3 by 3
array in the layout and as nine instances in the schematic. ``signoff sim signoff/ingmir.toml
stability --corner tt`` (core extracted, A3 schematic) moved stability_tia from 86.629 to
86.648 degrees.

Drawn A3
--------

layout/ingmir_a3.tcl draws A3 in 193.7 by 169.0 um. The R2 string is one array of 4 by 27
res_xhigh_po_1p41 units of 14.3 um, turned to run along x as R1 does in the core, with the top
and bottom rows as dummies; each column of 25 units is one segment. Each degeneration resistor
(717.2 um) is one snaked device of ten fingers, and the nulling resistor one straight device,
because a node between units falls on the res_xhigh_po trap. The turn-round mirror's stacks
run diagonally (D 5 7 D over D 10 9 D), so both are centred on the axis. signoff/ingmir_a3.toml
gives stability_tia 85.51 to 87.39 degrees on the extracted A3 (the schematic in the same
configuration 85.85 to 87.73), with 1000.4 fF of extracted wiring, 444.8 fF of it from OUT to
nz along the MIM array's edges.

* The snake generator counts each bend short: ten fingers of 71.0 um extracted as 702.83 um.
  The fingers are 72.44 um, which extracts as 717.23 um (0.004 % off).
* The snake generator draws its end contacts in local interconnect only, so the script
  paints the contacts and metal 1 over them.
* Devices placed at a pitch of twice the half width plus 0.53 um had rings whose taps stood
  0.24 um apart. They stand 0.6 um apart.
* A 0.23 um metal 2 stub between 0.4 um via pads left notches (met2.2), so such stubs are as
  wide as their pads. The nor2 cells' pins are 0.43 um apart, too close for 0.4 um pads, so
  each decoder pin gets minimum pads at the height of the inputs. The lone gate contacts of
  the L = 0.15 and 0.35 um switches fell below metal 1's minimum area and are filled outward.
* With the turn-round fault's W = 6.5 um the mirror grows taller, and in the first cut its X
  track ran into en40b (LVS failure, gain -101 dB). The switch and decoder tracks follow the
  mirror's height, so the fault changes only the two widths.

Drawn bias block
----------------

layout/ingmir_bias.tcl draws the bias block in 103.5 by 9.0 um: the NMOS units in one row in
the orientation of the core's tails and sinks (D MN1 MN2 D beside D MN3 D) and the two PMOS
units above them (D MP1 MP2 D). signoff/ingmir_bias.toml gives the function row 0.012 to
0.147 dB on the extracted bias block (0.058 dB at tt), with 104.6 fF of wiring.

* The first cut had 72 errors in each deck (KLayout ct.2, Magic mcon.2): dummies with ring
  contacts on all four sides put the last cuts of a side and of the top or bottom row closer
  than 0.19 um at every corner. Dummies keep ring contacts on their top and bottom only, and
  the sources reach their rail by a metal 2 jumper.
* A Tcl word written as ``-$inward`` became the string ``--1`` and stopped Magic. The sign is
  taken inside ``expr``.

Noise groups of flat blocks
---------------------------

The model bench grouped the noise of A3 by the schematic's instance paths (turn-round mirror,
R2 string, switches, decoder). An extracted block is one flat subcircuit with renumbered
devices, so those names are gone, and A3's devices would have fallen into the bench's own
group. The groups are now the three blocks. The total is unchanged, because every group is
summed. The noise and model A3 decks, whose R2 and switch copies instantiated A3's
sub-cells, include the leaves' own netlists from build/xschem.

A3's input pair in halves
-------------------------

The first cut drew A3's input pair as one device a side (XMN1 and XMN2, W = 4 um), so the row
D N1 N2 D could not put both centroids on its axis. Each side is now two halves of W = 2 um
in parallel, in the schematic as in the layout, drawn as D 1A 2A 2B 1B D with both halves of
a side wired alike. The degeneration resistors stay one snaked device each, mirror-image
neighbours with a dummy outside each. ``signoff run signoff/ingmir_a3.toml`` then gave
stability_tia 85.49 to 87.37 degrees (85.51 to 87.39 before), LVS 153 devices and 11 ports,
and 1014.4 fF of wiring (1000.4 before).

* The wider row pushed the tail to the left, and its drain stub landed 0.03 um from the left
  dummy resistor's tie to VSS. The gap from the tail to the pair is 3.3 um instead of 3.5.
* The ring drops of the outer halves came within 0.2 um of the snakes' ring ties, and their
  0.5 um via pads stuck out of the 0.4 um VSS track on metal 3, leaving notches under 0.3 um.
  That track is 0.5 um wide.

Whole amplifier extracted
-------------------------

With A3 and the bias block drawn, signoff/ingmir.toml simulates all three blocks from their
extractions. The clean-clone CI run of commit ccc8930 (four configurations, 9 min 38 s on
8 cores) against that of commit 3d1c0c2 (core extracted, A3 and the bias block schematic):

.. list-table::
   :header-rows: 1

   * - Row
     - 3d1c0c2
     - ccc8930
   * - cmrr_50hz, worst sample
     - 92.391 dB (ss_cold_cmlow s1)
     - 92.343 dB (ss_cold_cmlow s1)
   * - offset_40db, worst sample
     - 0.108 V (ss_cold_cmlow s7)
     - 0.121 V (ss_cold_cmlow s4)
   * - bandwidth_min
     - 3006.5 Hz (ff_hot)
     - 2986.9 Hz (ff_hot)
   * - stability_tia
     - 85.64 deg (ff_hot)
     - 85.29 deg (ff_hot)
   * - gain_margin_tia
     - 29.88 dB
     - 28.74 dB
   * - function
     - 0.147 dB (ff_hot)
     - 0.149 dB (ff_hot)
   * - noise_input, gain_40db, supply_current, stability_buffer
     - 4.056 uV, 39.924 dB, 5.133 uA, 66.945 deg
     - 4.057 uV, 39.923 dB, 5.133 uA, 66.933 deg

The A3 loop lost 0.35 degrees and 1.1 dB of gain margin to the extracted wiring, most of it
the 445 fF from OUT to nz along the MIM array's edges, and the lowest bandwidth moved by
0.7 %. The offset and CMRR rows are mismatch figures. Their samples moved once A3 and the
bias block were drawn: the run before A3's pair was split gave 0.114 V at ss_cold_cmlow
sample 7, the run after it 0.121 V at sample 4. That the extracted blocks' instances take
other mismatch draws than the schematic's is the likely cause; it was not traced. The
offset stays inside the plan's 0.15 V target. Earlier draws moved the worst offset sample
from 0.088 to 0.108 V (design notes above), so the move is within that spread.

Crossings with every block extracted
------------------------------------

The shortest benches of every block were run once more at five crossings outside the locked
corners, on the whole amplifier extracted, from a scratch configuration (build/crossings.toml,
not committed: the benches, cells and spice settings of signoff/ingmir.toml with these
corners and no rows). ``signoff sim build/crossings.toml gain stability idd function thd
bandwidth noise`` and ``signoff sim build/crossings.toml cmrr offset --samples 5 --corner C``
at each corner, on 2026-12-25, gave:

.. list-table:: Crossings (whole amplifier extracted)
   :header-rows: 1

   * - Figure
     - ff, 1.62 V, 0 C, high passives, 0.8 V
     - ff, 1.62 V, 70 C, low passives, 1.0 V
     - ss, 1.98 V, 70 C, low passives, 1.0 V
     - fs, 1.62 V, 0 C, high passives, 0.8 V
     - sf, 1.62 V, 0 C, high passives, 1.0 V
   * - CMRR, worst of 5 (dB)
     - 93.55
     - 97.15
     - 98.01
     - 92.51
     - 94.89
   * - offset, worst of 5 (V)
     - 0.113
     - 0.101
     - 0.106
     - 0.114
     - 0.119
   * - gain at 40 dB (dB)
     - 39.98
     - 39.92
     - 39.98
     - 39.99
     - 39.99
   * - lowest bandwidth (Hz)
     - 3428
     - 2974
     - 4042
     - 4022
     - 3623
   * - noise, 0.5 to 150 Hz (uVrms)
     - 3.71
     - 4.08
     - 4.01
     - 3.65
     - 3.71
   * - THD at 40 Hz (%)
     - 0.0094
     - 0.057
     - 0.0085
     - 0.0079
     - 0.0066
   * - buffer margin (deg)
     - 93.0
     - 66.0
     - 79.1
     - 94.7
     - 94.3
   * - A3 margin (deg)
     - 86.7
     - 85.3
     - 85.7
     - 87.1
     - 86.8
   * - function, worst gain error (dB)
     - 0.063
     - 0.140
     - 0.058
     - 0.046
     - 0.049
   * - supply current (uA)
     - 4.67
     - 4.67
     - 5.64
     - 5.61
     - 4.63

Every row met its limit. No block stopped working, so no case was added as a row.

The first pass printed no noise figure at fs, 0 C: source stepping ended off the guard there,
the ramp held, and the extra operating point moved the names of the noise plots, which the
bench read as noise1 and noise2 (ngspice numbers plots across analyses, so they were noise2
and noise3). The noise bench and the model's noise deck now take the integrated noise as the
current plot after the analysis and the spectra from the plot before it (``setplot
previous``), and the same corner then gave 3.65 uVrms. At the locked corners the guard held on
the first point, so no figure of the CI run moved.

The clean-clone CI run of commit 6beadde, after the noise decks' plot fix, gave the same
figures as that of ccc8930 in every row of the four configurations (spec/values.csv equal),
in 8 min 39 s on 8 cores.
