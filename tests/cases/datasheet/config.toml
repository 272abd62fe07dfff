# A small sign-off configuration for the datasheet's tests: three corners and eight rows of every kind
# (a lower limit, an upper limit with seeds, a window, a stretch row, a row not measured, a low-power
# twin, a low-power row without a twin, a row of the change of mode).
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

# Low-power rows: a twin of dc_gain (the same figure at LP = 1), a low-power row without a twin, and a
# row of the change of mode.
[[spec]]
name = "lp_dc_gain"
figure = "ac.gain_db"
min = 55
unit = "dB"
at = {lp = 1}
about = "Low-power mode: open-loop DC gain into 10 kOhm, lowest over outputs 0.1, 0.3 and 0.5 V"

[[spec]]
name = "lp_offset_tt"
figure = "trim.vos_lp_uv"
max = 1000
unit = "uV"
samples = 3
corners = ["tt"]
about = "Offset in low-power mode with the code that the trim recorded at full speed, 3 seeds"

[[spec]]
name = "mode_change_glitch"
figure = "modechange.mode_mv"
max = 10
unit = "mV"
about = "LP raised and lowered while the follower runs at 0.3 V: largest excursion of OUT"
