===========================
Ribvane design review table
===========================

One row for each finding of the design review of the plan: R1 to R12 (the plan), S1 and S2 (the
first cut), R13 to R17 (revision 2), R18 to R21 (revision 3: the low-power mode, the rest of the
layout, the macro), R22 to R26 (revision 4: the low-power mode as mirror ratios) and B1 to B9
(found while building revision 4). Each row gives
the failing case, its severity, the fix or the reason for none, and the bench, test or run that
covers it with its status now. The history behind the rows is in the design notes (Design notes,
section Review findings: history).

Severity is judged from the finding's own case as the plan stood: **high** when a row of the
specification would fail or a broken circuit would pass its checks, **medium** when a plan budget
or margin is lost or a figure reads better than the circuit while the rows can still be met, and
**low** when a check would fail a good circuit and no row's figure is at stake.

Runs named in the table:

- *ribvane*: ``signoff sim signoff/ribvane.toml BENCH --corner tt,ss,ss_hot,ff`` unless the row
  names its corners, or ``signoff run signoff/ribvane.toml`` where a row says *run*. Figures marked
  *extracted* have the core's extracted netlist at commit 6b32eda (the trim at commit 545be3a); the
  others are on the schematic netlists at commit d4a4fba (revision 2 of the input stage and the
  core), or name their commit.
- *crossings*: ``signoff sim crossings/crossings.toml BENCH`` at the five crossing corners (Crossings,
  where each section says which circuit it ran).
- *core*: ``signoff run signoff/rv_core.toml`` (the drawn core: DRC, LVS, extraction, its row).
- *pytest*: ``python3 -m pytest -q tests``; *faults*: the planted faults of ``signoff run``.
- *pending*: the item stands in the sign-off's list of open items with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 24 6 24 21 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - R1
     - input pair without headroom at 0.1 V input
     - high
     - pair folded into the load cascodes; n-well at VDD; margins printed
     - input_op (pair_margin_mv, tail_margin_mv); ac and follow at 0.1 V; ribvane, crossings
     - fixed: pair margin +184 mV at ff, +142 mV at fast, hot, 1.62 V (first cut -31 mV); tail
       margin +161 mV worst
   * - R2
     - V(A) against V(D3): systematic offset
     - high
     - A = GN; load and output NMOS alike; the fold's cascodes hold both V_DS equal
     - input_op (V(A), V(D3)); follow, untrimmed; ribvane, crossings
     - met: follow 100 uV worst (first cut 4.06 mV at ff)
   * - R3
     - class-AB branch current lands on node A
     - high
     - one current: the sink mirrors a twin of the top source; cascoded, long L
     - core_op (iab_na); ribvane, crossings
     - met: 5.6 nA worst, 7.6 nA at fast, hot, 1.62 V (budget 50 nA; first cut 224 nA)
   * - R4
     - trim DAC mirrored from D3 loads D3 and compresses its law
     - high
     - DAC with its own diode on a PB copy; units steered to A, D3 or a dump
     - trimdac (range_mv, step_uv); trimwake; model; ac at both full-scale codes; ribvane, run;
       fault bit3_unit_short
     - met: step 327 to 350 uV, range 9.94 to 10.37 mV (commit 3db162f); trim_wake 4.55 us worst;
       model 10.1 uV against 150; fault caught
   * - R5
     - phase-margin budget did not add up
     - high
     - first stage scaled at the same gm/Id; PM as one sum at ff, 50 pF
     - ac at 10, 30 and 50 pF; ribvane (extracted), crossings; make pm-record
     - met: 60.9 deg worst (ff, 50 pF; limit 55); 57.2 deg at slow, cold, 1.62 V
   * - R6
     - lowest UGB is slow and hot, not slow and cold
     - medium
     - fourth locked corner ss_hot; UGB budget 3.4 MHz there
     - ac at ss_hot; ribvane (extracted), crossings
     - met: 3.27 MHz at ss_hot, the lowest of the four corners
   * - R7
     - trim sign taken from the offset's magnitude; search ends undefined
     - high
     - signed measure; sign from mid-code; clamp at +-31; reltol 1e-6
     - test_trim.py (pytest); faults inverted_trim_sign, doubled_lsb, missing_result,
       worst_corner_order; trim
     - met: each fault caught; trimmed offset 165 uV worst at tt, 20 seeds (commit 545be3a)
   * - R8
     - no gain budget at OUT = 0.1 V
     - high
     - output NMOS in weak inversion; A2 and A1 budgets at 0.1 V
     - ac (gain at 0.1 V, second stage per case); ribvane (extracted), crossings
     - met: 67.4 dB worst (ff); 66.4 dB at fast, hot, 1.62 V
   * - R9
     - TG's PMOS half cannot be replica-biased
     - medium
     - NMOS half carries Rc from a replica; PMOS half at most a quarter
     - core_op (k_min, k_max); ribvane, crossings (schematic, commit b498407)
     - open: k 1.82 to 4.78, above 1.5, but 2.6 : 1 against 2 : 1 (pending, budget_k)
   * - R10
     - trim step in binary code order fails a working DAC
     - low
     - steps in signed order, never sorted
     - trimdac (step_uv); the step test of test_trim.py (pytest)
     - met
   * - R11
     - start-up figure passes a dead reference
     - high
     - no value under 55 mV across RB; final current printed
     - startup (1 and 10 us ramps); run; fault startup_cut
     - met: 3.25 us worst (ff), 4.25 us at fast, hot, 1.62 V; fault caught
   * - R12
     - kind models judges no drawing
     - high
     - a configuration of kind analog for the core, its own row and layout fault
     - core (DRC, LVS, extraction, core_quiescent, fault cc_top_plate_via)
     - built: SIGNOFF PASS (commit 0c622ca); core_quiescent 195 to 411 uA (150 .. 450)
   * - S1
     - a power-down pin that does nothing passes every row
     - high
     - PD held 40 us; supply and OUT currents read; pd_us only when both are under 1 uA
     - startup; rows power_down_supply, power_down_out_leakage; fault pd_without_effect
     - fixed: fault caught; power-down supply 0.74 uA worst (ff, extracted); OUT 0.16 uA worst
       (crossing)
   * - S2
     - ac bench left out the 10 kOhm source at INP
     - medium
     - ac feeds INP through 10 kOhm; pair's gate area cut to a third
     - ac; ribvane
     - fixed: the source pole is in every ac run
   * - R13
     - PM sum at ff, 50 pF cannot close with k at most 3
     - high
     - close the sum on built values; zero up to p2; k at least 1.5; p3 above 10 x UGB
     - ac at 10, 30 and 50 pF (gm_db); core_op (k); model (p3); ribvane (extracted)
     - met: 60.9 deg at ff, 50 pF; gain margin 12.9 dB worst; p3 548.5 MHz at tt
   * - R14
     - top source's cascode leaves saturation, fast and hot
     - high
     - VCP tracks MT's saturation voltage; twin's drain held at a copy of V(GP)
     - core_op (MTC margin, top less twin) at ff; crossings
     - met: MTC margin 43.7 mV at ff, 22.5 mV worst crossing; top less twin 7.6 nA
   * - R15
     - folding does not make GP follow A
     - medium
     - equal source transconductance in the floating pair
     - core_op (gpa_min); ac (v(GP)/v(A)); ribvane, crossings
     - met: 0.98 worst (budget 0.8), 0.87 at a crossing
   * - R16
     - D3 not a port: the twin fed nothing
     - high
     - D3 a port of rv_input, rv_classab and rv_core, wired with its wire load
     - every bench at every corner; ribvane
     - met: every bench runs
   * - R17
     - offset budget left out the trim's drift
     - medium
     - drift term in the budget; top source and twin at ten times the area
     - trim, every corner, 20 seeds; untrimmed sigma at tt; ribvane (extracted)
     - met: 751 uV worst (ss_hot; limit 2000), 165 uV at tt (limit 600); open: sigma 1.30 mV
       against 1.0 (pending, budget_offset_sigma)
   * - R18
     - start-up branch holds the reference in low-power mode
     - high
     - pull-up stops at the core's release (MSE2, gate PDCB); release margin at least 3
     - bias_op in both modes (commit 85b4776); startup --at lp=1
     - release fixed: XS under 5 uV in both modes; open: branches agree within 6 to 20 %, not 2 %
       (pending, budget_bias_balance); low-power start-up 5 to 7 us (pending)
   * - R19
     - one trim code cannot serve both modes
     - medium
     - revision 3: the DAC reference's low-power share and RC's segment; replaced in revision 4
       (R22 to R26)
     - trimdac (lsb_ratio); trim (vos_lp_uv); rows lp_offset_tt, lp_offset_corners; run
     - revision 3: offset rows met (905 uV at tt, 1,377 uV over the corners, commit 2527abb);
       lsb_ratio 0.918 to 1.080 (pending, budget_lsb_ratio)
   * - R20
     - everything timed from PB runs slower in low-power mode; mode change while running
     - high
     - revision 3: LP applied after the wake-up; replaced in revision 4 (the macro wakes in its
       selected mode)
     - startup, trimwake and wake --at lp=1; modechange (codes 0, +-31); ribvane
     - revision 3: wake glitch met; open (pending): start-up 5 to 7 us, trim wake-up 8 to 12 us,
       mode change 19 to 28 mV and 7 to 9 us
   * - R21
     - the area goal did not add up
     - medium
     - an area budget per block; input stage and DAC as one band
     - each drawn block's configuration prints CELL.area_um2
     - open: core 20,561 um2 against 19,500 (pending, budget_area_core); input stage, DAC, bias
       and macro not drawn (pending)
   * - R22
     - low-power supply 134 uA against 130 at a share of 1/3
     - high
     - the tail keeps 4 of 12 legs, PF's feed (the whole class-AB) 2 of 11, the DAC 1 of 3 sub-cells
     - idd --at lp=1 at tt (row lp_supply_current); ac --at lp=1; ribvane
     - met: 115 uA at tt; low-power UGB 1.10 MHz at ss, PM 60.3 deg at ff, 50 pF (schematic
       blocks, extracted core)
   * - R23
     - cut top-source and twin legs leave an offset the full-speed code cannot cancel
     - high
     - MT and MT2 on a gate line PF of their own, every leg on; PF's feed in legs
     - trim, 20 seeds, every corner: low-power offset with the full-speed code (rows lp_offset_tt,
       lp_offset_corners); ribvane
     - met: 344 uV at tt, 447 uV over the corners (rehearsal run, tail 3 of 10)
   * - R24
     - cut legs draw channel charge from their gate line
     - high
     - MT, MT2 and MR out of the cut set; PF's feed on a filtered line NBF with a dummy; the DAC's
       sub-cells steered, not cut
     - mode_lines (largest move of PB, NB, GD; plan budget 2 mV each)
     - open: PB 3.0, NB 3.6, GD 12.1 mV worst (pending, budget_line_moves)
   * - R25
     - trim correction lags the tail at a mode change
     - high
     - GD holds; sub-cells steered on the mode lines; the lines ramp over about 1 us (B6)
     - modechange at codes 0 and +-31, 10 and 50 pF (rows mode_change_glitch, mode_change_settle)
     - see signoff/pending for the figures of the last run
   * - R26
     - carry sigma of 0.15 LSB too loose for trim_step
     - high
     - units of three sub-cells, 37.8 um2 (22 um2 gives 0.099 LSB in this kit)
     - trimdac, 10 seeds (rows trim_step, trim_range; carry15_lsb, carry7_lsb)
     - met: carry sigma 0.049 and 0.055 LSB, step 323 to 356 uV, range at least 9.71 mV
   * - B1
     - class-AB references in legs step before the top source on PF (95 to 120 mV at the pin)
     - high
     - references and replica on PF, MSP on NF fed from PF
     - modechange; core_op
     - fixed (design notes, the change of mode as built)
   * - B2
     - class-AB on PF wakes late: OUT to 1 V at a wake-up; 300 mV during a slow, cold supply ramp
     - high
     - PF released with the macro's PD (port PDEB), PF's kick; the core's release 0.6 us after the
       reference
     - wake, both modes, four corners (rows wake_glitch, lp_wake_glitch)
     - met: 5.0 and 6.9 mV worst (schematic blocks)
   * - B3
     - the fold's cascode in triode in low-power mode (gain 53 dB at ff)
     - high
     - NC's feed in legs; XMB w=1.65
     - input_op margins, both modes; ac --at lp=1
     - met: margins at least 62 mV; 73.8 dB at ff
   * - B4
     - the DAC's cut nodes kick node A at the return to full speed (166 mV at code -31)
     - high
     - sub-cells steered in low-power mode instead of cut, first to A and D3, now to VDD (B7)
     - modechange
     - fixed for this mechanism
   * - B5
     - PF's cut feed legs step NB by 30 to 38 mV
     - medium
     - the feed on NBF, 160 kOhm from NB, dummy on NBF
     - mode_lines
     - NB 1.2 to 3.6 mV (pending, budget_line_moves)
   * - B6
     - 20 ns mode lines: the tail's step starves the fold (X4 up 0.9 V)
     - high
     - mode lines ramp over 0.4 to 1.8 us
     - modechange; mode_lines
     - the plan's 30 ns skew budget missed on purpose (pending, budget_mode_lines)
   * - B7
     - sub-cells steered to A and D3 load the fold's low-power current: at code -31, ss, D3's side
       starves and OUT runs away to 0 V
     - high
     - in low-power mode the steered sub-cells dump to VDD
     - a one-copy low-power run at codes -31 and +31, ss, 50 pF (a deck made from modechange's run
       folder, not kept); modechange at 20 ns steps did not show it
     - fixed at ss; no row holds low-power mode at codes -31 and +31 for long at every corner yet
       (pending, lp_hold_bench)
   * - B8
     - with the core drawn, PF's kick starts late when slow and cold (wake_glitch 175.7 mV, lp_wake_glitch
       185.5 mV at ss)
     - high
     - the kick's sense reference three times and its copy MSF twice
     - wake, both modes (rows wake_glitch, lp_wake_glitch)
     - met: wake_glitch 1.1 to 4.8 mV, lp_wake_glitch 1.6 to 6.7 mV over the four corners (CI run, commit e4ff575)
   * - B9
     - a 24 to 50 ns PD pulse stops the reference before CR empties; the start-up stays disarmed (ss,
       ss_hot)
     - high
     - MWS w=4 l=0.15 empties CR within the pulse
     - pdpulse, both modes
     - met: 1.67 to 3.33 us
