# A small sign-off configuration for the datasheet's tests: three corners and five rows of every kind
# (a lower limit, an upper limit with seeds, a window, a stretch row, a row not measured).
name = "ribvane"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 55
unit = "dB"
about = "Open-loop DC gain into 10 kOhm, lowest over outputs 0.1, 0.3 and 0.5 V"

[[spec]]
name = "offset_trimmed_tt"
figure = "trim.vos_uv"
max = 600
unit = "uV"
samples = 3
corners = ["tt"]
about = "Offset after the one-point production trim, 3 seeds"

[[spec]]
name = "core_quiescent"
figure = "core_alone.iq_ua"
min = 150
max = 450
unit = "uA"
about = "The core alone: supply current less the load current"

[[spec]]
name = "input_noise"
figure = "noise.en_nv"
max = 40
unit = "nV/rtHz"
stretch = true
about = "Input-referred noise density at 10 kHz, from .noise"

[[spec]]
name = "model_agreement"
figure = "model.err_uv"
max = 150
unit = "uV"
corners = ["tt"]
about = "Largest difference between the model's offset and the transistors' offset over all 64 trim codes, at typical"
