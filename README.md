# Ribvane

Ribvane is a trimmed class-AB output buffer, a hard macro for a SKY130 microcontroller. It copies a
DAC or reference voltage of 0.1 to 0.5 V onto a pin loaded by 10 kOhm and 10 to 50 pF, with 3 MHz of
unity-gain bandwidth and, after a one-point production trim, under 0.6 mV of offset. It runs from
one 1.62 to 1.98 V supply, -40 to 125 C, and draws under 500 uA. A power-down pin turns the bias and
both output devices off and leaves the pin high-impedance; a 6-bit sign-magnitude trim sets the
offset. The circuits are hand-written SPICE on the kit's devices (nfet_01v8, nfet_01v8_lvt,
pfet_01v8, pfet_01v8_lvt, cap_mim_m3_1, res_high_po).

Every block is in transistors. The core (rv_classab, rv_output and rv_comp with its replica) is
drawn by a short klayout.db script and extracted, and every bench simulates the buffer with the
extracted core; the bias, the input stage and the trim DAC stay schematic. `signoff/pending` lists
every open item with its figure: the offset-versus-code model and the datasheet are not built yet.

## Block diagram

```
 PD ──► rv_bias ── PB, NB (bias gate lines), PDC, PDCB (core power-down) ─┐
        constant-gm beta multiplier + start-up + wake-up sequence           │
 INP ─► rv_input ─────── A = GN ──► rv_classab ── GP ──► rv_output ──► OUT ┤
 INN ─►  P-LVT pair (well at VDD)    floating        GN ─►  CS push-pull    │
 TRIM ─► cascoded N-LVT load         translinear AB         PD switches     │
         + rv_trimdac                                                       │
                          A = GN ◄── rv_comp: TG (replica-biased) ─ Cc ◄────┘
                          rv_core = rv_classab + rv_output + rv_comp (the drawn core)
```

| Block | File | Job |
|---|---|---|
| rv_bias | ip/rv_bias.sp | beta multiplier (K = 4, res_high_po), I_U = 5 uA, start-up branch, power-down; wake-up sequence: the core's power-down released about 0.5 us after the reference runs, then node A lifted for about 60 ns (WAKEB) |
| rv_input | ip/rv_input.sp | pfet_01v8_lvt pair (30 uA tail), cascoded nfet_01v8_lvt mirror load, the switch that lifts node A as the core wakes |
| rv_trimdac | ip/rv_trimdac.sp | one moderate-inversion unit cell for every bit and its 48-unit diode, an l=20 reference on PB, units steered to A, D3 or a dump node, a wake-up kick for the units' gate line |
| rv_classab | ip/rv_classab.sp | Monticelli floating class-AB control, two translinear loops |
| rv_output | ip/rv_output.sp | common-source push-pull (Iq about 240 uA), power-down switches |
| rv_comp | ip/rv_comp.sp | Cc (MIM, about 5.3 pF of plate) in series with a transmission gate whose replica bias makes Rc track 1/(gm_outP + gm_outN) |
| rv_core | ip/rv_core.sp, layout/rv_core.py | rv_classab + rv_output + rv_comp; drawn (klayout.db script, the kit's Magic device generators) |
| ribvane | ip/ribvane.sp | the top: the blocks and the estimated wire loads between them |

The transmission-gate nulling resistor is what sets the design apart: its NMOS half is biased by a
two-diode replica of the output NMOS, so its conductance follows the output stage's summed
transconductance and the compensation zero stays in the left half-plane over the corners. The trim
step is a fixed fraction of the input pair's own I/gm1.

## Results

Each figure is the worst over the four corners of the locked limits (tt; ss, -40 C, 1.62 V; ss_hot,
125 C, 1.62 V; ff, 125 C, 1.98 V; the passives high at the slow corners and low at the fast one),
from `signoff sim signoff/ribvane.toml BENCH --corner tt,ss,ss_hot,ff` on this machine at commit
6b32eda. "Extracted" means the buffer with the core's extracted netlist (Magic, capacitance) and the
other blocks as schematics; "schematic" means every block as schematic.

| Row | Limit | Worst figure (corner) | Netlist | Bench |
|---|---|---|---|---|
| Offset after trim, 20 seeds, tt | ≤ 600 uV | 165 uV (tt) | extracted | trim |
| Offset at every corner, same codes, 20 seeds | ≤ 2000 uV | 751 uV (ss_hot) | extracted | trim |
| Trim range (smaller side), 10 seeds a process | ≥ 9 mV | 9.94 mV (tt) | schematic | trimdac |
| Largest trim step in signed order, 10 seeds a process | ≤ 400 uV | 350 uV (ss) | schematic | trimdac |
| Unity-gain bandwidth, 30 pF | ≥ 3 MHz | 3.27 MHz (ss_hot) | extracted | ac |
| Phase margin, 10 / 30 / 50 pF | ≥ 55 deg | 60.9 deg (ff, 50 pF) | extracted | ac |
| Open-loop DC gain, 10 kOhm, OUT = 0.1 .. 0.5 V | ≥ 55 dB | 67.4 dB (ff) | extracted | ac |
| Follower step 0.1 to 0.5 V, to 0.1 % | ≤ 1000 ns | 351 ns (ss) | extracted | step |
| Supply current, no load, mid-code (tt only) | ≤ 500 uA | 344 uA (tt) | extracted | idd |
| Bias start-up after a 1 us and a 10 us supply ramp | ≤ 5 us | 3.25 us (ff, 1 us ramp) | extracted | startup |
| Bias start-up after power-down release | ≤ 5 us | 2.45 us (ss_hot) | extracted | startup |
| Whole buffer follows a 0.1 .. 0.5 V staircase | ≤ 2000 uV | 85 uV (ff) | extracted | follow |
| Offset model against transistors, every code (tt) | ≤ 150 uV | not built (pending) | | model |
| Input noise at 10 kHz (stretch) | ≤ 40 nV/rtHz | 37.1 nV/rtHz (ss_hot) | extracted | noise |
| PSRR at 10 kHz (stretch) | ≥ 40 dB | 67.8 dB (ss) | extracted | psrr |
| Supply current in power-down (project row) | ≤ 1 uA | 0.75 uA (ff) | extracted | startup |
| Current into OUT in power-down, OUT at 0 V or VDD (project row) | ≤ 1 uA | 0.13 uA (ff) | extracted | startup |
| Trim wake-up: OUT within 0.2 mV after PD release, code +31 (project row) | ≤ 5 us | 4.56 us (ss_hot) | extracted | trimwake |
| Clean wake: OUT's largest excursion outside 0 V .. its final value, 0.1 V, 30 pF, after PD release and during a 10 us supply ramp (project row) | ≤ 10 mV | 6.92 mV (ss_hot) | extracted | wake |
| Core alone: quiescent current at OUT = 0.3 V (signoff/rv_core.toml) | 150 .. 450 uA | 195 .. 411 uA (ss .. ff) | extracted | core_alone |

The rows of the ac, step, idd, startup, follow, trimwake and wake benches are from the same command
at commit c7511f9 (the wake-up sequence; idd at tt only); the noise, PSRR, trim and trim DAC rows were
not run again on that circuit. The offset rows are from the same command at commit 545be3a (the trim procedure of that commit; the
core drawn as at commit 6b32eda). The trim DAC's figures are from `signoff sim signoff/ribvane.toml trimdac --corner tt,ss,ff` on the
circuit of commit 3db162f with the core's schematic (the DAC is not in the core; the extracted core
changes only its load). The crossings of the ranges (fast and hot at 1.62 V, and so on) are in
docs/crossings.md. The drawn core passes the KLayout and Magic DRC decks and LVS (netgen); its
picture is docs/rv_core_layout.png (written by `make layout`).

## Use

    make bench CORNER=ss TEMP=-40   # gain, phase margin, settling; 10 kOhm and 30 pF on the pin
    make layout                     # the drawn core: GDS, DRC, LVS, extraction, its picture
    make test                       # unit tests, the drawn core, the whole sign-off, the open items

`make bench` takes the corner's own supply, and its own temperature unless TEMP is given
(CORNER defaults to tt, so the defaults are 1.8 V and 27 C). `make trim SEEDS=20` runs the tester
procedure on that many mismatch samples at typical and prints each sample's code and the offset
left. `make bias-bench`, `make input-bench` and `make core-bench` run each block's own bench
(operating point, headroom margins, k) at one corner; the core's bench reads device quantities, so
it runs on the core's schematic (`--schematic`). `make layout` writes build/layout/rv_core.gds with
`layout/rv_core.py`, runs `signoff run signoff/rv_core.toml` on it (DRC, LVS, extraction, the core's
own row and its planted layout fault) and writes docs/rv_core_layout.png. `make crossings` runs the
blocks' benches at the five crossing corners (outside CI; docs/crossings.md). `make model` and
`make datasheet` are not built yet.

## Sign-off

The project needs the sign-off command `signoff` (installed on the machine, with ngspice, Magic,
netgen and the SKY130 kit under `$PDK_ROOT`; the layout script needs the klayout Python module);
`.ci/run` fails if any is missing. `make test` runs the unit tests, builds the core's GDS, then
`signoff run signoff/rv_core.toml` (the drawn core: DRC, LVS, extraction, its row and layout fault)
and `signoff run signoff/ribvane.toml`, which simulates every bench at the four corners of the
locked limits with the core extracted, with mismatch seeds for the trim rows, and holds each figure
to the specification. Each run's last line is its verdict: only SIGNOFF PASS is signed off. While
items stand in `signoff/pending` the buffer's run ends SIGNOFF OPEN.

## Layout of the repository

- `ip/`: one block a file, hand-written SPICE subcircuits with the reason for each size beside it.
- `layout/`: `rv_core.py`, the klayout.db script that draws the core; `rv_core_png.py`, its picture.
- `benches/`: plain ngspice decks, one per figure family; `benches/blocks/`: each block's own bench.
- `ribvane/trim.py`: the tester's trim procedure (product code); `ribvane/report_trim.py`: `make trim`.
- `tests/`: unit tests of the trim procedure; `tests/faults/`: deliberate test bugs, applied to a
  copy by the sign-off's fault check.
- `signoff/`: the configurations (the buffer; the drawn core), the locked limits (an equal copy) and
  the list of open items. `crossings/`: the crossing corners, a configuration outside CI.
- `docs/design-notes.md`: each design failure met, with cause and fix; `docs/review.md`: the
  review table of the plan's findings and what answers each; `docs/crossings.md`: the crossings.
