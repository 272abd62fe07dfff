# Ribvane

Ribvane is a trimmed class-AB output buffer, a hard macro for a SKY130 microcontroller. It copies a
DAC or reference voltage of 0.1 to 0.5 V onto a pin loaded by 10 kOhm and 10 to 50 pF, with 3 MHz of
unity-gain bandwidth and, after a one-point production trim, under 0.6 mV of offset. It runs from
one 1.62 to 1.98 V supply, -40 to 125 C, and draws 360.7 uA at typical (1.8 V, 27 C, no load,
mid-code; results below); at the fast, hot corner (ff, 1.98 V, 125 C, no load, mid-code) it draws
more than 500 uA, 570.3 uA (`signoff sim signoff/ribvane.toml idd --corner ff`, commit 50a3926). A
power-down pin turns the bias and both output devices off and leaves the pin high-impedance; a
6-bit sign-magnitude trim sets the offset. A low-power pin LP makes the low-power mode by mirror ratios: the reference and the bias
lines PB and NB keep their level, LP cuts 8 of the tail's 12 legs and 9 of the 11 legs that feed PF,
the gate line of the class-AB stage's currents (the top source and its twin, the loops' references,
the replica), and steers two of the three sub-cells of each trim-DAC unit off the code, so the one trim
code that the tester records at full speed serves both modes (about 118 uA at typical in low-power
mode, results below); the macro wakes in its selected mode. The circuits are hand-written SPICE on the kit's devices (nfet_01v8, nfet_01v8_lvt,
pfet_01v8, pfet_01v8_lvt, cap_mim_m3_1, res_high_po).

Every block is in transistors. The core (rv_classab, rv_output and rv_comp with its replica) is
drawn by a short klayout.db script and extracted, and every bench simulates the buffer with the
extracted core; the bias, the input stage and the trim DAC stay schematic. `signoff/pending` lists
every open item with its figure. The offset-versus-code model (ribvane/model.py) is checked against
the transistors at every trim code, and docs/datasheet.md, written by `make datasheet` from a whole
sign-off run and the model's records, gives every figure marked model, schematic or extracted.
Ribvane has no logic (the six trim bits and PD are pins), so it has no logic bench, no OpenROAD flow
and no logic fault.

## Block diagram

```
 PD, LP ─► rv_bias ── PB, NB (bias gate lines), PDC, PDCB (core power-down) ───┐
           constant-gm beta multiplier + start-up + wake-up sequence           │
           LP buffered into the mode lines LPM, LPMB and the slow LPS          │
 INP ─► rv_input ─────── A = GN ──► rv_classab ── GP ──► rv_output ──► OUT ───┤
 INN ─►  P-LVT pair (well at VDD)    floating        GN ─►  CS push-pull       │
 TRIM ─► cascoded N-LVT load         translinear AB         PD switches        │
         + rv_trimdac                PF: top source, twin                      │
                          A = GN ◄── rv_comp: TG (replica-biased) ─ Cc ◄───────┘
                          rv_core = rv_classab + rv_output + rv_comp (the drawn core)
```

| Block | File | Job |
|---|---|---|
| rv_bias | ip/rv_bias.sp | beta multiplier (K = 4, res_high_po), I_U = 5 uA, start-up branch (its pull-up off once the core is released), power-down; wake-up sequence: the core's power-down released about 0.5 us after the reference runs, then node A lifted for about 60 ns (WAKEB); LP buffered into the mode lines LPM and LPMB and their slow twin LPS for the tail, the cascode feed and the core (the reference keeps its level in both modes) |
| rv_input | ip/rv_input.sp | pfet_01v8_lvt pair (30 uA tail in 12 legs, 8 of them cut in low-power mode), cascoded nfet_01v8_lvt mirror load (its cascode gate's feed cut alike), the switch that lifts node A as the core wakes |
| rv_trimdac | ip/rv_trimdac.sp | units of three sub-cells for every bit and its 48-unit diode, an l=20 reference on PB; in low-power mode two sub-cells of each unit leave the code and dump to VDD, so that one code serves both modes; units steered to A, D3 or a dump node, a wake-up kick for the units' gate line |
| rv_classab | ip/rv_classab.sp | Monticelli floating class-AB control, two translinear loops; the top source, its twin, the loops' references and the replica's feed on a gate line PF whose feed is cut in low-power mode, with a kick that brings PF to its level at a wake-up |
| rv_output | ip/rv_output.sp | common-source push-pull (Iq about 240 uA), power-down switches |
| rv_comp | ip/rv_comp.sp | Cc (MIM, about 5.3 pF of plate) in series with a transmission gate whose replica bias makes Rc track 1/(gm_outP + gm_outN) |
| rv_core | ip/rv_core.sp, layout/rv_core.py | rv_classab + rv_output + rv_comp; drawn (klayout.db script, the kit's Magic device generators) |
| ribvane | ip/ribvane.sp | the top: the blocks and the estimated wire loads between them |

The transmission-gate nulling resistor is what sets the design apart: its NMOS half is biased by a
two-diode replica of the output NMOS, so its conductance follows the output stage's summed
transconductance and the compensation zero stays in the left half-plane over the corners. The trim
step is a fixed fraction of the input pair's own I/gm1.

## Results

<!-- BEGIN results: generated by make datasheet (ribvane/datasheet.py) from the last sign-off run; edits here are overwritten -->

Each figure is the worst over the corners, conditions and seeds of its row, from `signoff run signoff/ribvane.toml` at commit fa46c0449628 (SIGNOFF OPEN), and the core's row from `signoff run signoff/rv_core.toml` at commit fa46c0449628. Marks: 'schematic + extracted core' is the whole buffer with rv_bias and rv_input (with rv_trimcell, rv_trimdac) as schematics and rv_core extracted by Magic; 'extracted' is the drawn core alone, from its extracted netlist; 'model' is a figure of the offset-versus-code model. The LP = 1 columns hold the low-power twin of each full-speed row (the row lp_NAME with the same figure, run with LP = 1); a row of one mode only fills that mode's columns, and the rows of the change of mode, which switch LP while the buffer runs, fill the first ones. The datasheet (Ribvane datasheet, sections Specification table, Power-down and start-up, and Loop gain and step) gives the typical figures, each corner, the falling step's settling and the curves.

| Row | Limit | Worst figure (where) | Status | Mark | LP = 1: Limit | LP = 1: Worst figure (where) | LP = 1: Status | LP = 1: Mark | Bench |
|---|---|---|---|---|---|---|---|---|---|
| Offset after trim, tt | ≤ 600 uV | 147.2 uV (tt sample 15; worst of 20) | met | schematic + extracted core | no row |  |  |  | trim |
| Offset at every corner, same codes | ≤ 2000 uV | 605.3 uV (ss sample 5; worst of 80) | met | schematic + extracted core | no row |  |  |  | trim |
| Trim range (smaller side), at 27 C and 1.8 V on each process | ≥ 9 mV | 9.762 mV (tt temp=27 vdd=1.8 sample 2; worst of 10) | met | schematic + extracted core | no row |  |  |  | trimdac |
| Largest trim step in signed order, at 27 C and 1.8 V on each process | ≤ 400 uV | 341.2 uV (tt temp=27 vdd=1.8 sample 1; worst of 10) | met | schematic + extracted core | ≤ 400 uV | 295 uV (ss lp=1 temp=27 vdd=1.8; worst of 4) | met | schematic + extracted core | trimdac |
| Unity-gain bandwidth, 30 pF | ≥ 3 MHz | 3.358 MHz (ss_hot; worst of 4) | met | schematic + extracted core | ≥ 1 MHz | 1.309 MHz (ss_hot lp=1; worst of 4) | met | schematic + extracted core | ac |
| Phase margin, 10 / 30 / 50 pF | ≥ 55 deg | 61.08 deg (ff cload=50p; worst of 12) | met | schematic + extracted core | ≥ 55 deg | 65.82 deg (ff cload=50p lp=1; worst of 12) | met | schematic + extracted core | ac |
| Open-loop DC gain, 10 kOhm, OUT = 0.1 .. 0.5 V | ≥ 55 dB | 64.45 dB (ff; worst of 4) | met | schematic + extracted core | ≥ 55 dB | 74.32 dB (ff lp=1; worst of 4) | met | schematic + extracted core | ac |
| Follower step 0.1 to 0.5 V, to 0.1 % | ≤ 1000 ns | 327.9 ns (ss; worst of 4) | met | schematic + extracted core | ≤ 3000 ns | 1019 ns (ss lp=1; worst of 4) | met | schematic + extracted core | step |
| Supply current, no load, mid-code (tt only) | ≤ 500 uA | 360.7 uA (tt) | met | schematic + extracted core | ≤ 130 uA | 117.7 uA (tt lp=1) | met | schematic + extracted core | idd |
| Bias start-up after a 1 us and a 10 us supply ramp | ≤ 5 us | 1.688 us (ff; worst of 4) | met | schematic + extracted core | ≤ 5 us | 1.754 us (ff lp=1; worst of 4) | met | schematic + extracted core | startup |
| Bias start-up after power-down release | ≤ 5 us | 1.711 us (ss_hot; worst of 4) | met | schematic + extracted core | ≤ 5 us | 1.68 us (ss_hot lp=1; worst of 4) | met | schematic + extracted core | startup |
| Whole buffer follows a 0.1 .. 0.5 V staircase (tt only) | ≤ 2000 uV | 28.66 uV (tt) | met | schematic + extracted core | no row |  |  |  | follow |
| Whole buffer follows a 0.1 .. 0.5 V staircase | ≤ 2000 uV | 88.36 uV (ff; worst of 4) | met | schematic + extracted core | ≤ 2000 uV | 46.98 uV (ff lp=1; worst of 4) | met | schematic + extracted core | follow |
| Offset model against transistors, every code (tt) | ≤ 150 uV | 11.18 uV (tt) | met | model | no row |  |  |  | model |
| Input noise at 10 kHz (stretch) | ≤ 40 nV/rtHz | 37.94 nV/rtHz (ss_hot; worst of 4) | met | schematic + extracted core | ≤ 60 nV/rtHz | 48.65 nV/rtHz (ss_hot lp=1; worst of 4) | met | schematic + extracted core | noise |
| PSRR at 10 kHz (stretch) | ≥ 40 dB | 68.88 dB (ss; worst of 4) | met | schematic + extracted core | ≥ 40 dB | 63.48 dB (ss lp=1; worst of 4) | met | schematic + extracted core | psrr |
| Supply current in power-down (project row) | ≤ 1 uA | 0.6626 uA (ff; worst of 4) | met | schematic + extracted core | ≤ 1 uA | 0.6241 uA (ff lp=1; worst of 4) | met | schematic + extracted core | startup |
| Current into OUT in power-down, OUT at 0 V or VDD (project row) | ≤ 1 uA | 0.1332 uA (ff; worst of 4) | met | schematic + extracted core | ≤ 1 uA | 0.1331 uA (ff lp=1; worst of 4) | met | schematic + extracted core | startup |
| Trim wake-up: OUT within 0.2 mV after PD release, code +31 (project row) | ≤ 5 us | 3.445 us (ss_hot; worst of 4) | met | schematic + extracted core | ≤ 5 us | 4.883 us (ss_hot lp=1; worst of 4) | met | schematic + extracted core | trimwake |
| Wake-up glitch on OUT, 0.1 V in, 30 pF, after a 10 us supply ramp or a PD release (project row) | ≤ 10 mV | 4.756 mV (tt; worst of 4) | met | schematic + extracted core | ≤ 10 mV | 6.692 mV (tt lp=1; worst of 4) | met | schematic + extracted core | wake |
| Bias start-up after a PD pulse of 2 ns to 2 us while running, 0.1 and 0.3 V in (project row) | ≤ 5 us | 3.296 us (ss_hot inp=0.3; worst of 8) | met | schematic + extracted core | ≤ 5 us | 3.329 us (ss_hot inp=0.1 lp=1; worst of 8) | met | schematic + extracted core | pdpulse |
| Low power: offset at tt with the full-speed trim code | no row |  |  |  | ≤ 1000 uV | 598.7 uV (tt sample 5; worst of 20) | met | schematic + extracted core | trim |
| Low power: offset at every corner with the full-speed trim code | no row |  |  |  | ≤ 2000 uV | 952.5 uV (ss sample 10; worst of 80) | met | schematic + extracted core | trim |
| Change of mode (LP raised and lowered while running): excursion of OUT, codes 0 and +-31 | ≤ 10 mV | 14.08 mV (ss_hot cload=50p; worst of 8) | missed (pending) | schematic + extracted core | no row |  |  |  | modechange |
| Change of mode: OUT within 0.3 mV of its final level after LP's edge | ≤ 5 us | 4.519 us (ss_hot cload=10p; worst of 8) | met | schematic + extracted core | no row |  |  |  | modechange |
| Core alone: quiescent current at OUT = 0.3 V (signoff/rv_core.toml) | ≥ 150 and ≤ 450 uA | 428.2 uA (ff; worst of 4) | met | extracted | no row |  |  |  | core_alone |

<!-- END results: generated by make datasheet -->

The crossings of the ranges (fast and hot at 1.62 V, and so on) are in docs/crossings.md, run once
outside CI with each block's shortest bench. The small-signal model (ribvane/smallsignal.py; no row
of the specification) against the transistors' own loop gain, both at OUT = 0.3 V, mid-code,
10 kOhm and 30 pF, core extracted: UGB 5.48 against 5.40 MHz and PM 69.7 against 71.9 deg at tt;
3.78 against 3.73 MHz and 71.0 against 73.4 deg at ss_hot; 7.14 against 7.01 MHz and 64.4 against
67.2 deg at ff. Over the 27 distinct checks (tt, ss and ff at -40, 27 and 125 C, 10, 30 and 50 pF;
ss_hot is ss at 125 C) the model's UGB is 1.0 to 2.2 % high and its PM 1.4 to 3.3 deg low
(`make pm-record` at commit 80364db, build/records/pm_vs_load.json). The drawn core passes the
KLayout and Magic DRC decks and LVS (netgen); its picture is docs/rv_core_layout.png (written by
`make layout-png`).

## Use

    make bench CORNER=ss TEMP=-40   # gain, phase margin, settling; 10 kOhm and 30 pF on the pin
    make bench CORNER=ss_hot LP=1   # the same in low-power mode (LP pin high)
    make layout                     # the drawn core: GDS, DRC, LVS, extraction, its picture
    make test                       # unit tests, the drawn core, the whole sign-off, the open items

`make bench` takes the corner's own supply, and its own temperature unless TEMP is given
(CORNER defaults to tt, so the defaults are 1.8 V and 27 C); LP=1 runs it, and every other target
that takes CORNER, in low-power mode. `make trim SEEDS=20` runs the tester
procedure on that many mismatch samples at typical and prints each sample's code and the offset
left. `make bias-bench`, `make input-bench` and `make core-bench` run each block's own bench
(operating point, headroom margins, k) at one corner; the core's bench reads device quantities, so
it runs on the core's schematic (`--schematic`). The benches simulate the core extracted from its
GDS, so each target that runs them (bench, trim, model, bias-bench, input-bench, crossings,
offset-record, pm-record, signoff and test) first makes build/layout/rv_core.gds with
`layout/rv_core.py` (run by $PYTHON_EXE, which has klayout) when the file is missing or older than the
script or the kit's Magic start-up files, and leaves it alone otherwise; a fresh clone runs
`make bench` as it is. `make core-bench` runs on the schematics and needs no GDS. `make layout-gds`
runs the script every time. `make layout` makes the GDS in the same way, runs
`signoff run signoff/rv_core.toml` on it (DRC, LVS, extraction, the core's own row and its planted
layout fault) and writes docs/rv_core_layout.png through `make layout-png`, which draws the
picture alone: it names no commit, so the same GDS gives the same bytes, and `make test` does not
write it. `make crossings` runs the blocks' benches at the five crossing corners (outside CI;
docs/crossings.md).

`make model` runs the offset-versus-code model's bench (ribvane/model.py) at one corner (CORNER=tt
by default): the law's parameters from the block simulations, the table of the 64 codes with the
model's and the transistors' offset, err_uv (the row model_agreement, judged at typical), and the
small-signal model's UGB and phase margin beside the transistors'. Two records by the model run
outside CI: `make offset-record` writes build/records/trimmed_offset.json (the trimmed offset of 1,000
dice a corner, from the law at each corner and the 20 measured dice a corner of the last sign-off
run's trim bench), and `make pm-record` writes build/records/pm_vs_load.json (the small-signal model's
phase margin and UGB from 10 to 50 pF at tt, ss, ss_hot and ff, each at -40, 27 and 125 C, with the
transistors' loop gain at 10, 30 and 50 pF beside it). `make datasheet` (`ribvane/datasheet.py`, not
part of `make test`) reads the last sign-off runs in build/signoff/ribvane and build/signoff/rv_core
and the two records in build/records, and writes docs/datasheet.md, its curves (docs/loop_gain.png,
step.png, offset_vs_code.png, trimmed_offset.png) and this README's results section, each figure
marked schematic, extracted or model and naming its run; a missing or garbled input stops it with
the file's name, and nothing is written (`make datasheet RUN=FOLDER` reads another run, such as a
`signoff sim` folder, and then says that it is not a sign-off). The order after a sign-off run is
`make offset-record pm-record datasheet`.

## Sign-off

The project needs the sign-off command `signoff` (installed on the machine, with ngspice, Magic,
netgen and the SKY130 kit under `$PDK_ROOT`; the layout script needs the klayout Python module);
`.ci/run` fails if any is missing. `make test` runs the unit tests, builds the core's GDS where it is
missing or out of date, then `signoff run signoff/rv_core.toml` (the drawn core: DRC, LVS,
extraction, its row and layout fault) and `signoff run signoff/ribvane.toml`, which simulates every
bench at the four corners of the locked limits with the core extracted, with mismatch seeds for the
trim rows, and holds each figure to the specification. Each run's last line is its verdict: only SIGNOFF PASS is signed off. While
items stand in `signoff/pending` the buffer's run ends SIGNOFF OPEN.

## Layout of the repository

- `ip/`: one block a file, hand-written SPICE subcircuits with the reason for each size beside it.
- `layout/`: `rv_core.py`, the klayout.db script that draws the core; `rv_core_png.py`, its picture.
- `benches/`: plain ngspice decks, one per figure family; `benches/blocks/`: each block's own bench.
- `ribvane/trim.py`: the tester's trim procedure (product code); `ribvane/report_trim.py`: `make trim`.
- `ribvane/model.py`: the offset-versus-code model and its `model` bench; `ribvane/offset_record.py`:
  its record of the trimmed offset over 1,000 dice.
- `ribvane/smallsignal.py`: the two-stage small-signal model of the follower loop (A0, GBW, p2, the
  nulling resistor's zero and pole, the class-AB, mirror, fold and source poles), its parameters from
  the operating point that it simulates at the corner, the transistors' loop gain beside it, and the
  record of phase margin against load (`make pm-record`).
- `ribvane/datasheet.py`: `make datasheet`.
- `tests/`: unit tests of the trim procedure, the models and the datasheet's generator;
  `tests/cases/`: the inputs that the project wrote for them; `tests/faults/`: deliberate test bugs,
  applied to a copy by the sign-off's fault check.
- `signoff/`: the configurations (the buffer; the drawn core), the locked limits (an equal copy) and
  the list of open items. `crossings/`: the crossing corners, a configuration outside CI.
- `docs/design-notes.md`: each design failure met, with cause and fix; `doc/design_review.rst`: the
  review table of the plan's findings (Ribvane design review table): each finding's failing case,
  severity, fix and the run that covers it; `docs/crossings.md`: the crossings.
