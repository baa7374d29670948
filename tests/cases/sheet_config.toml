include = "tests/cases/sheet_limits.toml"

[[bench]]
name = "cmrr"
deck = "benches/cmrr.sp"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "bandwidth"
deck = "benches/bandwidth.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "function"
deck = "benches/function.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "model"
command = "python3 model/bench.py"
cell = "ingmir_core"

[[spec]]
name = "psrr_50hz"
figure = "psrr.psrr_db"
unit = "dB"
about = "PSRR at 50 Hz, 40 dB, referred to the input"
stretch = true

[[spec]]
name = "vref_shift"
figure = "psrr.shift_mv"
unit = "mV"
about = "Shift of OUT from VREF with the supply"
stretch = true

[[spec]]
name = "model_transistor_cmrr"
figure = "model.transistor_cmrr_db"
unit = "dB"
about = "Transistors of the model's sample deck, CMRR at 50 Hz on the same samples"
stretch = true
samples = 2
