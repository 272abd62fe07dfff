# Review table

One line for each finding of the design review of the plan (R1 to R12), of the review of the first
cut (S1, S2), of the second round of the design review (R13 to R17) and of its third round (R18 to
R21, revision 3: the low-power mode, the rest of the layout, the macro): the bench, row or test that
answers it, and its status now. The third round's figures name their own runs. Figures marked "extracted" are from
`signoff sim signoff/ribvane.toml BENCH --corner tt,ss,ss_hot,ff` with the core's extracted netlist
at commit 6b32eda (the trim at commit 545be3a); the others are from the same command on the
schematic netlists at commit d4a4fba (revision 2 of the input stage and the core), or name their
run. "Crossing" figures are from `signoff sim crossings/crossings.toml BENCH` (docs/crossings.md,
which says for each table which circuit it ran). "Pending" means the item stands in
`signoff/pending` with its figure.

| Finding | Answered by | Status |
|---|---|---|
| R1 input pair headroom at 0.1 V input | input_op (pair_margin_mv, tail_margin_mv); ac and follow at 0.1 V | fixed by the fold: pair margin +184 mV at ff, +142 mV at the fast, hot, 1.62 V crossing (first cut -31 mV at ff); tail margin +188 mV worst (ss), +161 mV at slow, cold, 1.62 V |
| R2 V(A) against V(D3), systematic offset | input_op (V(A), V(D3)); follow (untrimmed, every corner) | met: the fold's cascodes hold the mirror's two V_DS equal; follow error 100 uV worst over the four corners and the crossings (first cut 4.06 mV at ff) |
| R3 class-AB branch current on node A | core_op (iab_na: the top source less its twin) | met: 5.6 nA worst over the four corners, 7.6 nA at the fast, hot, 1.62 V crossing (budget 50 nA; first cut 224 nA at ff) |
| R4 trim DAC with its own diode, units steered | trimdac (range_mv, step_uv), ac at both full-scale codes; trimwake | met: step 327 to 350 uV and range 9.94 to 10.37 mV over 10 seeds at each of tt, ss and ff (trimdac, commit 3db162f, schematic), after two missed attempts (455 and 493 uV; design notes); the units' wake-up after power-down, 4.55 us worst (trimwake, ss_hot, extracted, project row trim_wake; `signoff run`, commit cc732fb) and 4.49 us at the slow, hot, 1.98 V crossing (commit 51388d7); the model's law: offset(code) agrees with the transistors within 10.1 uV over the 64 codes at tt (model, `signoff run`, commit cc732fb; row model_agreement, limit 150), and the planted fault bit3_unit_short (bit 3 one unit short), which moved it to 367.8 uV in a patched copy of commit ddc52f9, is caught by that run's fault check |
| R5 phase-margin budget | ac at 10, 30 and 50 pF at every corner | met, extracted: 60.9 deg worst (ff, 50 pF) against 55; 57.2 deg at slow, cold, 1.62 V with the passives low (crossing, extracted); the model's pole list (ribvane/smallsignal.py) puts the phase margin 1.4 to 3.3 deg under the transistors' over tt, ss and ff at -40, 27 and 125 C and 10 to 50 pF (make pm-record, commit 80364db) |
| R6 ss_hot as the lowest-bandwidth corner | the locked corner ss_hot, ac | met, extracted: 3.27 MHz at ss_hot, the lowest of the four; 3.59 MHz at slow, hot, 1.98 V with the passives high (crossing, extracted) |
| R7 trim sign, search ends, reltol | tests/test_trim.py; faults inverted_trim_sign, doubled_lsb, missing_result, worst_corner_order; trim bench | met: each fault is caught by its test (sign-off run); trimmed offset 165 uV worst at tt, 20 seeds (trim, extracted, commit 545be3a); each code is an operating point checked for a running reference (design notes) |
| R8 gain at OUT = 0.1 V | ac (gain at 0.1 V, second-stage gain per case) | met, extracted: 67.4 dB worst (ff), 66.4 dB at the fast, hot, 1.62 V crossing |
| R9 TG PMOS half, k = Rc gm_out | core_op (k_min, k_max) | k 1.82 (ss) to 4.78 (ff), 1.76 to 6.39 over the crossings: above the 1.5 floor everywhere, but the spread is 2.6 : 1 against the 2 : 1 budget (pending, budget_k) (core_op, schematic, commit b498407) |
| R10 trim step in signed order | trimdac (step_uv); the step test of tests/test_trim.py | met: the step is taken between neighbours in signed order, never sorted |
| R11 start-up figure of a dead reference | startup (no value under 55 mV across RB, half the typical 110 mV; 1 us and 10 us ramps); fault startup_cut | supply_us 3.25 us worst over the four corners (ff; `signoff run`, commit cc732fb) and 4.25 us at the fast, hot, 1.62 V crossing (10 us ramp; commit 51388d7), both extracted: the trim DAC's reference loads PB (design notes); the start-up kick wired to NB in a patched copy leaves the reference dead and gives no time (fault startup_cut, fails startup_supply) |
| R12 kind models judges no drawing | signoff/rv_core.toml of kind analog: DRC (KLayout and Magic), LVS, extraction, the core's row core_quiescent, the layout fault cc_top_plate_via | built: `make layout` ends SIGNOFF PASS (commit 0c622ca); core_quiescent 195 to 411 uA against 150 .. 450 (core_alone, extracted, commit 6b32eda) |
| S1 a power-down pin that does nothing passes every row | startup (PD held 40 us; supply current and current into OUT at 0 V and VDD; pd_us only when both are under 1 uA); rows power_down_supply and power_down_out_leakage; fault pd_without_effect | fixed: the slip is caught; power-down supply 0.74 uA worst (ff, extracted) and 0.73 uA at the fast, hot, high-passives crossing; current into OUT 0.16 uA worst (crossing) |
| S2 the ac bench left out the 10 kOhm source at INP | ac feeds INP through 10 kOhm | fixed: the source pole is in every ac run; the pair's gate area was cut to a third for it (design notes, revision 2) |
| R13 phase-margin sum at ff, 50 pF with k ≤ 3 | ac at 10, 30 and 50 pF; gain margin (gm_db) per case; core_op k | met, extracted: 60.9 deg at ff, 50 pF (72.0 at 10 pF); gain margin 12.9 dB worst (ff, 50 pF); k 1.82 to 4.78 (core_op, schematic, commit b498407: the zero above the UGB, LHP); p3, the nulling resistor's pole, is printed by the model bench: 548.5 MHz at tt (model, commit 9141925) |
| R14 top source's cascode saturated when fast and hot; twin matched | core_op (MTC margin, MT V_SD - V_DSAT, top - twin) at ff and at the crossings | met: MTC margin 43.7 mV worst at ff, 46.0 mV at fast, hot, 1.62 V and 22.5 mV at fast, hot, 1.98 V with the passives high (above 0 = 50 mV over V_DSAT); top less twin 7.6 nA worst |
| R15 GP must follow A | core_op (gpa_min, from a 1 mV step at DC); ac (v(GP)/v(A) per case) | met: v(GP)/v(A) 0.98 worst over the four corners (core_op, schematic; budget 0.8), 0.87 at the fast, hot, high-passives crossing; 0.998 worst in the ac bench, extracted |
| R16 D3 a port | every bench at tt runs (the circuit works at all); rv_input, rv_classab and rv_core carry D3 | met: D3 is wired in the top netlist with its wire load; every bench runs at every corner |
| R17 offset budget with the trim's drift | trim at every corner, 20 seeds; the untrimmed sigma from the mid-code measurements | trimmed offset 751 uV worst over the corners (ss_hot; limit 2000) and 165 uV at tt (limit 600); untrimmed sigma 1.30 mV at tt against the 1.0 mV budget (pending, budget_offset_sigma; three attempts in the design notes reach 0.97 mV only at 54.3 deg of phase margin at ff) (trim, extracted, commit 545be3a) |
| R18 the start-up branch holds the reference in low-power mode | bias_op in both modes (XS, both branch currents and their ratio, the start-up's release margin); startup at lp = 1; rows lp_startup_supply, lp_startup_power_down | release fixed: the start-up's pull-up now stops when the core is released (MSE2, gate PDCB), which is before any mode is applied; XS sits under 5 uV in both modes at the four corners (bias_op, commit 85b4776; at RB x 3 with the old branch XS read 591 mV and the margin 1.10). The margin of MSD's sink over the pull-up while it runs is 3.5 to 6.1 at full speed. Open: the branch currents agree within 6 to 11 % at full speed and 12 to 20 % in low-power mode, not 2 % (pending, budget_bias_balance); the low-power start-up takes 5 to 7 us, not 5 (pending rows) |
| R19 one trim code for both modes; the top source's cascode bias | trimdac (lsb_ratio, the LSB in low-power mode over full speed); trim (vos_lp_uv: each die's low-power offset with its full-speed code); core_op at lp = 1 (MT's V_SD - V_DSAT); rows lp_offset_tt, lp_offset_corners | the DAC's reference has a low-power share (MRX, 22/154.2 of MR): lsb_ratio 1.001 at tt, 1.080 at ss, 0.918 at ff (schematic core, commit e69e373; pending, budget_lsb_ratio for the +-5 %); the offset rows are met: 905 uV worst at tt over 20 dice and 1,377 uV over the 80 dice of the four corners (trim, `signoff run signoff/ribvane.toml`, commit 2527abb; until that commit lp_offset_corners ran at typical only, as a row with samples does unless it names its corners); at the five crossings the LSB ratio is 0.946 to 1.031 (trimdac --at lp=1, commit 76a174c, docs/crossings.md); RC has a segment in RB's ratio on the mode line, and MT keeps saturation in low-power mode (it was 16 mV short without it) |
| R20 everything timed from PB runs slower in low-power mode; a mode change while running | startup, trimwake and wake at lp = 1; modechange (LP toggled at codes 0 and +-31); rows lp_startup_*, lp_trim_wake, lp_wake_glitch, mode_change_glitch, mode_change_settle | the macro always wakes at full speed and rv_bias applies LP only after the lift and the DAC's kick (LPI = LP and N3B and KB); the wake-up excursion in low-power mode is the full-speed one (met). MR on a line of its own was tried and taken back (it slowed the trim's wake-up past its row; design notes). Open with their attempts (pending): the low-power start-up (5 to 7 us), the low-power trim wake-up (8 to 12 us), the mode change's excursion (19 to 28 mV) and its settling (7 to 9 us) |
| R21 the area goal | each drawn block's configuration prints CELL.area_um2 | the core grew to 20,561 um2 with RC's low-power segment (budget 19,500; pending, budget_area_core); the input stage, the DAC, the bias and the macro are not drawn yet (pending: rv_input_layout, rv_bias_layout, ribvane_macro) |
