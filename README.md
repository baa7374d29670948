# Ingmir

Ingmir is a micropower current-mode instrumentation amplifier for a wearable ECG patch on
SKY130. Two unity-gain buffers, A1 on INP and A2 on INN, copy the electrode voltages onto
the ends of R1, so the differential input drives ix = (INP - INN)/R1 through their class-A
output stages. Copies of the two driver currents are subtracted at the summing node X of a
transimpedance stage A3, which holds X at VREF and returns the difference through a tapped
R2 string from OUT:

    OUT - VREF = G·(INP - INN),   G = 2k·R2/R1

The common mode moves both drivers alike and cancels in the difference, so the CMRR rests
on the matching of the buffers and copies rather than on resistor matching, and the
bandwidth is set by A3 alone and does not move with the gain. The gain pins select 28, 34
or 40 dB. The whole amplifier draws 5.2 uA with its 100 nA bias current at tt (supply_current below).

## Block diagram

```
          +------+  OUT1
  INP --->|  A1  |----+        CM1: k(Iq + ix) --> turn-round mirror --> sinks from X
          +------+    |
                   R1 | 40 kohm, ix = (INP - INN)/R1
          +------+    |
  INN --->|  A2  |----+        CM2: k(Iq - ix) --> sources into X
          +------+  OUT2
                                         +------+
                                  X ---->| -    |
                               VREF ---->| + A3 |---+---> OUT
                                         +------+   |
                                  X <--- gate <--- tap of R2 (4 x 500 kohm from OUT)
                                          ^
                         G1, G0 ---> decoder (en28, en34, en40)

  IBIAS ---> bias (NMOS and PMOS lines, cascode biases) ---> A1, A2, A3
```

| Block | Cell | Contents |
|---|---|---|
| A1, A2 | ingmir_buffer | Two-stage Miller OTA, NMOS input pair, pfet_01v8_lvt class-A driver with cascode, NMOS sink of Iq = 0.5 uA, copy CM with cascode |
| R1 | ingmir_r1 | Two 20 kohm res_xhigh_po units |
| Core | ingmir_core | A1, A2 and R1 |
| A3 | ingmir_a3 | Degenerated two-stage Miller OTA, cascoded turn-round mirror, R2 string, transmission gates, gain decoder, pull-downs on G1 and G0 |
| Decoder | ingmir_decoder | sky130_fd_sc_hd cells, en28 = NOR(en34, en40) |
| Bias | ingmir_bias | IBIAS diode, cascode bias lines |
| Top | ingmir | Core, A3, bias and estimated wire loads |

The leaf cells are xschem schematics under xschem/, generated from the device lists in
leaves/ by xschem/make_schematics.py (`make schematics`). The levels above them are
hand-written SPICE under spice/.

## Results

The figures below are schematic figures: the transistor netlists of the leaf cells with
junction areas and the estimated wire loads of the top level, no layout. They come from
`signoff run signoff/ingmir.toml` as `make test` runs it in CI, on 2026-12-25, with 20
fixed-seed mismatch samples at each corner for the CMRR and offset rows. The corners are tt
(1.8 V, 27 C, common mode 0.9 V), ss_cold_cmhigh and ss_cold_cmlow (1.62 V, 0 C, 1.0 V and
0.8 V), ss_hot (1.62 V, 70 C, 1.0 V) and ff_hot (1.98 V, 70 C, 0.8 V). The verdict of that
run is SIGNOFF OPEN. noise_input runs at tt and ss_hot, and supply_current and
function_typical at tt alone, as the specification names. Every other transistor row runs
at all five corners. The CMRR stretch row asks for 90 dB in every tt sample. The median of
the 20 tt samples in this run is 91.8 dB, and 8 samples fall below 90 dB.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| cmrr_50hz | at least 76 | 79.374 | dB | ss_cold_cmlow sample 9 | met |
| gain_40db | at least 39, at most 41 | 39.908 | dB | ff_hot | met |
| offset_40db | at most 0.25 | 0.17876 | V | ss_hot sample 16 | met |
| bandwidth_min | at least 250 | 5420.6 | Hz | ss_hot | met |
| noise_input | at most 5 | 4.7124 | uV | ss_hot | met |
| thd_40hz | at most 0.5 | 0.061256 | % | ff_hot | met |
| supply_current | at most 10 | 5.2408 | uA | tt | met |
| cmrr_typical_stretch | at least 90 | 83.301 | dB | tt sample 9 | missed (stretch) |
| bandwidth_ratio_stretch | at least 0.7692, at most 1.3 | 1.0011 |  | ff_hot | met (stretch) |
| function_typical | at most 1 | 0.079474 | dB | tt | met |
| function | at most 1 | 0.16241 | dB | ff_hot | met |
| stability_buffer | at least 60 | 61.310 | deg | ff_hot | met |
| stability_tia | at least 60 | 86.332 | deg | ff_hot | met |
| model_agreement | at most 0.25 | - | dB | - | pending, not built |
| logic_bench | at most 0 | - |  | - | pending, not built |
| flow_violations | at most 0 | - |  | - | pending, not built |
| flow_slack_slow | at least 0 | - | ns | - | pending, not built |
| flow_slack_fast | at least 0 | - | ns | - | pending, not built |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | 0 V |
| INP, INN | input | Electrode inputs, gates only, common mode 0.8 to 1.0 V, up to 5 mVpp differential |
| VREF | input | Mid-rail reference, VDD/2, drives gates only |
| IBIAS | input | 100 nA bias current into an NMOS diode |
| G1, G0 | input | Gain select, 00 28 dB, 01 34 dB, 10 40 dB, 11 40 dB, weak pull-downs (an open pin reads 0) |
| OUT | output | Single-ended about VREF, rises with INP - INN. Load 10 pF to VSS and 1 Mohm to VREF |

## Commands

| Command | Does |
|---|---|
| `make` | Netlists the xschem leaves into build/ and runs the function bench at tt through `signoff sim`, printing the gain of each code and the worst gain error |
| `make test` | Checks the generated schematics against leaves/, builds the netlists, runs the pytest tests and runs `signoff run signoff/ingmir.toml` whole |

CI runs `.ci/run`, which installs the Python packages, prints the pending list and calls
`make test`. It fails on SIGNOFF FAIL or SIGNOFF ERROR, and passes on SIGNOFF OPEN while
the open items stand on the pending list.

## Tools

- ngspice 45 and xschem, with the sky130A kit under $PDK_ROOT (sky130_fd_pr and sky130_fd_sc_hd)
- Python 3 with NumPy and pytest
- GNU make and patch
- `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is
  signed off. SIGNOFF OPEN means every failing item stands on the pending list.

## Pending

The open items stand in signoff/pending, which CI prints before it runs. The rows of the
specification that wait for parts not yet built are model_agreement (the Python error and
noise model), logic_bench (the gain decoder in SystemVerilog with its Icarus bench) and the
three flow rows (the decoder through the OpenROAD flow). The parts not built yet are the
drawn core with its own configuration of kind analog, the model, the decoder's
SystemVerilog, bench and flow, and the datasheet. Three of the four planted faults come
with those parts: CM2 at twice the driver's width (with the model), one R1 segment missing
(with the drawn core) and code 11 decoded as 28 dB (with the decoder). The CMRR stretch row
is missed, as above, and is listed there too.
