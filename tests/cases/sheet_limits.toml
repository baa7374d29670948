# datasheet script test limits

[[spec]]
name = "cmrr_50hz"
figure = "cmrr.cmrr_db"
min = 76
unit = "dB"
about = "CMRR at 50 Hz, worst sample"

[[spec]]
name = "gain_40db"
figure = "gain.gain_db"
min = 39
max = 41
unit = "dB"
about = "Gain at the 40 dB setting, 50 Hz"

[[spec]]
name = "offset_40db"
figure = "offset.offset_v"
max = 0.25
unit = "V"
about = "Output offset from VREF at 40 dB, worst sample"

[[spec]]
name = "bandwidth_min"
figure = "bandwidth.bw_min_hz"
min = 250
unit = "Hz"
about = "Lowest -3 dB bandwidth over the gain settings"

[[spec]]
name = "noise_input"
figure = "noise.vn_uv"
max = 5
unit = "uV"
about = "Input-referred noise, 0.5 to 150 Hz, rms"

[[spec]]
name = "function"
figure = "function.gain_error_db"
max = 1.0
unit = "dB"
about = "Whole circuit in transient, worst gain error"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_db"
max = 0.25
unit = "dB"
about = "Model against transistors, 40 dB gain at 50 Hz"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "Self-checking gain decoder bench, failed checks"

