# Ribvane

Ribvane is a trimmed class-AB output buffer, a hard macro for a SKY130 microcontroller. It copies a
DAC or reference voltage of 0.1 to 0.5 V onto a pin loaded by 10 kOhm and 10 to 50 pF, with 3 MHz of
unity-gain bandwidth and, after a one-point production trim, under 0.6 mV of offset. It runs from
one 1.62 to 1.98 V supply, -40 to 125 C, and draws under 500 uA. A power-down pin turns the bias and
both output devices off and leaves the pin high-impedance; a 6-bit sign-magnitude trim sets the
offset. The circuits are hand-written SPICE on the kit's devices (nfet_01v8, nfet_01v8_lvt,
pfet_01v8, pfet_01v8_lvt, cap_mim_m3_1, res_high_po).

This is a first cut: every block is in transistors and sized by hand calculation, checked at
typical. The corners and mismatch are not closed and the core is not drawn yet; `signoff/pending`
lists every open item with its figure.

## Block diagram

```
 PD ──► rv_bias ── PB, NB (bias gate lines), PDB ─────────────────────────┐
        constant-gm beta multiplier + start-up                             │
 INP ─► rv_input ─────── A = GN ──► rv_classab ── GP ──► rv_output ──► OUT ┤
 INN ─►  P-LVT pair (well at VDD)    floating        GN ─►  CS push-pull    │
 TRIM ─► cascoded N-LVT load         translinear AB         PD switches     │
         + rv_trimdac                                                       │
                          A = GN ◄── rv_comp: TG (replica-biased) ─ Cc ◄────┘
                          rv_core = rv_classab + rv_output + rv_comp (the core to be drawn)
```

| Block | File | Job |
|---|---|---|
| rv_bias | ip/rv_bias.sp | beta multiplier (K = 4, res_high_po), I_U = 5 uA, start-up branch, power-down |
| rv_input | ip/rv_input.sp | pfet_01v8_lvt pair (30 uA tail), cascoded nfet_01v8_lvt mirror load |
| rv_trimdac | ip/rv_trimdac.sp | own diode fed by I_tail/16, binary units steered to A, D3 or a dump node |
| rv_classab | ip/rv_classab.sp | Monticelli floating class-AB control, two translinear loops |
| rv_output | ip/rv_output.sp | common-source push-pull (Iq about 240 uA), power-down switches |
| rv_comp | ip/rv_comp.sp | Cc = 6 pF MIM in series with a transmission gate whose replica bias makes Rc track 1/(gm_outP + gm_outN) |
| rv_core | ip/rv_core.sp | rv_classab + rv_output + rv_comp |
| ribvane | ip/ribvane.sp | the top: the blocks and the estimated wire loads between them |

The transmission-gate nulling resistor is what sets the design apart: its NMOS half is biased by a
two-diode replica of the output NMOS, so its conductance follows the output stage's summed
transconductance and the compensation zero stays in the left half-plane over the corners. The trim
step is a fixed fraction of the input pair's own I/gm1.

## Results at typical

Schematic netlists (no layout yet), typical process, 1.8 V, 27 C. Each figure is from
`signoff sim signoff/ribvane.toml BENCH --corner tt` at commit a3d9a5b (the circuit has not
changed since), run on this machine.

| Row | Limit | Measured (typical unless named) | Bench |
|---|---|---|---|
| Offset after trim, 20 seeds | ≤ 600 uV | 141 uV worst | trim |
| Offset after trim at every corner, same codes | ≤ 2000 uV | 1239 uV worst (ff) | trim |
| Unity-gain bandwidth, 30 pF | ≥ 3 MHz | 4.57 MHz | ac |
| Phase margin, 10 / 30 / 50 pF | ≥ 55 deg | 66.4 / 61.1 / 56.2 deg | ac |
| Open-loop DC gain, 10 kOhm | ≥ 55 dB | 56.8 dB (at OUT = 0.1 V) | ac |
| Follower step 0.1 to 0.5 V, to 0.4 mV | ≤ 1000 ns | 256 ns | step |
| Supply current, no load, mid-code | ≤ 500 uA | 350 uA | idd |
| Bias start-up after a 10 us supply ramp | ≤ 5 us | 0 us (settled within the ramp) | startup |
| Bias start-up after power-down release | ≤ 5 us | 0.41 us | startup |
| Whole buffer follows a 0.1 .. 0.5 V staircase | ≤ 2000 uV | 511 uV | follow |
| Trim range (smaller side) | ≥ 9 mV | 10.08 mV | trimdac |
| Largest trim step in signed order | ≤ 400 uV | 331 uV | trimdac |
| Supply current in power-down | ≤ 1 uA | 0.04 uA | startup |
| Current into OUT in power-down, OUT at 0 V or VDD | ≤ 1 uA | 0.08 uA | startup |
| Input noise at 10 kHz (stretch) | ≤ 40 nV/rtHz | 28.9 nV/rtHz | noise |
| PSRR at 10 kHz (stretch) | ≥ 40 dB | 63.6 dB | psrr |

The offset rows are the only ones here with mismatch (20 fixed seeds). At the other corners
several rows are still missed (bandwidth at ss_hot, phase margin and gain at ff, power-down
current at ff): see `signoff/pending` for each figure and its cause.

## Use

    make bench CORNER=ss TEMP=-40   # gain, phase margin, settling; 10 kOhm and 30 pF on the pin
    make test                       # unit tests, the whole sign-off, then the open items

`make bench` takes the corner's own supply, and its own temperature unless TEMP is given
(CORNER defaults to tt, so the defaults are 1.8 V and 27 C). `make trim SEEDS=20` runs the tester
procedure on that many mismatch samples at typical and prints each sample's code and the offset
left. `make bias-bench`, `make input-bench` and `make core-bench` run each block's own bench
(operating point, headroom margins, k) at one corner. `make layout`, `make model` and
`make datasheet` are not built yet.

## Sign-off

The project needs the sign-off command `signoff` (installed on the machine, with ngspice and the
SKY130 kit under `$PDK_ROOT`); `.ci/run` fails if any is missing. `make test` runs
`signoff run signoff/ribvane.toml`, which simulates every bench at the four corners of the locked
limits (tt; ss, -40 C, 1.62 V; ss_hot, 125 C, 1.62 V; ff, 125 C, 1.98 V), with 20 mismatch seeds
for the trim, and holds each figure to the specification. Its last line is the verdict: only
SIGNOFF PASS is signed off. While items stand in `signoff/pending` it ends SIGNOFF OPEN.

## Layout of the repository

- `ip/`: one block a file, hand-written SPICE subcircuits with the reason for each size beside it.
- `benches/`: plain ngspice decks, one per figure family; `benches/blocks/`: each block's own bench.
- `ribvane/trim.py`: the tester's trim procedure (product code); `ribvane/report_trim.py`: `make trim`.
- `tests/`: unit tests of the trim procedure; `tests/faults/`: deliberate test bugs, applied to a
  copy by the sign-off's fault check.
- `signoff/`: the configuration, the locked limits (an equal copy) and the list of open items.
- `docs/design-notes.md`: each design failure met, with cause and fix; `docs/review.md`: the
  review table of the plan's findings and what answers each.
