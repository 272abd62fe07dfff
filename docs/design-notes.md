# Design notes

Each design failure met so far, with its cause and its fix. "Fixture" means a block's development
deck run by hand with the kit's `.lib` and stand-ins for the blocks not yet written (not kept in
the repository); every other figure names its bench, corner and commit, from
`signoff sim signoff/ribvane.toml BENCH --corner C` on the schematic netlists.

## rv_bias

- **The start-up pull-up had no model at ss.** A pfet_01v8 of w=0.42 l=20 stops ngspice at the ss
  corner with "Fatal: Pclm is not positive" (no valid bin). Fix: two l=8 halves in series.
- **The start-up branch stayed half on.** With a weak sense device (nfet_01v8_lvt w=2 l=1) and
  an l=8 pull-up, the start-up node sat at 0.67 V in the running state, so the kick device kept
  pulling PB and the P and N branches differed by 20 % (fixture, tt). Fix: sense device w=4 l=0.5,
  pull-up l=16; the node now sits at 15 mV (bias_op, tt, commit a3d9a5b).
- **The power-down inverter leaked.** At ff, 125 C its minimum-length pair passed 0.15 uA with PD
  held. Fix: l=0.5 for both devices.

## rv_input and rv_trimdac

- **A DAC unit fell into a broken model bin.** ngspice chooses the bin by total width, so a unit
  of w=4 nf=4 l=8 stopped with "Vsat not positive". Fix: every DAC NMOS has fingers of w=7.5 l=4.5.
- **A plain mirror load held A1 to 38 dB.** A long-L nfet_01v8_lvt has gds about Id/17 V at any L,
  and an l=2 pair has gm/gds of only 77 at V_SD = 0.3 V (fixture, tt). Fix: a low-voltage cascode on
  the load (XMC3, XMC4) and the pair at l=3.4. This departs from the plan's plain mirror.
- **The cascode moved the systematic offset.** With it, V(D3) - V(A) = 51 mV times the pair's gds
  gave -0.46 to -0.62 mV at mid-code at ff, 125 C (fixture). Fix: the load in weaker inversion
  (W/L = 10.7), so that D3 tracks the output NMOS's V_GS, which sets A.
- **The load cascode had 5 mV of margin at ff, 125 C** (fixture): the strong-inversion bias diode's
  V_GS rises with temperature. Fix: XMB widened from w=1.5 to w=1.8; the margin is still tight at ss
  (13 mV) and the bias does not track the corners well.

## rv_core (rv_classab, rv_output, rv_comp)

- **The class-AB branch loaded node A.** Its top source, at V_SD = V_SG of the output PMOS (0.2 to
  0.4 V), had gds of 1.5 to 7 uS even at l=4 to 6, which costs the first stage 6 to 10 dB (fixture).
  Fix: cascodes on the top source, its twin and the sink; 0.14 uS now (fixture).
- **The sink's cascode left the sink in triode** (V_DS 64 mV) when its gate came from the replica
  node. Fix: a cascode bias diode of its own, VCN; V_DS is now about 0.16 V (fixture).
- **The twin and the top source differed by 58 nA** (0.3 mV at A) because their cascodes saw V_SD
  of 0.18 V and 0.97 V. Fix: MCP, a copy of the floating PMOS, holds the twin's drain near V(GP);
  the net current into A is now -6.9 nA at tt (core_op, tt, commit fa8b88a).
- **Iq was 360 uA with a 2 : 7 uA floating split.** The output PMOS at l=0.35 and V_SD = 1.5 V
  mirrors its replica 47 : 1 through DIBL, not 30 : 1. Fix: output PMOS at l=0.5 and the loop
  partners resized. Iq still does not track I_U over the corners (k below).
- **k was 5 to 11 at first.** The transmission gate, at V_DS = 0, lacks the replica diode's DIBL and
  sat 30 mV lower in V_GS. Fix: its NMOS half widened from w=150 to w=380.
- **Matched devices were in different model width bins** (4.9 and 6 um fingers). Fix: all floating
  and partner devices in 4 um fingers at l=0.6, off the bin edge at 0.5.
- **The operating point went to NaN.** A wire-load capacitor had been left on a renamed, floating
  node. Fix: moved to the node it belongs to.
- **The output PMOS leaked 18 uA into OUT in power-down at ff, 125 C**, with its gate at VDD: an
  LVT device of w=300 does not turn off (startup, ff, before commit a3d9a5b; the power-down
  supply read 17 uA). Fix: a regular-Vt pfet_01v8 switch (XSW) in the output PMOS's source, gated
  by PD. At l=0.15 the switch itself still passed 0.6 uA by DIBL; at l=0.5 and w=400 the current
  into OUT is 0.15 uA at ff (startup, ff, commit a3d9a5b). The power-down supply current at ff is
  still 1.08 uA against the 1 uA of the project's row: it is the subthreshold leakage of about
  400 um of LVT PMOS mirrors whose gates PD pulls to VDD, and it stands in `signoff/pending`.
- **Still open at the corners:** k spans 0.85 (ss) to 3.41 (ff) against 1.2 to 3 (core_op, commit
  fa8b88a), because the P loop's mirror ratio moves with DIBL and inversion level; the P stack's
  margin is 7 mV at ss (core_op, ss).

## The whole buffer and its benches

- **The phase margin read high with INP at AC ground.** With the DAC's 10 kOhm in the ac bench, the
  input pair's Cgs (about 0.95 pF each) makes a pole near 1/(pi * 10 kOhm * Cgs) = 33 MHz. At tt,
  50 pF, the margin is 56.2 deg with the source and 61.5 deg without it (ac, tt, both on the circuit
  of commit a3d9a5b, the second in a copy with the source resistor set to 1 ohm); the bandwidth
  falls from 4.71 to 4.57 MHz. Fix: the ac bench feeds INP through 10 kOhm, as step and follow do, and
  the phase-margin sum of the plan gets the term atan(UGB * pi * Rs * Cgs): about 8 deg at 4.7 MHz
  by hand, 5.3 deg in the bench.
  The model, when it is built, carries the same pole.
- **A power-down that does nothing passed every row.** The startup bench pulsed PD but judged only
  the reference current's time to settle. Fix: PD is held high for 40 us; the bench reads the
  supply current and the current into OUT, forced to 0 V and to VDD through 10 kOhm, and gives
  pd_us no value unless both are under 1 uA and the reference current really fell; two rows of
  the project's own (power_down_supply, power_down_out_leakage) hold them, and the planted fault
  pd_without_effect (PD wired to nothing) must fail power_down_out_leakage. In a copy with that
  slip the startup bench read 367 uA of supply and 150 uA into OUT with PD high, and no pd_us
  (startup, tt, on the circuit of commit 000f01f with the patch applied).
- **The pin glitches when the buffer wakes (open).** Read from the waveforms of the step and follow
  benches at tt (commit afdf590): OUT overshoots to 0.63 V for a 0.1 V target about 70 ns after PD
  is released, and rises to 0.37 V during a supply ramp with PD low (under 3 mV with PD held high).
  The specification bounds neither; both stand in `signoff/pending` until the wake-up is shaped
  (for instance, releasing GP and GN after the bias has settled).
- **The loop gain read -94 dB.** The vector was named `t`, which ngspice's expression parser does
  not take as a plain name. Fix: the vector is `lg`.
- **`meas` cannot read a noise plot.** Fix: the noise sweep starts at 10 kHz and the figure is its
  first point.
- **A `let` with comparisons wrote a file.** In ngspice's control language `>` in a `let`
  redirects output. Fix: plain `if` blocks set a flag.
- **A failed measure voided the whole startup run** when PD had no effect (the reference never left
  its band). Fix: that measure (tpd) is allowed to fail and starts at -1, and pd_us then has no value.
