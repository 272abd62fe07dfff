# Review table

One line for each finding of the design review of the plan (R1 to R12) and of the second review
(S1, S2): the bench, row or test that answers it, and its status now. Figures are from
`signoff sim signoff/ribvane.toml BENCH --corner C` on the schematic netlists at commit a3d9a5b
(k, A2 and the class-AB current into A at commit fa8b88a, the same circuit); "pending" means the item
stands in `signoff/pending` with its figure.

| Finding | Answered by | Status |
|---|---|---|
| R1 input pair headroom at 0.1 V input | input_op (pair_margin_mv, tail_margin_mv); ac and follow at 0.1 V | measured: pair margin +120 mV tt, +232 ss, +45 ss_hot, -31 mV ff (pending, budget_pair_headroom); tail margin +192 mV worst (ss) |
| R2 V(A) against V(D3), systematic offset | input_op (V(A), V(D3)); follow (untrimmed, every corner) | measured: V(A) 0.559 V, V(D3) 0.517 V at tt; follow 0.51 mV tt, 4.06 mV ff (pending, function_corners) |
| R3 class-AB branch current on node A | core_op (iab_na: floating pair in, sink out) | measured: 6.9 nA at tt (about 0.03 mV over gm1), 4.3 nA ss, 14.6 nA ss_hot, 224 nA at ff (about 0.9 mV; pending, budget_class_ab_current); the conductance at A is not printed by a project bench |
| R4 trim DAC with its own diode, units steered | trimdac (range_mv, step_uv), ac at both full-scale codes | met at every corner: range 9.59 to 10.81 mV, step 319 to 357 uV; the model's law: not built yet (pending, model) |
| R5 phase-margin budget | ac at 10, 30 and 50 pF at every corner | met at tt (56.2 deg at 50 pF), ss, ss_hot; missed at ff, 49.3 deg (pending, phase_margin); the model's pole list: not built yet |
| R6 ss_hot as the lowest-bandwidth corner | the locked corner ss_hot, ac | measured: 2.996 MHz at ss_hot, the lowest of the four (pending, unity_gain_bandwidth) |
| R7 trim sign, search ends, reltol | tests/test_trim.py; faults inverted_trim_sign, doubled_lsb, missing_result, worst_corner_order; trim bench | met: 31 tests pass, each fault is caught by its test; trim 141 uV worst at tt, 1239 uV worst over the corners |
| R8 gain at OUT = 0.1 V | ac (gain at 0.1 V, second-stage gain per case) | met at tt (56.8 dB, A2 18.6 dB worst over codes) and ss; missed at ff (29.3 dB) and ss_hot (44.4 dB) (pending, dc_gain and budget_gain_01v) |
| R9 TG PMOS half, k = Rc gm_out | core_op (k_min, k_max) | measured: k 1.60 to 2.68 at tt; 0.85 at ss, 3.41 at ff, outside 1.2 to 3 (pending, budget_k) |
| R10 trim step in signed order | trimdac (step_uv); the step test of tests/test_trim.py | met: the step is taken between neighbours in signed order, never sorted |
| R11 start-up figure of a dead reference | startup (no value under 55 mV across RB, half the typical 110 mV) | met: supply_us 0 us and pd_us 0.41 to 0.51 us where measured; a planted fault with the start-up branch cut out is not built yet |
| R12 kind models judges no drawing | signoff/rv_core.toml of kind analog | not built yet (pending, layout and layout_fault) |
| S1 a power-down pin that does nothing passes every row | startup (PD held 40 us; supply current and current into OUT at 0 V and VDD; pd_us only when both are under 1 uA); rows power_down_supply and power_down_out_leakage; fault pd_without_effect | fixed: the slip is caught (367 uA of supply and 150 uA into OUT with PD high in the patched copy); the bench also found 18 uA of LVT output PMOS leakage at ff, fixed with a regular-Vt source switch; 1.08 uA of supply at ff is still over 1 uA (pending, power_down_supply and startup_power_down) |
| S2 the ac bench left out the 10 kOhm source at INP | ac feeds INP through 10 kOhm | fixed: the case held, the source pole costs 5.3 deg at tt with 50 pF (61.5 without it, 56.2 with it); the term is in the design notes' phase-margin sum and goes into the model (pending, model) |
