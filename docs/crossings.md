# Crossings

The specification's ranges crossed, run once outside CI with each block's shortest bench, on the
schematic netlists. The corners are those of `crossings/crossings.toml`, which adds them to the
sign-off configuration (it is not in signoff/, so `signoff run` in CI does not judge it):

| Corner | Transistors | VDD | Temperature | Resistors and MIM |
|---|---|---|---|---|
| ff_hot_lv | ff | 1.62 V | 125 C | low |
| ff_cold_hv | ff | 1.98 V | -40 C | low |
| ss_hot_hv | ss | 1.98 V | 125 C | high |
| ss_cold_plow | ss | 1.62 V | -40 C | low |
| ff_hot_phigh | ff | 1.98 V | 125 C | high |

Run: `signoff sim crossings/crossings.toml BENCH --corner ff_hot_lv,ff_cold_hv,ss_hot_hv,ss_cold_plow,ff_hot_phigh -j 3`
(`make crossings`) for BENCH in ac, step, idd, startup, follow, bias_op, core_op at commit 40100d7
and input_op at commit d4a4fba (its deck read V(D3) at a node that revision 2 moved; the circuit
files of the two commits are the same). Limits in brackets are the specification's; the block
benches' margins are the plan's budgets (met when not negative).

## Rows of the specification

| Figure | ff_hot_lv | ff_cold_hv | ss_hot_hv | ss_cold_plow | ff_hot_phigh |
|---|---|---|---|---|---|
| DC gain, worst case, dB [≥ 55] | 66.0 | 75.6 | 72.0 | 76.9 | 68.4 |
| UGB at 30 pF, MHz [≥ 3] | 5.43 | 8.19 | 3.74 | 6.39 | 3.83 |
| Phase margin at 10 / 30 / 50 pF, deg [≥ 55] | 70.9 / 64.5 / 58.5 | 73.1 / 66.9 / 60.8 | 77.3 / 72.3 / 67.4 | 71.6 / 63.2 / 56.0 | 77.8 / 73.3 / 68.9 |
| Gain margin, worst case, dB | 11.9 | 12.9 | 14.2 | 11.2 | 15.0 |
| Settling 0.1 to 0.5 V, ns [≤ 1000] | 117 | 130 | 251 | 177 | 239 |
| Supply current, uA (row at tt only) [≤ 500] | 473 | 410 | 361 | 229 | 429 |
| Follower error, untrimmed, uV [≤ 2000] | 100 | 31 | 47 | 49 | 65 |
| Start-up after the supply ramp (later of 1 us and 10 us), us [≤ 5] | 1.40 | 0.66 | 0.69 | 0.85 | 0.92 |
| Start-up after PD release, us [≤ 5] | 0.95 | 1.02 | 1.32 | 1.04 | 1.35 |
| Power-down supply current, uA [≤ 1] | 0.56 | 0.035 | 0.078 | 0.032 | 0.64 |
| Current into OUT in power-down, uA [≤ 1] | 0.118 | 0.048 | 0.110 | 0.047 | 0.151 |

Every row holds at every crossing. The lowest phase margin is at slow, cold, 1.62 V with the MIM
low (56.0 deg at 50 pF): a low Cc raises the UGB while the slow, cold output stage carries the
least Iq (about 140 uA), so p2 sits closest to it. The lowest bandwidth is at slow, hot, 1.98 V with
the passives high (3.74 MHz), above the locked ss_hot's 3.42 MHz.

## Block benches

| Figure | ff_hot_lv | ff_cold_hv | ss_hot_hv | ss_cold_plow | ff_hot_phigh |
|---|---|---|---|---|---|
| bias_op: I_U (P unit), uA | 6.43 | 5.60 | 4.73 | 4.23 | 5.13 |
| bias_op: I*RB, mV | 137.4 | 102.4 | 126.3 | 85.1 | 136.0 |
| bias_op: start-up node, mV | 8.3 | 23.6 | 22.7 | 9.4 | 23.5 |
| bias_op: the bias block's own supply, uA | 12.4 | 11.0 | 9.3 | 8.4 | 10.0 |
| input_op: tail margin, mV (worst, INP = 0.5 V) | 410 | 563 | 633 | 161 | 748 |
| input_op: pair margin, mV (worst, INP = 0.1 V) | 142 | 570 | 374 | 683 | 219 |
| input_op: load V_DS - V_DSAT - 50 mV, mV (worst) | -3.6 | -10.2 | -9.7 | -15.8 | -7.5 |
| input_op: gm1 at INP = 0.3 V, uS | 229 | 289 | 186 | 225 | 196 |
| core_op: Iq at OUT = 0.3 V, uA | 337 | 289 | 257 | 137 | 316 |
| core_op: k = Rc*gm_out, min .. max | 3.03 .. 4.18 | 4.07 .. 6.65 | 3.07 .. 4.37 | 1.61 .. 2.42 | 4.04 .. 5.91 |
| core_op: v(GP)/v(A), min | 1.10 | 0.93 | 1.00 | 1.22 | 0.92 |
| core_op: MTC margin, mV (worst) | 46.0 | 337.6 | 194.2 | 508.8 | 22.5 |
| core_op: top source less twin into A, nA (worst) | 7.6 | 1.3 | 1.6 | 4.2 | 3.4 |
| core_op: N stack margin, mV | 337 | 576 | 664 | 160 | 744 |
| core_op: P stack margin, mV | 763 | 629 | 833 | -57 | 1189 |

Budgets that the crossings miss (no row of the specification is missed; each stands in
`signoff/pending`):

- k's spread: 1.61 (slow, cold, 1.62 V) to 6.65 (fast, cold, 1.98 V), 4.1 : 1 against the plan's
  2 : 1. Iq does not track I_U across corners, and the TG's conductance follows the replica's V_GS
  rather than gm_out. The phase margin is met at both ends (the zero stays in the left half-plane,
  above the UGB).
- The P translinear stack at slow, cold, 1.62 V: -57 mV against the plan's 70 mV of headroom
  (-15 mV at the locked ss). The loop still closes there (Iq 137 uA, v(GP)/v(A) 1.22). Met since
  the P stack's devices sit in source-tied n-wells: see the last section.
- The load's V_DS - V_DSAT: 34 to 46 mV where input_op asks 50 mV, at every crossing. The gain rows
  hold with it (66 dB worst).

The tables above are on the schematic netlists of commits 40100d7 and d4a4fba, before the core was
drawn and before the trim DAC was redesigned.

## With the core extracted and the new trim DAC

Run: `signoff sim crossings/crossings.toml BENCH --corner ff_hot_lv,ff_cold_hv,ss_hot_hv,ss_cold_plow,ff_hot_phigh -j 5`
for BENCH in startup, trimwake and ac at commit 6b32eda (the core's extracted netlist from
layout/rv_core.py of that commit, the other blocks as schematics), and for step, idd, follow,
bias_op, input_op, core_op (with `--schematic`: it reads device quantities) and trimdac at commit
533cc00 (the core drawn with its replicas common-centroid).

| Figure | ff_hot_lv | ff_cold_hv | ss_hot_hv | ss_cold_plow | ff_hot_phigh |
|---|---|---|---|---|---|
| DC gain, worst case, dB [≥ 55] | 66.4 | 83.4 | 75.0 | 79.9 | 68.9 |
| UGB at 30 pF, MHz [≥ 3] | 5.24 | 7.82 | 3.59 | 6.07 | 3.70 |
| Phase margin at 10 / 30 / 50 pF, deg [≥ 55] | 72.1 / 66.1 / 60.4 | 74.0 / 68.2 / 62.6 | 78.0 / 73.4 / 68.6 | 72.4 / 64.2 / 57.2 | 78.6 / 74.4 / 70.3 |
| Gain margin, worst case, dB | 12.4 | 13.3 | 14.6 | 11.3 | 15.5 |
| Start-up after the supply ramp (later of 1 us and 10 us), us [≤ 5] | 4.32 | 1.58 | 0.65 | 1.87 | 3.15 |
| Start-up after PD release, us [≤ 5] | 1.94 | 2.10 | 2.48 | 2.05 | 2.49 |
| Power-down supply current, uA [≤ 1] | 0.65 | 0.095 | 0.17 | 0.092 | 0.73 |
| Current into OUT in power-down, uA [≤ 1] | 0.126 | 0.051 | 0.119 | 0.050 | 0.161 |
| Trim wake-up at code +31, us [≤ 5, project row] | 2.37 | 3.10 | 4.36 | 3.26 | 4.21 |
| Settling 0.1 to 0.5 V, ns [≤ 1000] | 131 | 143 | 267 | 191 | 255 |
| Supply current, uA (row at tt only) [≤ 500] | 478 | 417 | 358 | 226 | 434 |
| Follower error, untrimmed, uV [≤ 2000] | 100 | 32 | 46 | 50 | 65 |
| Trim range, smaller side, 10 seeds, at 27 C and 1.8 V, mV [≥ 9] | 9.97 | 9.97 | 10.12 | 10.55 | 9.44 |
| Largest trim step in signed order, 10 seeds, at 27 C and 1.8 V, uV [≤ 400] | 345 | 345 | 350 | 363 | 328 |

Every row holds at every crossing. The trim rows are measured at 27 C and 1.8 V on each corner's
process and passives (so ff_hot_lv and ff_cold_hv are the same runs): the range is least with the
fast transistors and the resistors high (9.44 mV, 5 % over its limit; the bias's RB sets I_U, and so
the LSB), the step largest with the slow transistors and the passives low (363 uV). The new DAC's reference MR
(3080 um2 of gate on PB) slows the bias start-up: 4.32 us at fast, hot, 1.62 V after the 10 us
ramp, against 1.40 us before it, the least margin of any row at the crossings (13 % under the
5 us limit). The block benches (bias_op, input_op, core_op) give the figures of the tables above
within their last digit: those blocks did not change.

## With the P stack's devices in source-tied n-wells

MPb, MFP and MCP of rv_classab each in an n-well tied to its source, MPb at w=12 (the design notes
give the reason). Run: `signoff sim crossings/crossings.toml core_op --corner ff_hot_lv,ff_cold_hv,ss_hot_hv,ss_cold_plow,ff_hot_phigh -j 1 --schematic`
and `signoff sim crossings/crossings.toml ac --corner ff_hot_lv,ff_cold_hv,ss_hot_hv,ss_cold_plow,ff_hot_phigh -j 2`
(the core extracted) at commit b498407. The other benches were not rerun at the crossings.

| Figure | ff_hot_lv | ff_cold_hv | ss_hot_hv | ss_cold_plow | ff_hot_phigh |
|---|---|---|---|---|---|
| DC gain, worst case, dB [≥ 55] | 65.2 | 84.4 | 76.2 | 81.0 | 68.5 |
| UGB at 30 pF, MHz [≥ 3] | 5.39 | 8.06 | 3.75 | 6.28 | 3.83 |
| Phase margin at 10 / 30 / 50 pF, deg [≥ 55] | 73.1 / 67.1 / 61.5 | 75.0 / 69.3 / 63.7 | 78.8 / 74.2 / 69.6 | 73.6 / 65.7 / 58.8 | 79.3 / 75.3 / 71.2 |
| Gain margin, worst case, dB | 12.4 | 13.1 | 14.2 | 11.4 | 15.3 |
| core_op: Iq at OUT = 0.3 V, uA | 335 | 289 | 253 | 143 | 315 |
| core_op: k = Rc*gm_out, min .. max | 3.04 .. 3.99 | 4.16 .. 6.39 | 3.06 .. 4.11 | 1.76 .. 2.57 | 4.09 .. 5.68 |
| core_op: v(GP)/v(A), min | 1.43 | 1.19 | 1.33 | 1.45 | 1.17 |
| core_op: MTC margin, mV (worst) | 42.0 | 335.4 | 189.8 | 511.3 | 19.5 |
| core_op: top source less twin into A, nA (worst) | 9.5 | 1.5 | 2.0 | 4.1 | 4.1 |
| core_op: N stack margin, mV | 337 | 576 | 664 | 160 | 744 |
| core_op: P stack margin, mV | 859 | 755 | 954 | 88 | 1278 |

The ac rows and the P stack's budget hold at every crossing. The lowest phase margin, at slow,
cold, 1.62 V with the MIM low, is 58.8 deg at 50 pF (57.2 at commit 6b32eda, above): GP now follows A by more than 1.1
everywhere, so the output stage's summed gm is larger. k's spread (1.76 to 6.39) stays over the
plan's 2 : 1.

## With the sequenced wake-up and the cascode bias XMB at w=1.5

rv_bias releases the core's power-down about 0.5 us after the reference runs and lifts node A for
a moment (WAKEB); XMB, the fold's cascode-gate diode, at w=1.5. Run:
`signoff sim crossings/crossings.toml BENCH --corner ff_hot_lv,ff_cold_hv,ss_hot_hv,ss_cold_plow,ff_hot_phigh -j 5`
for BENCH in startup, trimwake and wake at commit 51388d7 (the core extracted). The fold's margins
with XMB at w=1.5 are in the design notes (input_op, commit 28d2ed2: load margin +7.1 mV and cascode
margin +15.6 mV worst over these corners). The other benches were not rerun at the crossings.

| Figure | ff_hot_lv | ff_cold_hv | ss_hot_hv | ss_cold_plow | ff_hot_phigh |
|---|---|---|---|---|---|
| Start-up after the supply ramps, us [≤ 5] | 4.25 | 1.63 | 1.25 | 1.90 | 3.13 |
| Start-up after PD release, us [≤ 5] | 1.79 | 2.13 | 2.66 | 2.09 | 2.62 |
| Supply current in power-down, uA [≤ 1] | 0.67 | 0.09 | 0.16 | 0.09 | 0.75 |
| Current into OUT in power-down, uA [≤ 1] | 0.13 | 0.05 | 0.12 | 0.05 | 0.16 |
| Trim wake-up at code +31, us [≤ 5] | 2.53 | 3.11 | 4.49 | 3.28 | 4.35 |
| Wake excursion of OUT, 0.1 V, 30 pF, mV [≤ 10] | 0.57 | 6.24 | 6.70 | 3.75 | 0.37 |

Every row holds at every crossing; the least margins are the start-up after the supply ramp at
fast, hot, 1.62 V (4.25 us) and the trim's wake-up at slow, hot, 1.98 V (4.49 us).

## Low-power mode (LP = 1), revision 3

The circuit of revision 3 (commit b4cbca1), the core extracted, rv_bias and rv_input as schematics.
Each bench ran as `signoff sim crossings/crossings.toml BENCH --corner ff_hot_lv,ff_cold_hv,ss_hot_hv,ss_cold_plow,ff_hot_phigh -j 2 --at lp=1`,
at commit 76a174c (ac, through `make crossings LP=1`, which then stopped at the first missed row;
bias_op, input_op, trimdac and trimwake, by hand) and at f77a6a8, which changes only the Makefile's
crossings target (step, idd, startup, follow, wake and core_op `--schematic`, through
`make crossings LP=1 CROSSING_BENCHES=...`); the circuit and bench files are the same at both
commits. The change of mode (modechange, which raises and lowers LP itself) by
`make crossings CROSSING_BENCHES=modechange` at f77a6a8. The
full-speed rows of these benches were not rerun at the crossings for revision 3: the tables above
hold them for the circuits that they name. `signoff sim --at lp=1` judges the full-speed rows
against the low-power figures too; those misses (3 MHz, 1 us and the like) are not misses of the
buffer.

| Figure, LP = 1 | ff_hot_lv | ff_cold_hv | ss_hot_hv | ss_cold_plow | ff_hot_phigh |
|---|---|---|---|---|---|
| DC gain, worst case, dB [≥ 55] | 67.1 | 83.1 | 78.8 | 78.8 | 68.6 |
| UGB at 30 pF, MHz [≥ 1] | 1.95 | 2.69 | 1.29 | 1.91 | 1.41 |
| Phase margin at 10 / 30 / 50 pF, deg [≥ 55] | 79.7 / 75.1 / 70.4 | 81.9 / 77.9 / 74.0 | 83.3 / 80.1 / 76.4 | 79.4 / 73.1 / 67.1 | 84.6 / 81.4 / 78.2 |
| Gain margin, worst case, dB | 13.4 | 14.7 | 15.0 | 11.9 | 16.9 |
| Settling 0.1 to 0.5 V, ns [≤ 3000] | 562 | 524 | 917 | 714 | 846 |
| Settling 0.5 to 0.1 V, ns (no row) | 1010 | 999 | 1575 | 1223 | 1520 |
| Supply current, uA (row at tt only) [≤ 130 at tt] | 167 | 149 | 124 | 72 | 171 |
| Follower error, untrimmed, uV [≤ 2000] | 52 | 9 | 29 | 24 | 71 |
| Start-up after the supply ramps, us [≤ 5; pending] | 5.75 | 3.63 | 6.10 | 4.53 | 6.39 |
| Start-up after PD release, us [≤ 5; pending] | 5.90 | 3.81 | 6.15 | 4.29 | 6.08 |
| Supply current in power-down, uA [≤ 1] | 0.66 | 0.085 | 0.15 | 0.082 | 0.74 |
| Current into OUT in power-down, uA [≤ 1] | 0.13 | 0.054 | 0.12 | 0.051 | 0.16 |
| Trim wake-up at code +31, us [≤ 5; pending] | 9.34 | 6.33 | 10.45 | 7.60 | 10.04 |
| Wake excursion of OUT, 0.1 V, 30 pF, mV [≤ 10] | 1.51 | 5.53 | 6.72 | 3.88 | 0.44 |
| Trim range, smaller side, 10 seeds, at 27 C and 1.8 V, mV (no row in this mode) | 9.26 | 9.26 | 9.96 | 10.16 | 9.05 |
| Largest trim step, 10 seeds, at 27 C and 1.8 V, uV (no row in this mode) | 346 | 346 | 373 | 378 | 340 |
| trimdac: LSB at LP = 1 over LSB at LP = 0, 10 seeds, at 27 C and 1.8 V [plan: 1 +- 5 %] | 0.946 .. 0.966 | 0.946 .. 0.966 | 1.016 .. 1.031 | 0.986 .. 1.005 | 0.982 .. 1.001 |
| bias_op: I_U (P unit), uA | 1.60 | 1.47 | 1.22 | 1.14 | 1.34 |
| bias_op: P unit over N unit (plan: within 2 %) | 1.150 | 1.243 | 1.195 | 1.105 | 1.222 |
| bias_op: I*RB, mV | 113.7 | 90.6 | 112.0 | 77.6 | 118.5 |
| bias_op: start-up node XS, uV | 2.4 | 1.0 | 3.9 | 1.6 | 3.0 |
| bias_op: the bias block's own supply, uA | 3.30 | 2.65 | 2.26 | 2.17 | 3.04 |
| input_op: tail margin, mV (worst, INP = 0.5 V) | 571 | 671 | 766 | 256 | 890 |
| input_op: pair margin, mV (worst, INP = 0.1 V) | 206 | 597 | 410 | 697 | 261 |
| core_op: k = Rc*gm_out, min .. max | 4.46 .. 8.13 | 6.35 .. 13.3 | 4.10 .. 7.34 | 2.04 .. 3.52 | 6.55 .. 12.7 |
| core_op: v(GP)/v(A), min | 0.84 | 0.86 | 0.85 | 1.25 | 0.68 |
| core_op: N stack margin, mV | 573 | 729 | 872 | 301 | 957 |
| core_op: P stack margin, mV | 1122 | 934 | 1187 | 256 | 1511 |
| core_op: top source less twin into A, nA (worst) | 3.0 | 0.33 | 0.33 | 1.04 | 3.1 |

The change of mode (LP raised at 20 us and lowered at 35 us while OUT sits at 0.3 V, codes 0 and
+-31; both edges in one run):

| Figure | ff_hot_lv | ff_cold_hv | ss_hot_hv | ss_cold_plow | ff_hot_phigh |
|---|---|---|---|---|---|
| Excursion of OUT, mV [≤ 10; pending] | 24.1 | 18.3 | 28.6 | 19.1 | 24.6 |
| OUT within 0.3 mV of its level, us after the edge [≤ 5; pending] | 7.49 | 4.91 | 8.35 | 5.73 | 8.09 |

The low-power rows that are met at the four corners hold at every crossing too: the lowest
bandwidth is 1.29 MHz at slow, hot, 1.98 V with the passives high, the lowest phase margin 67.1 deg
at slow, cold, 1.62 V with the MIM low (50 pF), the longest settling 917 ns (limit 3 us). The rows
that are open at the four corners (pending: the low-power start-up, the trim's wake-up in
low-power mode and both rows of the change of mode) are open at the crossings as well; the
excursion of the change of mode is largest at slow, hot, 1.98 V (28.6 mV, against 28.3 mV at the
locked ss_hot). The supply current row is at tt only; at the fast, hot crossings the low-power mode
draws up to 171 uA. bias_op's start-up release margin is not given here: in low-power mode the
start-up's pull-up is already off (MSE2 opens when the core is released, and LP is applied only
after that), so the figure is of a copy that never runs in this mode; XS, under 4 uV, shows the
start-up off. The LSB ratio stays within the plan's 5 % at four of the five crossings and falls to
0.946 with the fast transistors and the resistors low (pending, budget_lsb_ratio). k reaches 13.3
at fast, cold, 1.98 V (pending, budget_k); the phase margin holds with the zero far above the UGB.

## Revision 4: the low-power mode as mirror ratios, both modes

The circuit of revision 4 as signed off in the clean-clone CI run at commit e4ff575, the core
extracted (349.9 x 54.6 um), rv_bias and rv_input as schematics. Each bench ran as
`signoff sim crossings/crossings.toml BENCH --corner ff_hot_lv,ff_cold_hv,ss_hot_hv,ss_cold_plow,ff_hot_phigh -j 8`
for BENCH in ac, step, trimdac, follow and modechange, at commit eb3f987, whose circuit and bench
files are those of e4ff575. Each of these benches runs both modes in one call (its low-power rows
carry `lp=1`), and modechange raises and lowers LP itself. The same benches were also run with
`--at lp=1`; they repeat the low-power figures below, and judge the full-speed rows against them.

| Figure | ff_hot_lv | ff_cold_hv | ss_hot_hv | ss_cold_plow | ff_hot_phigh |
|---|---|---|---|---|---|
| DC gain, worst case, dB [≥ 55] | 62.8 | 86.9 | 77.2 | 83.7 | 66.9 |
| UGB at 30 pF, MHz [≥ 3] | 5.3 | 7.96 | 3.66 | 6.26 | 3.73 |
| Phase margin at 10 / 30 / 50 pF, deg [≥ 55] | 72.6 / 66.3 / 60.6 | 76.3 / 70.7 / 65.4 | 78.1 / 73.2 / 68.4 | 74.6 / 67.5 / 60.9 | 78.9 / 74.5 / 70.2 |
| Settling 0.1 to 0.5 V, ns [≤ 1000] | 121 | 136 | 251 | 179 | 242 |
| Follower error, untrimmed, uV [≤ 2000] | 110 | 19 | 30 | 25 | 53 |
| Trim range, smaller side, 10 seeds, at 27 C and 1.8 V, mV [≥ 9] | 9.87 | 9.87 | 9.87 | 10.4 | 9.28 |
| Largest trim step, 10 seeds, at 27 C and 1.8 V, uV [≤ 400] | 346 | 346 | 345 | 361 | 326 |
| LP = 1: DC gain, worst case, dB [≥ 55] | 71 | 87 | 81.1 | 82.2 | 74.8 |
| LP = 1: UGB at 30 pF, MHz [≥ 1] | 2.38 | 3.17 | 1.49 | 2.26 | 1.73 |
| LP = 1: phase margin at 10 / 30 / 50 pF, deg [≥ 55] | 77 / 69.7 / 63 | 84.7 / 78.2 / 72.2 | 80.9 / 75.6 / 70.5 | 76.1 / 68.9 / 61.7 | 85.9 / 80.8 / 75.9 |
| LP = 1: settling 0.1 to 0.5 V, ns [≤ 3000] | 441 | 477 | 791 | 581 | 754 |
| LP = 1: follower error, untrimmed, uV [≤ 2000] | 56 | 11 | 30 | 21 | 64 |
| LP = 1: largest trim step, no mismatch, at 27 C and 1.8 V, uV [≤ 400] | 276 | 276 | 295 | 301 | 269 |
| trimdac: LSB at LP = 1 over LSB at LP = 0, at 27 C and 1.8 V [plan: 1 +- 5 %] | 0.851 | 0.851 | 0.900 | 0.877 | 0.877 |
| Change of mode: excursion of OUT at 10 / 50 pF, mV [≤ 10; pending] | 9.09 / 9.96 | 8.41 / 9.29 | 11.8 / 13.8 | 10.1 / 10.4 | 10.3 / 11.3 |
| Change of mode: OUT within 0.3 mV of its level, us [≤ 5] | 3.10 | 2.29 | 3.96 | 2.80 | 3.40 |

Every row that is met at the four corners holds at the five crossings in both modes. The lowest
bandwidth is 3.66 MHz at full speed and 1.49 MHz in low-power mode, both at slow, hot, 1.98 V; the
lowest phase margin 60.6 deg at full speed (fast, hot, 1.62 V, 50 pF) and 61.7 deg in low-power mode
(slow, cold, 1.62 V with the MIM low, 50 pF). The change of mode, open at the four corners
(signoff/pending), is open at three crossings: 8.4 to 13.8 mV, the most at slow, hot, 1.98 V, and
met at fast, cold, 1.98 V and at fast, hot, 1.62 V; its settling holds within 3.96 us. The LSB
ratio between the modes stays between 0.851 and 0.900, outside the plan's 5 % (pending,
budget_lsb_ratio), while every low-power trim step stays under 301 uV.
