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

- **How it works.** MP1 (one P unit, diode) and MP2 (four units) share PB; RB sits in MP2's
  source, so V_SG(MP1) = V_SG(MP2) + I_U·RB, and the mirror MN1/MN2 forces equal branch currents.
  The solution makes gm(MP1) = c/RB. The P unit runs at the input pair's current density, so the
  pair's gm1 is also c'/RB and the unity-gain bandwidth gm1/Cc follows RB·Cc rather than the
  transistors' corner. Released from power-down with its gates at the rails, the core's VBN rises
  within 15 ns while node A is still at VSS, and OUT used to jump by half a volt; so the core's
  power-down PDC is held until the reference runs (the ramp R: an eighth of the P unit into CR),
  and node A is then lifted for about 60 ns (the ramp R2) ahead of VBN.
- **The mode lines (revision 4).** LP is buffered by two inverters into LPMB (not LP, the gates of
  the NMOS leg switches) and LPM (the gates of the PMOS leg switches). Nothing else in the block
  knows the mode: the reference, PB and NB are the same circuit and level in both modes, so the
  start-up and the wake-up sequence are the full-speed ones, and the macro wakes in the mode that LP
  selects. Revision 3's RB segment, its switch and the LPI/LPC sequencing (LP applied only after the
  lift and the DAC's kick) are gone.

## rv_input and rv_trimdac

- **A DAC unit fell into a broken model bin.** ngspice chooses the bin by total width, so a unit
  of w=4 nf=4 l=8 stopped with "Vsat not positive". Fix: every DAC NMOS had fingers of w=7.5 l=4.5
  (the first cut's units; the DAC's cell as it now stands is in "The trim DAC in revision 4").
- **A plain mirror load held A1 to 38 dB.** A long-L nfet_01v8_lvt has gds about Id/17 V at any L,
  and an l=2 pair has gm/gds of only 77 at V_SD = 0.3 V (fixture, tt). Fix: a low-voltage cascode on
  the load (XMC3, XMC4) and the pair at l=3.4. This departs from the plan's plain mirror.
- **The cascode moved the systematic offset.** With it, V(D3) - V(A) = 51 mV times the pair's gds
  gave -0.46 to -0.62 mV at mid-code at ff, 125 C (fixture). Fix: the load in weaker inversion
  (W/L = 10.7), so that D3 tracks the output NMOS's V_GS, which sets A.
- **The load cascode had 5 mV of margin at ff, 125 C** (fixture): the strong-inversion bias diode's
  V_GS rises with temperature. Fix: XMB widened from w=1.5 to w=1.8; the margin is still tight at ss
  (13 mV) and the bias does not track the corners well.

- **How the input stage works (revision 4).** The pair (pfet_01v8_lvt, n-well at VDD, so body
  effect keeps it saturated at INP = 0.1 V when fast and hot) folds into a cascoded nfet_01v8_lvt
  mirror: XM1 (INP) drains into X4 under the A-side cascode, XM2 (INN) into X3 under the D3 side.
  The cascodes hold X3 = X4, so the mirror is exact whatever V(A) - V(D3). XM3 carries what flows
  into D3 (the twin's current from the core and XM2's), and XM4 mirrors it. The tail is 11 legs of
  the P unit's density; LPM cuts 8 of them with one switch in their drain, so the tail's gate stays on
  PB. The cascode gate's feed XMRC is held in both modes.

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
- **Still open at the corners (first cut):** k spanned 0.85 (ss) to 3.41 (ff) against 1.2 to 3
  (core_op, commit fa8b88a), because the P loop's mirror ratio moves with DIBL and inversion level.
  Revision 2 below answers it in part.

## Revision 2: the fold, the driven GP, the corners

Figures marked "intermediate" were read on working copies between commits that were not kept; the
others name their run.

- **The pair left saturation at INP = 0.1 V when fast and hot** (pair margin -31 mV at ff, A1 18 dB
  there, dc_gain 29.3 dB; input_op and ac, ff, commit a3d9a5b). Cause: the pair's drains sat on A
  and D3, about 0.5 V, which leaves an LVT PMOS at 0.1 V gate too little V_SD. Fix: the pair folded
  into the sources of the load cascodes (X3, X4 near 0.2 V), the load carrying the pair's current
  plus the twin's 10 uA; the pair margin is now +184 mV at ff and +142 mV at the fast, hot, 1.62 V
  crossing, and dc_gain 67.0 dB at ff (input_op and ac, commit d4a4fba).
- **GP followed A by only half** (R15 of the design review): a floating pair with a 2 : 7 uA split
  gives v(GP)/v(A) = gm_FN/gm_FP. Fix: an equal split (MFN w=8, MFP w=20 at l=0.6) so v(GP)/v(A) is
  0.98 to 2.2 over the cases (ac, four corners, commit d4a4fba), and no sink at A, so no sink
  current lands there.
- **The split went unequal again after the output PMOS shrank** to w=100 l=0.5 (intermediate:
  floating P 1.9 uA against N 7.5 uA at tt). Cause: the P loop's ratio follows the output PMOS.
  Fix: MFP widened from w=8 to w=20 (nf=5), which restores about 4 : 5 uA at tt.
- **The top source's cascode bias mismatched between corners.** A narrow diode for VCP (w=1) drew
  a V_GS whose Vth moved with narrow-width effects unlike MTC's (intermediate: MTC margin -20 mV at
  ff, 125 C). Fix: VCP set by a wide diode (XMCB w=50 l=1) over a res_high_po (XRC, 110 squares) fed
  from NB, so V(TC) sits a resistor drop plus a matched V_SG below VDD; the MTC margin is now 44 mV
  worst at ff and 22.5 mV at the fast, hot, high-passives crossing (core_op, commit d4a4fba), and the
  top source less its twin is 5.6 nA at most into A over the four corners (R14).
- **GP leaked 0.58 uA in power-down at ff, 125 C** (intermediate): the PMOS that lifted GP to VDD
  through MFP left MFP's leakage path open. Fix: an nfet_01v8 follower (XSP, gate on PD) lifts GP to
  VDD - Vth in power-down, which turns the output PMOS off behind its regular-Vt source switch; the
  power-down supply is 0.78 uA at ff (startup, ff, commit 1765284).
- **The source pole cost about 9 deg at ff** (intermediate): the first cut's pair (l=3.4, 694 um2
  a device) put its Cgs behind the DAC's 10 kOhm, and folding raised the UGB at ff. Fix: the pair at
  w=120 l=2 (240 um2, about a third of the gate area, same W/L = 60), which costs sigma(Vth): about
  0.70 mV a device (10.9 mV*um over the root of the area) instead of 0.41; phase margin at ff, 50 pF
  is 59.0 deg (ac, ff, commit d4a4fba) and the untrimmed offset's sigma 1.11 mV (trim, tt, 20 seeds,
  commit 1765284).
- **The bias block leaked 0.134 uA in power-down at ff.** MP2's drain stayed tied to its load with
  PB pulled up, and an LVT PMOS at V_SG = 0 leaks at 125 C. Fix: a regular-Vt switch in MP2's drain;
  0.0008 uA at ff (bias_op, ff, commit ab4b295).
- **The trim's carry steps missed 400 uV (trim_step), three attempts.** The 15 to 16 carry is 16
  units against 15, so each unit's mismatch adds up over 31 units, on top of an LSB that sat close to
  the limit. (1) The first cut, nfet_01v8_lvt units of w=7.5 l=4.5 in weak inversion (about 2.6 %
  sigma(I)/I a unit), I_LSB = I_tail/432: 455 uV in seed 9 at tt, 2 of 10 seeds over (trimdac, tt,
  10 seeds, commit 5a3e4fb). (2) The same DAC behind revision 2's smaller pair (less gm1, so a larger
  LSB, 0.35 to 0.37 mV): 493 uV worst, 11 of 40 seed-corner cases over (trimdac, four corners,
  10 seeds, commit 1765284). (3) Met: one unit cell for every bit and for the diode, two nfet_01v8
  w=1.5 l=20 in series in moderate inversion (about 0.7 % a unit for 60 um2), each unit its own
  instance, and the reference MR a pfet_01v8_lvt at l=20 on PB, whose share of I_U falls from ss to
  ff as the pair's I/gm1 rises, so the LSB holds near 0.33 mV at every process: step 327 to 350 uV,
  range 9.94 to 10.37 mV (trimdac, tt, ss and ff, 10 seeds each, on the circuit of commit 3db162f
  with the core's schematic).
- **The new DAC woke up in 15 us.** Its gate line GD carries the units' gates (about 25 pF with a
  16-unit diode), which MR's 1.07 uA alone charged in about 15 us after a power-down release: OUT
  was 2.8 mV off 5 us after the release at full-scale code (a scratch deck, tt). Tries: a source
  follower from VDD as a kick stopped a threshold short of GD at 1.62 V; a sense device of l=20
  tripped late (its channel takes about 0.4 us to answer) and GD ran 150 to 200 mV past its level;
  and any error left after the kick decays with GD's own time constant C/gm of the diode, 1.1 us
  with 16 diode units. Fix: 48 diode units (MR 3.2 uA; the time constant (31 + N)/N x C/gm of a
  unit, 0.6 us), and a PMOS kick from VDD that four sense units turn off when they carry half of
  their share of MR. The project row trim_wake (OUT within 0.2 mV of its final value at code +31)
  reads 3.04 to 4.29 us over the four corners against 5 us (trimwake, commit 3db162f, core
  schematic). Cost: MR's 3080 um2 of gate on PB slows the bias start-up, 3.11 us at ff after a 1 us
  supply ramp (was 1.05 us) and 2.35 us at ss after a power-down release (startup, commit 3db162f).
- **The trim bench took 5 minutes a die with the new DAC.** Each code was measured at the end of a
  30 us transient from a supply ramp; with 83 unit cells of two long devices each, one such transient
  took 2300 time points and 22 s (one die at tt, on the circuit of commit 0c622ca), and the 80 dice
  of the offset rows would have taken about 50 minutes of CI on 8 cores. Fix: each code is an
  operating point, checked for a running reference (I*RB over 55 mV, as the trimdac bench does), in
  21 s a die; on seeds 1 to 9 at tt the codes are the same and the offsets agree within 0.01 uV with
  the transient's (trim, tt, both on the circuit of commit 0c622ca).
- **Still open (plan budgets, not rows; in `signoff/pending`):** k = Rc*gm_out spans 1.74 (ss) to
  4.99 (ff), 2.9 : 1 against the 2 : 1 budget (core_op, four corners, commit d4a4fba; 1.82 to 4.78
  since the P stack's wells moved, commit b498407); the untrimmed offset's sigma is 1.11 mV against
  1.0 mV. (The load's headroom and the P stack's were here too; both are met now, see below.)
- **The fold's load had 32 mV of V_DS - V_DSAT at ss against 50** (input_op load margin -18 mV at
  ss, -10 mV at tt; `signoff sim signoff/ribvane.toml input_op --corner tt,ss,ss_hot,ff`, commit
  ddc52f9). Cause: X sits at V_GS(XMB) - V_GS(cascode), 0.145 V at ss against 0.298 V at ff, and the
  cascodes' own margin at ff (47.6 mV) leaves little room to lift it. Tries: XMB w=1.8 -> 1.4 lifted X
  by 28 mV at ss and 54 mV at ff: load margin +9.7 mV at ss, but the cascodes' margin -7.2 mV at ff
  (same command, a working copy). Fix: XMB w=1.5 (W/L 0.15): load margin +1.6 mV worst (ss), cascode
  margin +8.6 mV worst (ff) at the four corners, and +7.1 / +15.6 mV at the five crossings (input_op
  with crossings/crossings.toml; both on the circuit of commit 28d2ed2). The
  margins are thin because XMB's V_GS does not track the load's V_DSAT; a replica of the load would.
- **The P translinear stack had no headroom when slow and cold** (pstack_margin_mv, V(VBP) -
  V_DSAT(MSP) - 70 mV: -15 mV at ss and -57 mV at slow, cold, 1.62 V with the passives low; core_op
  with `--schematic`, commit d4a4fba, and the same on commit 651d409). Cause: VBP = VDD - V_SG(MPa) -
  V_SG(MPb), and MPb, its source at VDD - V_SG(MPa), sat in the n-well at VDD: at ss, -40 C its
  threshold was 0.81 V against MPa's 0.67 V, so body effect cost about 0.14 V, and MPb was already
  in moderate inversion (V_SG - V_th 25 mV, gm/Id 16), so a wider MPb alone buys little (by hand,
  about n*U_T*ln of the width ratio, some 30 mV for three times the width, and MFP and MCP must widen
  with it to keep the loop's ratio, which loads GP and A). Attempt 1, met: MPb, MFP and
  MCP each in its own n-well tied to its source (YP, GP, TW). The loop partners keep their match
  (MFP's source GP sat 0.73 V under VDD against MPb's 0.67 V, so both lost nearly the same body
  effect), and MCP still copies MFP's V_SG. With the wells moved and the sizes kept, the P loop gave
  more current for a given I_FP: Iq at OUT = 0.3 V rose from 237 to 275 uA at tt and from 412 to
  472 uA at ff, and the floating split went from 4.39 : 3.54 uA (N : P) to 3.67 : 4.26 uA at tt, while
  the margin read +108 mV at ss and +61 mV at slow, cold, 1.62 V (core_op, a working copy of commit
  651d409). The loop's constant Iq*I_FP scales with W(MFP)/W(MPb), so MPb went from w=8 to w=12
  (MFP at 5/3 of it, was 2.5), which restores Iq to within 3 % at every corner (234 uA at tt, 105 at
  ss, 200 at ss_hot, 409 at ff) and the split (4.45 : 3.48 uA at tt). Figures on commit b498407:
  pstack_margin_mv +640 (tt), +133 (ss), +613 (ss_hot), +1199 (ff), and +859, +755, +954, +88,
  +1278 mV at ff_hot_lv, ff_cold_hv, ss_hot_hv, ss_cold_plow, ff_hot_phigh; v(GP)/v(A) at least
  1.17 (was 0.93; MFP no longer has gmb, so GP follows A further); k 1.82 to 4.78 over the four
  corners, 1.76 to 6.39 over the crossings; top source less twin into A at most 6.9 nA (ff) and
  9.5 nA (ff_hot_lv); MTC margin 39.8 mV at ff and 19.5 mV at ff_hot_phigh (was 43.7 and 22.5)
  (`signoff sim signoff/ribvane.toml core_op --corner tt,ss,ss_hot,ff --schematic` and
  `signoff sim crossings/crossings.toml core_op --corner ff_hot_lv,ff_cold_hv,ss_hot_hv,ss_cold_plow,ff_hot_phigh --schematic`).
  The drawn core follows: each of the three devices' guard ring is tied to its source bar, MPb
  drawn with three 4 um fingers; `signoff run signoff/rv_core.toml` ends SIGNOFF PASS (DRC, LVS,
  extraction, the layout fault caught; core_quiescent 213.9 to 408.7 uA, ss to ff). With the core
  extracted (`signoff sim signoff/ribvane.toml BENCH --corner tt,ss,ss_hot,ff`, commit b498407):
  ac gain 66.2 dB worst (ff), UGB 3.42 MHz (ss_hot), phase margin 62.0 deg worst (ff, 50 pF; 61.6
  on commit 28d2ed2); step 337 ns (ss); idd 339 uA at tt (the row's corner); startup 3.20 us after the supply ramp (ff) and
  2.38 us after PD release (ss), power-down supply 0.74 uA and OUT leakage 0.13 uA (ff); follow
  78 uV (ff); noise 37.2 nV/rtHz (ss_hot); psrr 68.9 dB (ss). At the five crossings (`signoff sim
  crossings/crossings.toml ac`, same commit) the phase margin's worst is 58.8 deg at ss_cold_plow,
  50 pF (57.2 on commit 6b32eda), the UGB 3.75 MHz (ss_hot_hv) and the gain 65.2 dB (ff_hot_lv). The well on GP
  adds its junction to the class-AB node; the phase margin shows no cost. The trim bench was not
  rerun: the current into A moved by under 2 nA, about 10 uV over gm1.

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
- **The pin jumped by half a volt when the buffer woke.** The wake bench (OUT following 0.1 V on
  10 kOhm || 30 pF, woken from power-down at 15 us and during a 10 us supply ramp with PD low; the
  figure is the largest excursion of OUT outside the band from 0 V to its final value) read 589 mV
  after the release and 427 mV during the ramp at tt; the row's figure was 589 / 568 / 652 / 521 mV
  at tt / ss / ss_hot / ff (`signoff sim` of the wake bench, one corner at a time, with a
  configuration that loads the blocks of commit ddc52f9).
  Cause, from the waveforms at tt: the core leaves power-down with node A at VSS and GP one NMOS
  threshold below VDD, and the class-AB's VBN rises within 15 ns while A has not moved. The
  floating NMOS then pulls GP to 0.66 V, the output PMOS conducts 2.7 mA and OUT rises to 0.69 V
  before the loop takes over. Holding the core back alone made it worse: released by bench sources
  after the reference had settled, OUT reached 0.94 V, and 1.26 V with VBP and GP preset first
  (PDB released 0.3 us before PD). Both were scratch runs at tt on the circuit of commit ddc52f9,
  not kept. The reason is that the core pulls A to VSS whenever its PD is high. A scratch run in
  which a PB-fed source lifted A as the core was released read 14.9 mV. That is the direction
  taken, in three attempts, all in the schematic blocks; the drawn core is unchanged.
  (1) rv_bias holds the core's power-down (new outputs PDC, PDCB) until a ramp R crosses an
  inverter's threshold. R is a fraction of the P unit charging a capacitor, so nothing is released
  before the reference carries current. rv_input lifts A through a switch from a PB-fed pfet_01v8_lvt
  current source. With a quarter unit into 0.5 pF, a w=40 l=0.5 source and a second threshold
  ending the lift, the core was released 0.24 us after PD, while the start-up kick still held PB
  low. The lift lasted only 25 ns, A fell back to 0.37 V when the core's transmission gate
  connected Cc (its top plate sits at VSS in power-down), and OUT reached 0.44 V after the
  release. With an eighth unit into 1 pF, a second ramp for the lift's length and a w=120 source,
  the release was clean at tt but the supply ramp read 104 mV: released at VDD = 1.37 V, the
  source could not supply Cc's charge. Both were scratch runs (a two-copy deck like the wake bench)
  at tt on working copies, not kept. (2) A lifted by a regular-Vt switch straight from VDD (w=10):
  0.9 mV during the ramp and 0 after the release at tt, but 119 mV during the ramp at ss, where
  the switch, slow and cold at 1.31 V, let A fall back to 0.42 V (same scratch deck, tt and ss,
  working copy). (3) The same switch at w=40: met. It is the circuit of commit c7511f9. The core
  is released about 0.5 us after the reference starts. A is pulled to VDD for about 60 ns (GP
  follows it up, so the output PMOS stays off), then the loop brings A to its level and OUT to
  its target, which it reaches about 0.8 us after the release at tt. The project row wake_glitch
  (at most 10 mV) reads 5.64 / 3.63 / 6.92 / 0.58 mV at tt / ss / ss_hot / ff (`signoff sim
  signoff/ribvane.toml wake --corner tt,ss,ss_hot,ff -j 2`, commit c7511f9). OUT now passes its
  0.1 V target by at most 2.3 mV (ss, during the ramp). What is left is a dip below 0 V before
  the core is released: the tail's start-up (PB kicked low, the fold's load still off because its
  twin is in the core) lifts the pair's source S from 0.78 to 1.47 V, and the pair's C_GS carries
  that onto INN, the pin, which floats on its load while the core is held. It also moves INP by
  +-0.3 V behind the DAC's 10 kOhm (tt). At 30 pF the dip is the row's figure. At 10 pF it is
  31.7 mV at tt and 26.7 mV at ss_hot (wake bench with `--at cload=10p`, tt and ss_hot, commit
  c7511f9). A keeper that fed D3 from half a P unit while the core was held took it only to 28.1 /
  23.6 mV (same command on a working copy with the keeper), so it was not kept. The 10 pF case stands in `signoff/pending`.
  Costs, from `signoff sim signoff/ribvane.toml BENCH --corner tt,ss,ss_hot,ff -j 2` at commit
  c7511f9: trim_wake 4.56 us at ss_hot against 4.31 us before (the core starts later; the DAC's line
  still sets the tail); start-up after PD release 2.45 us (ss_hot), after a supply ramp 3.25 us (ff,
  1 us ramp); the power-down supply at ff 0.75 uA against 0.74 uA. The running buffer does not see
  the sequence: settling 351 ns (ss), follow 85 uV (ff), phase margin 60.9 deg (ff, 50 pF), UGB
  3.27 MHz (ss_hot), gain 67.4 dB (ff), idd 344 uA (tt) are as before. The drawn core is unchanged,
  so its own sign-off (signoff/rv_core.toml) was not run again. The lift's switch adds about 15 fF
  and a few nA of leakage at most to node A.
- **The loop gain read -94 dB.** The vector was named `t`, which ngspice's expression parser does
  not take as a plain name. Fix: the vector is `lg`.
- **`meas` cannot read a noise plot.** Fix: the noise sweep starts at 10 kHz and the figure is its
  first point.
- **A `let` with comparisons wrote a file.** In ngspice's control language `>` in a `let`
  redirects output. Fix: plain `if` blocks set a flag.
- **The step's waveform would not write as a window.** A slice of a vector, v(out)[n0,n1], keeps
  the plot's whole time scale, so `wrdata` with one scale column refuses it ("different lengths").
  Fix: the sliced time vector becomes the plot's scale (`setscale`) after the figures are printed;
  step.dat holds 39.5 to 60 us, about 10 300 points and 0.5 MB, where the whole run has 30 200
  (step, tt, commit f36b951, settle_ns unchanged at 211.46).
- **A failed measure voided the whole startup run** when PD had no effect (the reference never left
  its band). Fix: that measure (tpd) is allowed to fail and starts at -1, and pd_us then has no value.

- **The untrimmed offset's sigma stays over the plan's 1.0 mV (1.30 mV at tt), three attempts.**
  By hand, with the pair's 0.70 mV a device and the load's 0.6 mV referred by gm3/gm1 (about 1), the
  pair gives 0.98 mV^2 and the load 0.67 mV^2 of the 1.65: both must shrink, and each costs the loop.
  Each attempt in a working copy of commit 28d2ed2, `signoff sim signoff/ribvane.toml ac --corner ff`
  (worst phase margin, 50 pF; 61.6 deg as committed) and `trim --corner tt` (sigma of the 20 seeds'
  mid-code offsets). (1) The load at W/L 1.25 (w=10 l=8, the same area): gm3 falls to a third, but
  its V_DSAT rises so far that the load leaves saturation (input_op load margin -276 mV at ff):
  rejected before the loop was run. (2) The pair at twice the gate area (w=168 l=2.8) and the load at
  1.4 times (w=24 l=4.8): sigma 0.97 mV, met, but the phase margin falls to 54.3 deg at ff, under the
  row's 55 (the pair's Cgs behind the DAC's 10 kOhm and the load's gates on D3). (3) The pair alone at
  twice the area: sigma 1.03 mV, the phase margin 56.7 deg at ff, and the input noise at ss_hot 36.4
  against 37.1 nV/rtHz (`noise --corner ss_hot`). With the first cut's pair (694 um2, the source pole
  9 deg at ff, above), every way to the 1.0 mV takes the margin that the phase-margin row needs; both
  offset rows are met with the trim. The committed circuit keeps the pair and load of commit 28d2ed2.

- **The input noise stays over the plan's 35 nV/rtHz at ss_hot (37.2 as committed), three attempts.**
  At 10 kHz the load's flicker noise, referred by gm3/gm1, is a large part, and its gates sit on D3,
  whose pole the loop feels. Each in a working copy of commit 1987618 (the wake-up and the P stack
  merged), `signoff sim signoff/ribvane.toml noise --corner ss_hot` and `ac --corner ff` (62.0 deg as
  committed): (1) the pair at twice its gate area (above, on commit 28d2ed2): 36.4 nV/rtHz;
  (2) the load at twice its gate area, same W/L (w=28.4 l=5.68): 33.9 nV/rtHz, met, phase margin
  56.4 deg at ff, but 52.5 deg at slow, cold, 1.62 V with the passives low and 50 pF (`signoff sim
  crossings/crossings.toml ac --corner ss_cold_plow`), under the row's 55; (3) both at twice the
  area: 33.0 nV/rtHz, 51.7 deg at ff. The stretch row (40) is met; the committed circuit keeps the
  pair and load as they were.

- **The untrimmed sigma read 1.58 mV in the sign-off run, against 1.30 before.** Same pair, same
  load: 1.28 mV on commit 9141925 and 1.50 mV on commit c7511f9, which adds the wake-up's devices
  (`signoff sim signoff/ribvane.toml trim --corner tt`, 20 seeds each), and 1.58 mV in `signoff run`
  at commit cc732fb. No seed keeps its offset from one to the other: the new devices take their
  places in the kit's sequence of mismatch draws, so each set of 20 seeds is another sample, and 20
  samples fix sigma only to about 16 %. Both offset rows hold (159.5 and 698.1 uV in that run).

- **A pin that never woke would have passed the wake row.** The wake bench read only OUT's excursion
  outside 0 V .. its final value, so a dead output (final value 0 V, no excursion) would have read
  near zero. Fix: wake_mv gets no value unless both copies end within 10 mV of 0.1 V (the figure is
  unchanged on the circuit: 5.40 mV at tt, `signoff sim signoff/ribvane.toml wake --corner tt`).
  The waveform of that run also shows what the row's band lets pass: with 30 pF, OUT rises to 33 mV
  about 150 ns after PD is released, while the core is still held, falls to -5.4 mV and then rises to
  0.1 V from 15.7 us; during the supply ramp it moves by about 15 mV. It is the tail's start-up kick
  of the 10 pF case (pending, pin_kick_10pf).

## The offset model

- **What the law leaves out, measured.** offset(code) = Vos0 + s * sum_i bit_i * 2**i * I_u[s] / gm1,
  with I_u[s] one unit as node A sees it and gm1 from the block fixture (rv_input fed by rv_bias,
  loaded by rv_core, A held at the follower's level), agrees with the transistor follower within
  43.6 uV over the 64 codes at tt; the worst is code -31 (model -10143.7 uV, transistors -10100.1 uV):
  the units' current falls a little as the trim moves node D3 and the pair's operating point
  (`signoff sim signoff/ribvane.toml model --corner tt`, commit ddc52f9). With the fold's load held
  deeper in saturation (XMB w=1.5, commit 28d2ed2) the mirror copies the D3-side units more
  exactly: 10.1 uV worst, at code -28 (the same command, commit ceac9ad).
- **The bit weights are the design's, not measured bit by bit.** A law fitted bit by bit would follow
  a slip in one bit's units and could not see it. The law takes 2**i units per bit, so a bit drawn
  one unit short (the planted fault bit3_unit_short) moves err_uv from 43.6 to 367.8 uV (the same
  command in a copy with the patch applied, commit ddc52f9).
- **The follower's 64 codes cost 2.7 s each.** One DC sweep of the six trim pins (driven from one
  swept source) takes about 3 minutes with the sign-off's ngspice start-up file; neither looser
  tolerances (vntol 1e-8, abstol 1e-13: 5 %) nor more iterations helped (scratch decks, tt). The
  bench runs once in the sign-off (the row is at typical), and once more for the planted fault.
- **Holding each die's random offset fixed from 27 C to the corner is the trimmed-offset record's
  weakest term.** The record (`make offset-record`) sets the law beside the 20 measured dice a corner:
  the codes agree on 19 or 20 of 20, but the offset left at the corner differs by up to some hundreds
  of uV at the cold corner (the current-factor part of a die's mismatch moves with temperature); the
  record carries that check beside its 1,000 dice.

## Revision 3: the low-power mode

Figures from `signoff sim signoff/ribvane.toml BENCH --corner C [--at lp=1]` with the core extracted
unless marked (schematic core: `--schematic`); "a copy of commit X" is that commit's tree with the one
change named, run the same way and not kept. This section is the history of revision 3, in which LP
lengthened RB; revision 4 makes the mode with mirror ratios instead (section "Review findings:
history").

- **RB alone set the mode's current, but not in proportion.** RB x 3 (a segment of 2 RB shorted at
  full speed) gave 145.6 uA of supply at tt in low-power mode against 341.7 uA at full speed (idd,
  tt, a copy of commit 0ee87d7 without RC's segment), while the P unit's current fell to 0.32 of its
  full-speed value. Cause: RC was not switched, so the top source MT's V_SD (I_U * RC) fell with I_U and
  MT left saturation (V_SD - V_DSAT = -16 mV, core_op, tt, lp = 1, schematic core); its current fell,
  the floating pair's with it, and the translinear loop raised Iq to 0.42 of its full-speed value
  (98.5 against 232.8 uA). Fix: RC's segment in RB's ratio (R19): MT kept +74 mV, Iq 85 uA and the
  supply 133 uA at RB x 3; then RB x 3.5 (x 4: 106 uA but 1.04 MHz at ss_hot): 117.7 uA at tt and
  1.17 MHz at ss_hot (idd and ac, schematic core, commit 0ee87d7 with XRBL l=200 and XRCL l=275).
- **The start-up branch held the reference in low-power mode (R18).** At RB x 3 the start-up node XS
  sat at 591 mV with a release margin (MSD's saturated sink against the pull-up MSU, from copies in
  bias_op) of 1.10, and the P and N branches carried 2.06 and 1.60 uA (bias_op, tt, lp = 1, commit
  0ee87d7's first cut). First fix: MSD w=10 and MSU of four l=8 halves: margins of 4.0 to 8.8 in both
  modes at the four corners, but the full-speed start-up after the 1 us ramp at ff went to 5.88 us
  (row: 5; startup, ff, commit 5f0ad75): at 125 C, leakage lifts NB to 0.3 V during the ramp and the
  wide MSD held XS down before the kick could start the reference. Fix: MSE2 (gate PDCB) in series with
  the pull-up, so that it runs only until the core is released (in revision 3 that came before a mode
  could be applied); MSD and MSU back at their old sizes: XS sat under 5 uV in both modes, and the
  start-up after the supply ramp was 3.67 us worst at full speed (startup, ff, commit 85b4776).
- **The two branch currents did not agree within 2 % (R18's figure).** With each unit copy's drain held
  at its own diode's level (so that it copies the branch exactly), P against N is 1.06 to 1.11 at full
  speed and 1.12 to 1.20 in low-power mode (bias_op, four corners, commit 85b4776): MN1 works at the
  V_DS of PB (about 1.2 V), MN2 at its diode's (0.5 V), and the l=2 LVT devices' DIBL grows as they go
  deeper into weak inversion. Attempt: diode-connected cascodes in MN1's and MP2's drains: 1.02 at tt at
  full speed and 1.065 in low-power mode, but I_U fell from 4.57 to 3.71 uA (the loop's balance moved),
  which would need RB retuned and the whole buffer rerun (a copy of commit 0ee87d7); not kept. In
  revision 3 the tail, the top source, MT2 and the DAC's reference were all on PB (the P branch), so the
  LSB and the first stage did not see the ratio; the N side set the class-AB's P stack and the cascode
  bias. Open (pending, budget_bias_balance).
- **The DAC's reference on a line of its own (R20) slowed the trim's wake-up.** MR (and the sense copy
  MRS) on PR, a P unit diode fed by an N unit copy, took PB's load down by 3,080 um2: the start-up after
  the supply ramp fell to 2.81 us at ff (startup, four corners, commit dec831d). But PR's 24 pF is
  slewed by one unit current, about 5 us at ss: the DAC's kick began only then, and the trim's wake-up
  rose to 5.11 us at ss (trimwake, row 5; commit dec831d) and 11.5 us in low-power mode; PR's N copy also leaked 0.3 uA in power-down at ff. MR went back on PB (commit
  5f0ad75); the start-up budget of 2 us stays open (pending, budget_startup).
- **One trim code, two modes: the LSB followed I*RB's change (R19).** The pair's gm1 fell less than its
  current as the mode lowered it, so with MR alone the LSB fell to 0.86 of its full-speed value. A share
  MRX of a third of MR over-corrected: 1.168 at tt. At 22/154.2 of MR: 1.001 at tt, but 1.080 at ss and
  0.918 at ff (trimdac's lsb_ratio, `--samples 0`, schematic core, commit e69e373): with gm1 = c/RB,
  the LSB went as I*RB, whose change between modes differed by corner (110 to 97 mV at tt, 82 to 77 at
  ss, 145 to 121 at ff, bias_op). The offset rows held (lp_offset_tt, lp_offset_corners); the plan's
  +-5 % did not (pending, budget_lsb_ratio).
- **The mode logic leaked in power-down.** Minimum-length gates on LP, N3 and KB passed 0.3 uA at ff,
  125 C with PD high (the power-down supply read 1.05 uA, row 1; startup, ff, commit 85b4776; device
  currents from the operating point with PD high). Fix: l=0.5, as the other gates that sit off in
  power-down: 0.76 uA.
- **A change of mode kicked the pin by 32 mV (R20).** With RB's and RC's switches driven straight from
  LPI, OUT moved 22 to 32 mV at the edge, even at mid-code (modechange, four corners, `signoff run`
  at commit f9321b6). Cause, from the waveforms (tt and ss_hot): RB's step moved the reference's N side
  (a few pF) within 50 ns while PB (about 25 pF) took a microsecond, so the class-AB's P stack and the
  cascode bias (both on NB) moved ahead of the top source (on PB): OUT -11 mV at tt when LP rose; and
  RC's step moved the cascode bias VCP at once, which pushed GP: +9 mV at ss_hot when LP fell. Attempts:
  NB to the core through 150 kOhm and a 5 pF MOS capacitor to VDD: 6.8 mV at tt, but the wake-up
  excursion rose from 5.6 to 9.6 mV at tt; half that capacitor: 10.2 mV at ss_hot; with RC's switch
  also on a slowed line (LPC): 8.6 mV at ss_hot, but the capacitor to VDD carried the supply ramp into
  NB and held the start-up kick off (7.35 us at ss_hot); RB's switch on LPC as well, without the NB
  filter: 25.1 mV (a 20 um switch still turns over within a few mV of gate swing). NB through RNF
  (370 kOhm) into a 1 pF MIM to VSS, with LPC: 8.55 mV at ss_hot, start-up 2.85 us, wake-up 6.7 mV
  at ss_hot (commit 563c903) -- but the sign-off run of that circuit (`signoff run`, commit fec6d12)
  put the wake-up excursion at 147 mV at ss: the core's NB lags the reference through the filter
  while the slow, cold wake sequence releases the core 0.37 us after PD; bypassing RNF until the lift
  ends loads the reference's own N node with the 1 pF and gave 206 mV (the kick then drives PB to
  0.59 V against its 0.86 V and both wake ramps run short). Kept: LPC alone, with RB's switch on LPI
  and no filter on NB: the wake-up excursion was back at 3.6 mV at ss, and the mode change moved the
  pin by 19 to 28 mV (modechange, four corners, commit b4cbca1). It stayed open (pending): a filter on
  NB would have needed a wake sequence that waits for it, or a capacitor that does not load the
  reference while it starts.
- **Back within 0.3 mV took 7 to 9 us at full-scale codes (R20's 0.8 us budget).** At mid-code the
  pin settled within 3.1 us; at +-31 the trim DAC's gate line GD lagged the tail: its time constant was
  C/gm of 48 diode units, about 0.6 us at full speed and 1.3 us in low-power mode, and PB itself took
  about a microsecond, so the DAC's current and gm1 differed by more than 3 % (0.3 mV of a 10 mV
  correction) for several time constants. Attempts: the abrupt switches, 9.1 us (ss_hot); NB filtered,
  9.4 us; NB filtered and LPC, 9.4 us. The budget needed a faster DAC line (more diode units or a shorter
  unit, which moves the LSB's matching) or a slower first stage; it stayed open (pending).
- **The low-power start-up and trim wake-up missed 5 us.** The macro woke at full speed and then moved
  to low power, and the reference settled to 2 % of its low-power level at the low-power pace (about four
  time constants of 1.2 us at ss_hot). Attempts: LP applied after the wake sequence and the kick (R20),
  6.94 us after the supply ramp and 6.85 us after PD release at ss_hot; LP applied at the lift's end
  without waiting for the kick, 6.95 and 7.04 us (a copy of commit b66bdf4); the DAC's reference on its
  own line (above), 5.95 and 6.71 us, both at ss (commit dec831d). The trim wake-up at code +31 followed the DAC's line after the change:
  8.4 to 11.9 us. Both stayed open with their figures (pending).
- **The pin's kick at 10 pF is not the start-up kick's depth.** The waveform of the wake bench at
  10 pF (tt, commit b4cbca1) shows PB pulled to 1.15 V (its level 1.21 V) within 100 ns of the PD
  release, the tail turning on and its source S rising from 0.78 to 1.20 V and back to 0.91 V within
  200 ns while the core is still held: through the pair's C_GS, OUT goes +21 mV, then -31 mV. A weaker
  kick (MSS w=0.42 l=2 against w=1 l=1) left the excursion at 32.1 mV and slowed the start-up after PD
  release to 5.11 us at ss_hot (a copy of commit b4cbca1); not kept (pending, pin_kick_10pf).
- **The low-power offset row at the corners ran at typical only.** lp_offset_corners named no corners,
  and a row with samples runs at typical unless it names them, so its figure was the tt row's again
  (905 uV, 20 dice; `signoff run signoff/ribvane.toml`, commit f77a6a8). The trim bench already read
  every die at the four corners in both modes. Fix: the row names tt, ss, ss_hot and ff: 1,377 uV worst
  of 80 dice, at ss (the same command, commit 2527abb), under its 2 mV. The figures of 577 uV quoted
  before were of the circuit with NB filtered (commit fec6d12): taking the filter out moved the order of
  the mismatch draws, so the 20 seeds are another sample.
- **The crossings stopped at the first missed row.** `make crossings` ended the loop when `signoff sim`
  exited 1, which it does for any missed row: in low-power mode the full-speed rows (3 MHz, 1 us) are
  judged against the low-power figures, and the pending rows miss in either mode, so `make crossings
  LP=1` stopped after ac. Fix: a bench whose every row reads met or missed goes on (the misses are
  printed); a bench with no complete table stops the target (commit f77a6a8).
- **The change of mode in the waveform: the return to full speed kicked hardest.** OUT of the three
  copies in modechange at tt (a scratch copy of the run folder of `signoff run signoff/ribvane.toml`,
  commit 2527abb, writing OUT, PB, NB, LPI and LPC; plain ngspice without the sign-off's start-up
  file): when LP rose OUT dipped 9 mV within 40 ns, when it fell OUT jumped +22 mV within 70 ns, alike
  at codes 0 and +-31, then the full-scale codes drifted back over 3 to 5 us. NB stepped at once at both
  edges (0.508 to 0.44 V and back), PB followed with a time constant of about a microsecond (1.21 to
  1.30 V), LPC rose 10 to 90 % in 0.84 us. So the open excursion (pending, mode_change_glitch) was
  the falling edge's: shorting RB's segment raised NB ahead of PB.
- **The start-up fault's patch applied only with fuzz.** tests/faults/startup_cut.patch had been made
  against the netlist with NB filtered (a node NBD); with the filter taken out, `patch` placed it with
  a fuzz of 2 and joined MSS's drain to a new net NBD that nothing else touched, not to NB as its
  header said. It still left the reference dead, so the fault check passed. Fix: the patch made again
  against the netlist as it stands (it applies with no fuzz; in a patched copy startup at tt and ss,
  both modes, gives supply_us and pd_us no value). The other planted patches apply with no fuzz.
- **The start-up's pull-up stops at the core's release (R18); does the reference still recover from a
  supply dip?** rv_bias alone (bias_op's deck at tt, full speed, PD low), VDD dropped from 1.8 V to 0,
  0.3 or 0.6 V for 10 us at 30 us and back: the P unit carries 4.62, 4.65 and 4.49 uA at 79 us against
  4.61 uA before the dip (scratch runs of commit 2527abb). Only these three dips were run.

## The benches

Each deck of the benches opens with a one-line title and labels its steps; this section says what
each one measures and how its figures are defined. The supply and the temperature are the corner's.
Every deck but core_alone takes the deck parameter lp (0 by default) for the pin LP, so the same
deck runs in low-power mode with `--at lp=1`.

- **ac.** You get the follower's loop gain T from a source in series between OUT and INN. INN is a
  MOS gate, so that source sees an open circuit on one side and OUT's low impedance on the other,
  T = -v(out)/v(inn), and the DC point is the closed loop's. INP is fed through the DAC's 10 kOhm,
  so the input pair's Cgs pole is in the loop; the pin carries 10 kOhm || cload (30 pF unless the
  run sets it). The bench runs OUT = 0.1, 0.3 and 0.5 V at mid-code and at both full-scale codes and
  prints the worst of the nine cases: gain_db (T at 0.1 Hz), ugb_mhz (where |T| = 1) and pm_deg
  (180 deg plus the phase of T there). Each case's line also gives the second stage's DC gain
  v(out)/v(A) (R8), how far GP follows A at DC, v(GP)/v(A) (R15), and the gain margin, -|T| in dB
  where the phase of T reaches -180 deg (R13); gm_db is the smallest over the cases, and a case
  whose phase stays above -180 deg up to 1 GHz prints none. The mid-code case at 0.3 V also writes
  |T| in dB and its phase in degrees against frequency to loopgain.dat in the run's folder, for the
  datasheet's curves; no figure reads that file.
- **step.** You time the follower's step of the source from 0.1 to 0.5 V and back, with 10 ns
  edges, through the DAC's 10 kOhm onto 10 kOhm || 30 pF; the buffer starts from a 10 us supply
  ramp. settle_ns is the time from the input's rising edge until OUT stays within 0.1 % of the
  0.4 V step (0.4 mV) of its own final value; settle_fall_ns is the same for the falling edge,
  printed with no row. After the figures are printed, v(out) and v(inp) from 39.5 us to the end
  (both edges) are written to step.dat in the run's folder for the datasheet's curve; no figure
  reads that file.
- **idd.** You read the supply current with no load, 0.3 V in and the trim at mid-code, from a
  settled transient: the self-biased reference is started from a 10 us supply ramp, since an
  operating point is not trusted to find it running. idd_ua is the mean current out of VDD over the
  last 10 us of a 40 us run. The rows read it at typical.
- **startup.** You see the self-biased reference start from a slow and a fast supply ramp and from a
  power-down release, and what power-down really does. The reference current is read as the voltage
  across the beta multiplier's resistor, vrb = V(VDD) - V(xdut.xbias.sp): I*RB is what the loop
  holds (110 mV at tt, 80 to 150 mV over the corners), so a reference under half its typical value
  (55 mV) is dead and its times get no value. Two copies of the buffer run, each on a supply of its
  own: xdut's VDD ramps from 0 in 10 us with PD low until 40 us, and xdut1's in 1 us with PD low
  throughout, at the same source, load and trim code. supply_us is the later of the two start-up
  times (supply10_us and supply1_us), each from the end of its own ramp until its vrb stays within
  2 % of its final value, read at 39.9 us; it has no value if either final vrb is under 55 mV. PD of
  xdut then rises at 40 us and is held for 40 us, well past settling: from 45 to 50 us the bench reads
  the supply current with OUT held at 0.3 V through 10 kOhm (idd_pd_ua), from 50 to 60 us the current
  into OUT forced to 0 V through 10 kOhm (iout_pd0_ua), and from 60 to 70 us with OUT forced to VDD
  (iout_pdvdd_ua; iout_pd_ua is the larger). PD falls at 80 us, and pd_us is the time from then until
  vrb stays within 2 % of its final value. pd_us gets a value only if, while PD was high, the supply
  current stayed under 1 uA, |I(OUT)| stayed under 1 uA at both forced levels (10 mV on the 10 kOhm),
  and vrb fell under 10 % of its running value: a power-down that leaves the bias or an output device
  on passes nothing here.
- **follow.** You check the main function here. The whole buffer starts from a 10 us supply ramp
  with PD held high, and PD is released at 15 us. The source sits at 0.1 V until 25 us, 10 us after
  the release, and then steps to 0.2, 0.3, 0.4 and 0.5 V, 5 us a step, through the DAC's 10 kOhm onto
  10 kOhm || 30 pF, at mid-code and with no mismatch. err_uv is the largest settled |OUT - INP|, with
  INP read at the macro's pin at the end of each of the five levels.
- **trimwake.** You time the trim DAC's wake-up. The whole buffer at full-scale code +31, the
  largest trim current, follows 0.3 V through the DAC's 10 kOhm onto 10 kOhm || 30 pF; PD is held
  high from the start and released at 2 us. wake_us is the time from the release until OUT stays
  within 0.2 mV (2 % of the trim's 10 mV range) of its final value, the mean from 58 to 60 us, when
  the DAC's gate line GD has long settled.
- **wake.** You see how cleanly the pin wakes. Two copies of the buffer follow 0.1 V, the lowest
  level, where a wake-up jump is largest against the target, through the DAC's 10 kOhm onto
  10 kOhm || cload (30 pF unless the run sets it), at mid-code, on a supply that ramps from 0 to VDD
  in 10 us. xup has PD low throughout and wakes during the ramp; xpd has PD high through the ramp,
  released at 15 us, and wakes from power-down. With the output off the pin rests at 0 V on its
  10 kOhm, so a clean wake moves OUT from 0 V to its final value (read at 39.9 us) without leaving
  that band. wake_up_mv (from 0 s) and wake_pd_mv (from the release) are the largest excursions of
  OUT outside the band, above the final value or below 0 V, until 39.9 us, and wake_mv is the larger.
  A buffer that does not wake has no excursion to show, so wake_mv gets no value unless both final
  values lie within 10 mV of 0.1 V.
- **noise.** You read the follower's input-referred noise density at 10 kHz from .noise, with
  0.3 V in and 10 kOhm || 30 pF on OUT. INP is fed through the DAC's 10 kOhm made noiseless, so
  en_nv is the buffer's own noise. The run uses ngspice's default solver, since KLU breaks .noise,
  and the sweep starts on 10 kHz because meas cannot read a noise plot: its first point is the
  figure.
- **psrr.** You read the follower's supply rejection at 10 kHz: 1 V of AC on VDD with the input
  source quiet, and psrr_db = -20 log10 |v(out)/v(vdd)|, since the follower's signal gain is one.
  The source is the DAC's 10 kOhm, OUT carries 10 kOhm || 30 pF, and the trim is at mid-code.
- **core_alone.** You run the drawn core rv_core by itself for the row of its own sign-off
  configuration (core_quiescent). The bias lines come as rv_bias gives them: PB from a
  diode-connected P unit (pfet_01v8_lvt w=20 l=2) and NB from a diode-connected N unit
  (nfet_01v8_lvt w=10 l=2), each fed by a 5 uA bench source. D3 ends in a diode-connected
  nfet_01v8_lvt, as the fold's load XM3 (w=20 l=4) would take it. A behavioural loop of 1e4 V/V
  drives node A so that OUT sits at 0.3 V into 10 kOhm, and it also takes the class-AB current that
  the fold takes in the buffer. PD is low and the mode lines are at full speed (LPM low, LPMB
  high). From the operating point the bench prints idd_ua, the core's supply current (the output
  stage's quiescent current, the load's 30 uA and the class-AB, cascode-bias and replica branches),
  iq_ua (idd_ua less the load's V(OUT)/10 kOhm), va_mv (V(A), the output NMOS's V_GS), itwin_ua
  (the twin's current into D3) and ia_ua (the current that the loop takes from A).
- **bias_op.** You run rv_bias alone, loaded by one P unit (pfet_01v8_lvt w=20 l=2) on PB and one
  N unit (nfet_01v8_lvt w=10 l=2) on NB, each with its drain held at its own gate line's level, so
  that each copies its diode exactly: iu_p_ua is the current of MP1's branch and iu_n_ua that of
  MN2's, and iu_ratio is their ratio (R18). The block starts from a 10 us supply ramp with LP (deck
  parameter lp) rising with the supply, and PD is pulsed from 40 to 60 us. At 39.9 us the bench reads
  PB and NB, I*RB (vrb_mv, about 110 mV at tt by design), the start-up node XS (xs_mv, near 0 once
  running), the pull-up's node XE2 (pullup_mv) and the mode line LPM (lpm_v). release_margin is the
  saturated sink of a copy of MSD on NB against the current of an always-on copy of the pull-up
  (MSE, MSE2 and MSU, its drain at VSS; isu_na); R18 asks at least 3. The real pull-up runs only until
  the core is released (MSE2, gate PDCB), so the figure is that of the pull-up while it runs.
  idd_bias_ua is the block's own supply current, the P unit's and the pull-up copy's excluded;
  idd_pd_ua is the same in power-down, averaged over 50 to 59.9 us with the units' gates pulled off,
  and iu_p_pd_ua is the P unit's own leakage, which it leaves out. The power-down figures are
  averages because one time point of i(vdd) carries the integrator's capacitive noise (+-20 nA).
- **input_op.** You read rv_input's operating points with the whole buffer as its fixture: rv_bias
  feeds it and rv_core loads node A as in use, closed as a follower through the DAC's 10 kOhm, with
  10 kOhm on OUT and the trim at mid-code. At INP = 0.1, 0.3 and 0.5 V the bench prints the tail
  current, gm1, V(A), V(D3), V(X), the load's current and gm3, I*RB and the headroom margins of the
  plan, each in mV and met when not negative: tail_margin_mv = VDD - V(S) - V_DSAT(tail) - 50 mV
  (tightest at 0.5 V, slow, cold and 1.62 V), pair_margin_mv = V(S) - V(X4) - V_SDSAT(XM1) - 50 mV,
  with X4 the fold's node under the pair's drain (tightest at 0.1 V, fast and hot), the load margin
  V(X) - V_DSAT(XM4) - 50 mV and the cascode margin V(A) - V(X) - V_DSAT(XMC4) - 50 mV. It then
  prints the worst tail and pair margins over the three levels. Device quantities are read from the
  schematic of the input stage.
- **core_op.** You read rv_core's operating points (class-AB control, output stage, compensation
  network) with the whole buffer as its fixture, closed as a follower through the DAC's 10 kOhm,
  with 10 kOhm on OUT and the trim at mid-code. At OUT = 0.1, 0.3 and 0.5 V the bench prints the
  output stage's quiescent current, V(A) and V(GP), gm of both output devices, the floating pair's
  currents, the top source's current less its twin's (what lands on node A: only mismatch should,
  R3 and R14), and k = Rc * (gm_outN + gm_outP), with Rc the transmission gate's channel resistance
  at V_DS = 0, 1 over the gds of its two halves (the plan asks k of at least 1.5 at every corner and
  a spread of at most 2 : 1, R9 and R13). It also prints MTC's margin, V_SD(MTC) - V_DSAT(MTC) -
  50 mV, and MT's V_SD - V_DSAT (R14), and from a 1 mV step of INP around each level how far GP
  follows A, v(GP)/v(A) (R15, at least 0.8). Over the levels it prints iab_na (the largest |top less
  twin|), gpa_min, k_min, k_max, and the headroom of the translinear stacks, met when not negative:
  nstack_margin_mv = VDD - V(VBN) - V_SDSAT(MTN) - 70 mV and pstack_margin_mv = V(VBP) -
  V_DSAT(MSP) - 70 mV. Device quantities are read from the schematic, so with an extracted core you
  run it with `signoff sim --schematic`.

## Review findings: history

The review table (Ribvane design review table) gives each finding of the design review one line.
This section keeps what those lines leave out: where the first cut stood, and which of revision 3's
answers revision 4 has replaced.

- **Where the first cut stood.** Before the fold, the pair's margin at INP = 0.1 V was -31 mV at ff
  (R1), the untrimmed follower was 4.06 mV off at ff (R2), and the top source less its twin put
  224 nA into node A at ff (R3, R14). Each of these figures is from the first cut's netlists; the
  table gives the figures of the circuit that answered them.
- **The trim DAC took three attempts (R4, R26).** Its carry steps missed trim_step twice, at 455 and
  493 uV, before the one-cell units of revision 2 (section "Revision 2: the fold, the driven GP, the
  corners"). You can see the model's law catch a slip: the planted fault bit3_unit_short (bit 3 one
  unit short) moved err_uv to 367.8 uV in a patched copy of commit ddc52f9.
- **The start-up branch (R18).** Before MSE2 stopped the pull-up at the core's release, the start-up
  node XS read 591 mV at RB x 3 in low-power mode, with a release margin of 1.10 (section
  "Revision 3: the low-power mode").
- **Revision 3 made the low-power mode with RB (R19, R20, R21).** In revision 3, LP switched in a
  segment of RB, so every bias current fell together; RC had a segment in RB's ratio, without which
  MT was 16 mV short of saturation; the DAC's reference had a low-power share MRX (22/154.2 of MR),
  which gave an LSB ratio of 0.918 to 1.080 over the corners; and the macro woke at full speed, with
  rv_bias applying LP only after the lift and the DAC's kick (LPI = LP and N3B and KB). MR on a line
  of its own was tried and taken back because it slowed the trim's wake-up past its row. RC's
  segment grew the drawn core to 20,561 um2 against its 19,500 um2 budget. With those answers the
  mode change moved the pin by 19 to 28 mV and took 7 to 9 us to settle.
- **Revision 4 makes the mode with mirror ratios (R22 to R26).** The reference and every bias line
  now keep their level in both modes. LP cuts 8 of the tail's 11 legs, legs of the class-AB
  references and of the replica, and the feed of the gate line PF of the top source and its twin;
  the trim DAC cuts sub-cells of each bit's unit. rv_bias buffers LP into the mode lines LPM and
  LPMB, and the macro wakes in its selected mode. RB's and RC's low-power segments, the DAC's
  low-power share and the LPI sequencing are gone, so the revision-3 figures above describe a
  circuit that is no longer in the tree. The table marks R22 to R26 "open: being built" until their
  runs have figures.

## Revision 4: the core's low-power mode as mirror ratios

Figures from `signoff sim signoff/ribvane.toml BENCH --corner C [--at lp=1]` (core extracted unless
marked "schematic core", `--schematic`), on the circuit of the commit that adds this section; the DAC's
low-power share and the input stage are as they stand in this tree (the tail in legs, the DAC not yet).

**How the core is wired.** rv_core (ports VDD VSS A D3 OUT PB NB PD PDB LPM LPMB) holds only the
three blocks; node A is the output NMOS's gate GN. rv_classab takes the first stage's signal from GN
to GP through the floating pair MFN/MFP, while two translinear loops set the output's quiescent current:
V_GS(MNa) + V_GS(MNb) = V_GS(MFN) + V_GS(MN_out) and V_SG(MPa) + V_SG(MPb) = V_SG(MFP) + V_SG(MP_out);
MNb and MPa are replicas of the output devices. The top source MT feeds GP; its twin MT2 feeds the
fold's diode side D3 through MCP, which holds MT2C's drain at V(GP). There is no sink at A: the fold
takes MT's current, and only MT against MT2 lands on A. rv_output is the push-pull pair with its
power-down switches; rv_comp is Cc (bottom plate on OUT) in series with a transmission gate whose NMOS
is biased by the replica diodes D1, D2, so k = Rc*gm_out holds over the corners. In power-down (PD = 1)
VBN goes to VSS, VBP and PF to VDD, GN to VSS, GP a threshold below VDD, VG to VSS. LPM is high in
low-power mode and gates the P switches; LPMB is its inverse and gates the N switches.

**The legs.** You will find MTN, MSP, the replica's MR and PF's feed as 11 legs of one size, 3 kept
(instance ...K, nf=3) and 8 cut (...L, nf=8) by one switch in the cut legs' drain, so their gates stay
on PB and NB. VCP's feed CBN, RC and everything else is held. MT and MT2 sit on PF, set by the diode MPF
(w=70 l=7, MT's length and density), and every finger of theirs stays on; PDF pulls PF to VDD in
power-down. Currents at tt, full speed (core_op, schematic core): MTN 7.4 uA, MSP 7.6, MR 9.9, PF's feed
4.7, MT 9.0, Iq 238 uA (OUT = 0.3 V); in low-power mode 2.04, 2.14, 2.73, 1.31, 2.56 uA and Iq 74 uA.

- **Legs of w=2.75 at l=2 fell in another model bin.** At the planned widths (w=2.75 for MTN, 1.36 for
  MSP, 0.91 for the feed) MTN gave 9.4 uA and MSP 5.8 uA at tt, and at ss the floating pair split
  3.73 : 0.22 uA (core_op, schematic core, a first cut). Per square, a pfet_01v8_lvt finger of 2 um at
  l=2 carries 1.42, 1.54, 1.31 and 1.35 times the P unit's (10 um fingers) at tt, ss, ss_hot and ff; an
  nfet_01v8_lvt finger of 1.36 um 0.98, 0.88, 1.03, 1.09 times the N unit's (scratch decks, one leg
  per finger at the kit's corners). Fix: widths set for the currents at tt (MTN legs w=2.12, MSP 1.75,
  MR 2.9), and the feed at l=4 (w=1.7), whose current a square holds within 3 % over the corners; at
  l=2 the feed moved -30 % at ss and +40 % at ff, and MT left saturation at ff (-4.5 mV). What is left:
  MTN against MSP still moves about 10 % over the corners, so the floating pair splits 4.5 : 1.45 uA
  at ss (2.2 uA on the P side before), k spans 1.72 to 5.75 (1.82 to 4.79 before) and MT's
  V_SD - V_DSAT at ff is 13 mV (38 before): legs in the units' own bin (fingers of 7 um and more) would
  cost three times the gate area.
- **Switches by the level of the node they feed.** An nfet_01v8 in the feed's legs dropped 178 mV at ss
  and 402 mV at ff, since PF sits 0.88 to 1.57 V above VSS; VBP runs from 0.30 V (ss) to 1.40 V (ff).
  So the feed's switch is a pfet_01v8_lvt (gate LPM; w=8 l=0.35), MSP's a transmission gate
  (nfet_01v8 w=2 on LPMB and pfet_01v8_lvt w=8 l=0.35 on LPM), and MTN's and MR's regular pfet_01v8 on
  LPM (VBN and VG sit 1.0 to 1.3 V up). At l=0.15 a regular-Vt switch of w=12 passed 0.3 uA in
  low-power mode at ff, 125 C, a tenth of the kept legs' current; at l=0.25 w=16 it passes 0.09 nA and
  drops 3 to 8 mV. Every leg keeps V_DS - V_DSAT of at least 200 mV in both modes at the four corners;
  the largest switch drop is 23 mV (MSP's gate at ff, in a leg with 1.2 V of margin).
- **PF settles slower than the plan's 0.1 us.** At ss_hot in low-power mode PF's time constant is
  0.43 us on entering low power and 0.17 us on leaving it (tail of the settling; 63 % at 0.36 and
  0.20 us), 0.32 and 0.14 us at tt (modechange's deck at tt and ss_hot with one buffer, PF written out;
  scratch copies of the run folder). PF carries MT's, MT2's and the diode's gate, about 2,450 um2, on
  the diode's gm at 1.1 uA. Meeting 0.1 us would take about four times the feed's current (about 14 uA
  at full speed, 4 uA in low-power mode), which the supply row cannot carry.
- **The pin moves by 74 to 120 mV at a mode change.** modechange: 95.3 mV at tt and 120.5 mV at
  ss_hot (mode_change_glitch, row 10 mV), settling 1.8 and 2.6 us. At mid-code too: at tt, as LP rises,
  VBN falls 123 mV and VBP rises 224 mV within 20 ns while MT still carries its full-speed current
  (PF lags), so GP jumps 0.23 V and OUT dips 73 mV before the loop takes it back. The loops' references
  step at once and MT follows PF's time constant: the plan's "one instant" does not hold for MT, and
  a faster PF alone would shorten the kick, not remove it. Not mended here.
- **NB moves at a mode change.** In the buffer at tt NB moves 17.6 mV entering low power and 35.2 mV
  leaving it (20.0 and 39.2 mV at ss_hot), recovering within about 50 ns; only the core's legs
  (MSP's and the feed's) switch on NB in this tree. PB moves 4.6 and 4.8 mV at tt (5.2 and 5.4 mV at
  ss_hot) with the tail's legs included. Both are over the 2 mV budget; no dummy is drawn yet.
- **The drawing.** The legs are short devices (3.7 to 5.1 um rings), so the script stacks them two
  deep, the outer device's straps in met4; tracks are 0.3 um apart and short nets share lanes; Cc's
  top is level with the top row and its tab drops in met4 to CX; RC's low-power segment and its
  switch are gone. 334.2 x 57.7 um, 19,297 um2 (`$PYTHON_EXE layout/rv_core.py`); `signoff run
  signoff/rv_core.toml` passes, core_quiescent 223.6 to 420.3 uA over the four corners.
- **The drawing after the mirror ratios.** You will find the core drawn as its netlist now stands in
  342.6 x 54.2 um, 18,561 um2 against the 19,500 um2 budget (`$PYTHON_EXE layout/rv_core.py`). The legs
  of the class-AB references and of the replica, with their switches, are gone. PF's other mirrors at
  MT's length (MPF, MTN, MNF, MR and MSF) stand beside the ABBA quad of MT and MT2 in both rows, drawn in
  MT's 14 um fingers or near them (MTN as 7 x 15 um, MNF as 3 x 8.75 um, MSF as one 14 um finger), so
  that all of them fall in MT's model bin. PF's feed legs (2 kept, 9 cut), its switch, NBF's dummy, the
  kick and NF's small devices stand in stacks of two beyond taller devices; MRFL's two 0.7 um fingers
  are two devices, since a diffusion that narrow leaves no room for both bars. The resistors moved from
  under the bottom row into the channel: XRC (75 squares) lies under the VDD track and XRNF (170 um)
  under the VSS track, which shields NBF from the switching lines above it. The guard rings stand
  1.5 um apart instead of 2.5, and the nets share 19 lanes instead of 26, which pays for the added
  devices. D1 and D2, now 5.7 um wide, lie 3.6 um on either side of MNb. PB and LPMB now reach no
  device in the core; each keeps a labelled stub of metal as its port. `signoff run
  signoff/rv_core.toml` ends SIGNOFF PASS, with core_quiescent at 241.5 (ss), 295.4 (ss_hot), 337.3
  (tt) and 426.8 uA (ff) against 248.5, 301.1, 336.0 and 416.9 uA on the schematic. With the extracted
  core, `signoff sim signoff/ribvane.toml ac --corner ss_hot` gives a UGB of 3.38 MHz (3.55 with the
  schematic core), 67.5 deg of phase margin at 50 pF and 75.4 dB of gain; in low-power mode the UGB is
  1.004 MHz (1.061 with the schematic core), just above its 1 MHz row.

## The trim DAC in revision 4

Figures from `signoff sim signoff/ribvane.toml BENCH --corner C --schematic` unless a line says
otherwise; "scratch" marks a deck run by hand with the kit's sections as signoff loads them, not kept.

The DAC now changes mode by mirror ratios alone. Its gate line GD keeps one level in both modes: MR,
the 48 diode units and the kick's four sense units and its reference MRS are never cut. Each bit
unit is three sub-cells on GD. Sub-cell a stays on the bit's node Uk; b and c sit on a node UkC of
their own, which reaches Uk through one minimum nfet_01v8 switch whose gate is LPMB. In low-power
mode the switch opens, UkC falls to VSS, and two thirds of every bit stops: r_D = 1/3. The diode's
units are the same three sub-cells, so that the kit's width terms of the threshold act alike on the
diode and on the bits.

- **The kit's nfet_01v8 starts at w=0.42 and stops at l=20.** Its bins here run from w=0.42 and up to
  l=20.2 um: w=0.36, and l=30 or l=100 as one device, stop ngspice with "could not find a valid
  modelname" (scratch, tt). A longer sub-cell is therefore two devices in series.
- **A 22 um2 unit cannot give the carry.** The kit's only mismatch term for nfet_01v8 is the
  threshold's, 3.356 mV um / sqrt(W L) times (0.245 um / W + 0.965), which is 1.55 at the narrowest
  width. The carry 15 -> 16 is 16 units against 15, so its sigma is sqrt(31) times a unit's, and a
  unit's is a sub-cell's over sqrt(3). Each sub-cell's sigma below is from 600 separate instances
  on one gate line at 22 nA each (a third of the 67 nA unit; scratch, tt, two seeds where marked):

  | Sub-cell (w=0.42) | Unit area | Sub-cell sigma(I)/I | gm/Id | Carry sigma |
  |---|---|---|---|---|
  | l=17.5, one device | 22.0 um2 | 3.09 % | 16.3 /V | 0.099 LSB |
  | l=20, one device | 25.2 um2 | 2.78 % | 15.8 /V | 0.089 LSB |
  | l=12.5 twice in series | 31.5 um2 | 2.16 % | 14.0 /V | 0.069 LSB |
  | l=14 twice (two seeds) | 35.3 um2 | 2.01, 2.01 % | 13.5 /V | 0.065 LSB |
  | l=15 twice (two seeds) | 37.8 um2 | 1.86, 1.90 % | 13.2 /V | 0.060, 0.061 LSB |
  | l=20 twice | 50.4 um2 | 1.46 % | 12.0 /V | 0.047 LSB |

  A wider sub-cell of the same area is worse (w=0.5 l=20, 30 um2: 0.081 LSB), because it sits in
  weaker inversion. A sample of 600 leaves its own sigma uncertain by about 3 %, so l=14 twice sits
  on the limit; l=15 twice, 37.8 um2 a unit, is the smallest that clears it. A stack of l=20 over
  l=10 matches as well (0.061 LSB) but moves GD more at a mode change (below). Over the 10 seeds of
  the trim rows the 15 -> 16 carry has sigma 0.049 LSB and the 7 -> 8 carry 0.055 LSB (carry15_lsb
  and carry7_lsb; `signoff sim signoff/ribvane.toml trimdac --corner tt --samples 10 --at temp=27
  --at vdd=1.8 --schematic`, commit 1b3e54a); range 9.71 to 10.10 mV and step 323 to 356 uV there.
- **The LSB.** MR is unchanged (w=154.2 l=20, I_ref 3.2 uA into 48 units): the LSB is 318 uV at tt,
  323 uV on ss and 320 uV on ff at 27 C and 1.8 V (trimdac, `--samples 0`, commit 6b8da88), inside
  0.31 to 0.35 mV, and low enough that a carry 2.5 sigma high stays under the 400 uV step. In
  low-power mode it is 320 uV at tt (trimdac `--at lp=1`, commit 1b3e54a).
- **The LSB ratio between the modes follows the first stage, not the DAC.** lsb_ratio is 1.006 at
  tt, 1.083 at ss, 0.991 at ss_hot and 0.919 at ff (trimdac, `--samples 0`, each corner's own supply
  and temperature, commit 6b8da88). The model's fits give the DAC's own ratio: a unit's current in
  low-power mode over full speed is 0.3333 at tt and 0.3337 at ff, while Gm1's is 0.332 at tt and
  0.363 at ff (model, tt and ff, commit 6b8da88). The needed share thus runs from about 0.308 (ss) to
  0.363 (ff), and 1/3 sits in the middle of that span: no fixed share of whole sub-cells brings all
  four corners within 1 +- 5 %.
- **GD at a change of mode (R24).** A cut sub-cell's channel goes from saturation to V_DS = 0 as its
  drain falls, and takes charge from GD; it gives it back when the switch closes. With no dummy GD
  moved -11.2 mV going to low power and +19.3 mV going back (dac_mode, tt, commit 6b8da88). The charge
  comes in two parts: the drains within about 15 ns of LPM's edge, then the stacks' middle nodes
  (about 39 mV at tt) over 50 to 100 ns, while a dummy on LPM acts within the edge. An NMOS MOS
  capacitor of 63 um2 (w=4.2 l=15) with its gate on GD and source and drain on LPM brings the largest
  move to 12.4 mV (dac_mode, tt, commit f6894a2), against the plan's 2 mV. Tried in scratch copies
  of the same deck: the dummy doubled, 21.8 mV (it leads the sub-cells by a few ns going to low
  power); a pull-down on each UkC (gate LPM) so that both edges are fast, 19.3 mV alone and 21.9 mV
  with the doubled dummy; the l=20 over l=10 stack with the pull-downs and no dummy, 22.5 mV.
- **A return to full speed pulls charge out of node A.** In low-power mode the cut nodes UkC sit at
  VSS. When the switches close, UkC and the cut channels charge from the bit's destination: at code
  +31 that is A, which dips 41 mV within 10 ns, and OUT rises 37.6 mV for about 50 ns (dac_mode's
  waveform, tt, commit f6894a2), against 8.0 mV at mid-code, where the bits are dumped to VDD (GD
  moves 12.6 mV there). The pin's row at a mode change is 10 mV.
- **Trim wake-up.** GD holds its level in both modes, and the sub-cells carry less gate than the old
  units, so the trim wakes alike in both: trim_wake 3.16 us and lp_trim_wake 3.25 us at tt, 3.69 and
  3.64 us at ss_hot (trimwake, commits 1b3e54a and f6894a2). The 48 diode units are kept.
- **Supply.** In low-power mode the DAC draws about 4.0 uA (I_ref 3.2 uA, MRS, a third of the units)
  against 5.4 uA at full speed: idd in low-power mode at tt reads 317.5 uA, against 318.9 uA with the
  DAC of commit bd8ee07, which had no low-power share (commits f6894a2 and bd8ee07).
- **546 unit devices made the buffer's decks too large to run side by side.** Each kit device is a
  subcircuit whose model cards ngspice copies for every instance, so a deck's start-up grows with its
  device count. The modechange deck (six copies of the buffer, 5,100 MOSFETs) expanded to 1.0 million
  lines and 4.5 GB, of which 450 s went to subcircuit expansion (ngspice's `rusage` on a copy of its
  run folder, ss, 10 pF, commit 0ef4f45); eight such runs side by side took more than the machine's
  24 GB, and the sign-off run reported ngspice's exit code -9 for modechange at ss, 10 pF. Fix: each
  group of sub-cells that shares its nodes (the diode's 144, the sense's 12, and each bit's a, b and
  c) is one pair of devices with mult and m set to the group's count, their stacks' middle nodes
  joined: the DAC has 92 MOSFETs instead of 559, and modechange at ss, 10 pF took 3 min 48 s and
  1.34 GB (commit fccba7e). m multiplies the current and mult scales the kit's threshold mismatch to
  the group's area: over 30 seeds one group of 16 gave sigma(I)/I 0.89 % and 16 separate sub-cells
  0.71 %, equal within the sample's spread (scratch, tt). The 15 -> 16 carry then has sigma 0.060
  LSB over the 10 seeds, and the largest step is 369 uV (trimdac, tt, commit fccba7e): another
  sample of the same spread, as the draws now fall per group.
- **The planted faults.** bit3_unit_short leaves out one unit's three sub-cells: err_uv 326.3 uV at
  tt (model, a patched copy of commit f6894a2). bit4_subcells_uncut leaves bit 4's cut sub-cells on
  U4 without their switch: nothing moves at full speed; in low-power mode lsb_ratio reads 2.06 and
  the 15 -> 16 step 10.6 mV (trimdac `--at lp=1`), and the model's low-power err_uv 10,421 uV (model
  `--at lp=1`), both at tt on a patched copy of commit f6894a2.

## Revision 4: the change of mode as built

Figures from `signoff sim signoff/ribvane.toml BENCH --corner C --schematic` (and `--at lp=1` for
low-power mode) on the commit named, unless a line says otherwise. "Waveform" marks a copy of a run
folder's deck run by hand under the sign-off's start-up file, with more nodes written out.

The mode is a set of mirror ratios, as the plan's revision 4 asks, with these departures, each forced
by a failure below: the class-AB loops' references and the replica sit on PF with the top source
instead of in legs on PB and NB; VCP's current is partly PF's; PF's feed keeps 2 of 11 legs, the tail
4 of 12, the fold's cascode gate feed 3 of 11; the DAC's cut sub-cells are steered, not cut; and the
mode lines ramp over about half a microsecond instead of 20 ns.

- **The class-AB's references stepped at once while the top source lagged.** With MTN, MSP and the
  replica in legs on PB and NB, and MT on PF, the pin moved 95.3 mV at tt and 120.5 mV at ss_hot at a
  change of mode (modechange, tt and ss_hot, commit 5d37709): VBN and VBP step within 20 ns, MT keeps its full-speed
  current for PF's 0.3 to 0.5 us, and GP jumps 0.23 V. Fix: MTN (3/4 of MT), the replica's feed MR (half
  of MT, with D1 and D2 halved) and NF's feed MNF sit on PF at MT's length and density, and MSP sits on
  NF, a line fed from PF: every current of the class-AB follows PF together, and the loops no longer see
  a ratio step (commits 4968ce1 and e637233).
- **RC's low-power segment stepped VCP.** MT and MTC share the headroom VDD - V(GP), and with RC fixed,
  MTC went 39 mV into triode in low-power mode at ff (core_op, OUT = 0.1 V). A segment of RC shorted in
  low-power mode balanced them, but its switch stepped VCP by 150 mV within 30 ns and moved OUT by
  +17 mV at mid-code (waveform of mode_lines at code 0, tt, commit 4968ce1). Fix: VCP's current is 2.2 uA held on NB and
  5.3 uA from NF, so MT's V_SD falls with its current over PF's time constant: MT's and MTC's
  V_DS - V_DSAT stay 42 to 58 mV and at least 52 mV at the four corners in both modes (core_op, commit ee34bee).
- **The wake-up broke with the class-AB on PF.** PF was held at VDD until the core's release, then fell
  on its feed (5 uA into about 25 pF): the loops' references came up after the lift of node A had
  ended, and OUT jumped to 1 V at tt (wake, wake_pd_mv 1,001 mV, a state between commits 4968ce1 and e637233). Fix: PF is released with the macro's
  PD (new core port PDEB) and kicked by MKF while a sense copy MSF carries under 0.4 of its share, so PF
  is at its level before the core wakes: wake_glitch 6.2 mV worst and lp_wake_glitch 1.7 mV (wake, tt,
  ss_hot and ff, commit e637233).
- **With the core drawn, the kick started too late when slow and cold.** wake_glitch read 175.7 mV
  and lp_wake_glitch 185.5 mV at ss, during the supply ramp, and 151.7 mV for the low-power copy woken
  from power-down (wake, ss, extracted core, commit 0ef4f45). The waveforms show why: the kick waits
  for XF to fall, and XF's pull-down is the sense's reference alone, 0.07 uA in low-power mode, into
  about 45 fF of drawn node; XF took 1.5 us to fall and the core was released 0.5 us before the kick
  ended. During the supply ramp the reference starts at 1.2 V, where the regular-Vt inverter KF holds
  a middle level until the supply reaches about 1.4 V. Tried in copies of the run folders with the
  extracted netlist edited: KF's PMOS at w=2 l=0.5, 184.6 mV; KF's inverter in LVT devices, the full-speed
  copies met (1.2 and 2.4 mV) but the low-power copy from power-down read 177.7 mV; the reference and
  MSF both doubled, 118.1 mV in the low-power supply ramp; both four times, met (5.1 mV worst), but MSF's
  extra fingers would make the core 23 um longer, over its area budget; a weaker kick (MKF l=2),
  174.9 and 188.6 mV. Fix: the sense's reference three times (MRFK w=1.26, MRFL 2 x 2.1) and MSF
  twice (two fingers of 14 um), so that the kick stops at about 0.6 of PF's share: wake_glitch 2.4 mV
  and lp_wake_glitch 5.1 mV at ss (wake, ss, commit 769581c, the core redrawn at 349.9 x 54.6 um,
  19,095 um2, rv_core's sign-off passed). lp_trim_wake moved from 5.56 to 5.28 us at ss_hot (trimwake,
  same commit): in low-power mode the kick now overshoots PF by about 120 mV, as XF's rise lags the
  small low-power sense currents, and PF climbs back on its diode's 1.4 us time constant; the weaker
  kick left it at 5.53 us. With the sub-cells' dump and the slow line LPS below, the clean-clone CI
  run read lp_trim_wake 4.88 us at ss_hot (met, with little margin), wake_glitch 1.1 to 4.8 mV and
  lp_wake_glitch 1.6 to 6.7 mV over the four corners (`bash .ci/run`, commit e4ff575).
- **PF's cut feed legs stepped NB.** Their channel charge moved NB by 30 to 38 mV for tens of ns
  (mode_lines, commit e637233); a dummy on NB left 17 to 29 mV. Fix: the feed and the kick's reference sit on NBF, a
  line that hangs from NB through 170 um of res_high_po (about 160 kOhm, no DC current), with the
  dummy on NBF: NB's largest move is 1.2 to 3.6 mV over the four corners (commit 019e385). A channel resistor in its
  place (nfet_01v8 w=0.42 l=20, gate on VDD) left NBF with no DC path at t = 0 and the operating point
  failed at ss_hot.
- **The low-power supply at a share of 3/11 for the class-AB.** 148 uA at tt against the 130 uA row
  (idd, commit 019e385), the output stage's Iq 29 % above proportion. Fix: PF's feed keeps 2 of its 11 legs: 114 uA at
  tt (idd, commit ee34bee). The tail then kept 3 of its 11 legs, and the UGB in low-power mode stayed at 1.16 MHz at ss_hot (schematic core).
- **The fold's cascode was in triode in low-power mode.** With NC's feed held, node A fell (a lower Iq
  lowers the output NMOS's V_GS) while X did not, and XMC4 carried 1.55 uA with gds = 23 uS against
  gm = 29 uS at ff: the low-power gain was 53.3 dB at ff (ac, OUT = 0.1 V). Fix: NC's feed in 11 legs
  like the tail's, 3 kept, and XMB at w=1.65: the load's and the cascodes' V_DS - V_DSAT stay at least
  62 mV in both modes at the four corners (input_op), and the low-power gain is 73.4 dB at ff (ac, commit ee34bee).
- **The DAC's cut nodes kicked node A on the way back to full speed.** With b and c cut by a drain
  switch, their node sat at VSS in low-power mode and charged from the bit's destination when the
  switch closed: the pin moved 122 to 166 mV at code -31 and 52 to 76 mV at +31 (modechange, tt and
  ss_hot, 10 and 50 pF, commit f1694cc). Fix: in low-power mode b is steered to A and c to D3, equal currents that
  cancel at A, and at full speed both join the bit. Every node stays near its level and GD's sub-cells
  stay saturated. Their mismatch is an offset in low-power mode only: about 0.07 mV sigma (31 pairs of
  22 nA, 2.5 % each, over a low-power gm1 of about 60 uS, by estimate).
- **The steered sub-cells starved the fold's D3 side at code -31, slow and cold.** With b steered to A
  and c to D3 in low-power mode whatever the code, D3 carried 31 c sub-cells and, at code -31, the 31
  kept a sub-cells too: about 1.4 uA against MT2's low-power current of about the same. A copy of
  the follower alone at code -31, ss, 50 pF, in low-power mode from the supply ramp, ran away: OUT
  fell from 0.29 V to 0 V between 12 and 18 us and stayed there (a deck made from modechange's run
  folder with one copy, 20 ns steps, commit 769581c; OUT moved away as exp(t / 0.45 us)). The
  modechange deck at 20 ns steps, six copies, did not show it within its 8 us of low-power mode,
  while its own deck at 5, 2 and 1 ns steps did, from about 4 us after the change. Fix: in low-power
  mode b and c dump to VDD, as a bit that is off does (XVB, XVC): the same copy then held 0.2916 V
  at code -31 and 0.3084 V at code +31 (same deck, commit f19a008), and mode_change_glitch at ss
  read 14.1 and 16.2 mV at 10 and 50 pF (modechange, ss, commit f19a008). The dump and bit switches
  steer each sub-cell's current as a pair on LPM and LPMB; LPM's fall must lead LPMB's rise, or the
  dump switch sources current from VDD into the bit's node: with LPM three times slower, the pin
  moved 156.7 mV at code -31 (a copy of the same deck with LPM's pull-down three l=15 in series).
- **The way back to full speed at code -31 and +31.** At ss, 50 pF, the largest excursion came on
  the way back to full speed: as LPM falls, the tail's switch turns on before PF's feed (their
  thresholds, VDD and PF less a threshold), X3 rose 0.74 V, and then GP and A moved to the
  full-speed class-AB level (waveform of modechange, one copy, ss, 50 pF, commit f19a008). Slowing
  every switch of the tail, the cascode feed and the core on a line of their own, LPS, with half
  LPM's fall, took the mid-code and -31 copies to 7.6 and 7.9 mV but the +31 copy to 16.8 mV
  (modechange, ss, a working copy of commit e4ff575 with LPMB's pull-up at l=8); LPMB's rise slowed
  as well (its pull-up l=10, 12 or two l=8) took +31 to 6.1 to 6.9 mV and -31 back to 12.9 to 14.0
  mV. The DAC's bits return to A at +31 and to D3 at -31, which reaches A through the mirror with
  the opposite sign, so no single time for the DAC's return suits both codes. Kept: LPS and LPMB's
  pull-up at l=10, 13.7 mV at ss and 14.1 mV at ss_hot, settling within 4.52 us (modechange, ss and
  ss_hot, commit e4ff575).
  A return timed by the code's sign was tried next (not kept): a second line LPMBS (pull-up l=10) for
  the bits that go to A and LPMB back at l=8 for those that go to D3, chosen by TRIM5 through two
  transmission gates. At ss and ss_hot every copy then stayed within 8.1 to 9.3 mV (the mid-code
  copy's class-AB step the largest), but at tt the -31 copy moved 37.7 and 38.8 mV at 10 and 50 pF
  (modechange, the four corners, a working copy of commit b1755a6): at tt LPMB's faster rise closes
  the bit switches while LPM still holds the dump switches on, and the dump switch, a follower from
  VDD, drives current into D3. With that break-before-make added as well (a series switch in each
  bit switch's path on LPM inverted, so that the bit switches close only once LPM is below half the
  supply), tt still read 39.0 mV at 50 pF: the waveform shows the -31 copy's bits back on D3 at
  24.35 us and the tail's legs on LPS at 24.55 us, while PF had moved a third of its way, so X3 rose
  0.96 V and the pin dipped 31.6 mV (a one-copy deck made from the run folder, tt, 50 pF). At ss the
  same order came later against PF. The return must follow PF itself rather than a fixed ramp.
- **A fast mode line starved the fold.** With 20 ns edges the tail's current rose 3.3 times at once on
  the way back to full speed, while D3 could rise only as fast as MT2's low-power current charges it:
  X4 rose 0.9 V, the A-side cascode cut off, and OUT moved +30 mV at mid-code (waveform of mode_lines at
  code 0, tt, commit 050d74f). Fix: the mode lines ramp over about 0.4 to 1.8 us (long drivers into 0.8 pF of MIM each),
  so every leg turns over gradually: OUT moved -4.9 and +8.1 mV there (commit 5a208e4). The plan's skew budget of 30 ns
  is then missed (skew_ns 210 to 864 ns between LPM's and LPMB's half-supply crossings, mode_lines, commit 7103401).
  The mode-line drivers' NMOS is l=15: at l=20 the ss model has no working bin for w=0.42 (the
  operating point failed at ss and ss_hot).
- **The LSB ratio with the tail at 3/11.** With PF's feed at 2/11 the fold's cascodes carry less, Gm1 in
  low-power mode fell, and lsb_ratio read 1.073 at tt and 1.177 at ss (trimdac, each corner's supply and temperature, commit 050d74f). Fix: the tail keeps 3 of 10
  legs; at the trim conditions (27 C, 1.8 V) lsb_ratio is 0.990 (tt), 1.025 (ss) and 0.949 (ff), and the
  largest low-power step 359 uV (trimdac `--samples 0 --at temp=27 --at vdd=1.8 --at lp=1`, commit 5a208e4).
  But the low-power UGB at ss then read 1.014 MHz against its 1 MHz row (rehearsal run, commit
  8f575ba), so the tail keeps 4 of 12 legs: 1.10 MHz at ss, and lsb_ratio 0.906 (tt), 0.940 (ss) and
  0.869 (ff) at the trim conditions (commit 3380d93), a budget left open in signoff/pending.

## A PD pulse while running

Figures from `signoff sim signoff/ribvane.toml pdpulse --corner tt,ss,ss_hot,ff --at inp=0.1,0.3
--at lp=0,1` (core extracted) on the rv_bias named. The bench pulses PD 64 times while the follower
runs, 2 to 60 ns wide and then 70 ns to 2 us, one every 6 us, with 1 ns edges through 500 Ohm.

- **A short PD pulse left the bias dead with the core released.** On rv_bias of commit b3d4dac a
  pulse of 24 to 30 ns at ss and 43 to 50 ns at ss_hot brought the reference back within 2 % only
  5.0 to 5.6 us after PD fell, or not within the 6 us that the bench gives each pulse (26, 28 and 30 ns
  at ss, 48 and 50 ns at ss_hot), in both modes and at both inputs; tt (4.21 us worst) and ff (2.52 us)
  met the 5 us. The pin moved by 27.6 to 253.7 mV over the four corners, and at tt it moved by 23 to
  26 mV at full speed and about 10.7 mV in low-power mode after every pulse of 30 ns and more. Cause:
  MPD and MND collapse PB and NB within a few ns of PD rising, but the wake-up capacitor CR was emptied
  only by MWS (w=0.42 l=0.5). A pulse long enough to stop the reference and too short to bring R below
  INV1's threshold left the core released (PDCB low), so MSE2 kept the start-up's pull-up cut, the kick
  never fired, and the reference came back only through its own loop from near zero current. While R
  fell slowly, the core also ran for tens of ns with PF already cut by the macro's PD, which is what
  moved the pin after the longer pulses. Fix: MWS at w=4 l=0.15 empties CR within a few ns, well inside
  the shortest pulse that stops the reference, so every such pulse holds the core and re-arms the
  start-up, and the wake-up sequence runs from its beginning. The longest return of the reference
  is then 1.67 us at ss, 2.02 us at tt, 2.52 us at ff and 3.33 us at ss_hot (a 30 ns pulse), in a
  smooth curve over the pulse's width; the pin moves by at most 8.5 mV (ss, low-power mode), and it
  ends each window within 0.47 mV of its level (rv_bias of commit 50a3926). The power-down current at
  ff moved from 0.660 to 0.663 uA, and the start-up, wake-up and trim wake-up rows kept their figures
  (startup, wake, trimwake, four corners, both modes, the same commit).
- **What sets the slowest return.** A one-copy deck made from the CI run's pdpulse folder at ss_hot,
  0.3 V in, with a 30 ns pulse and then a 2 us one and more nodes written out (fa46c04): the pulse
  empties R within the pulse and holds the core (PDC high), and XS rises to 0.63 V, but the kick ends
  when NB passes about 0.38 V, with the reference at about a fifth of its current (I*RB 25 of 120 mV).
  The reference then climbs on its own loop for about 3 us, R recharges from MWR, and the core is
  released 3.3 us after PD falls; OUT, high-impedance meanwhile, wakes without overshoot. After the
  2 us pulse the reference is fully off, XS reaches 1.55 V and the kick brings the reference back in
  about 1.6 us. The 3.3 us therefore comes from MSD's threshold lying close to the running NB when
  hot (0.48 V); it meets the 5 us with 1.7 us to spare, and the start-up was not changed for it.
- **Slow and cold at the top of the supply.** The worst case of the old circuit, ss at 1.98 V and
  -40 C, which the crossings do not hold, reads 1.41 us at full speed and 1.42 us in low-power mode at
  both inputs, with the pin moving by at most 1.26 mV (pdpulse --corner ss --at vdd=1.98 --at
  temp=-40 --at inp=0.1,0.3, commit 50a3926, once outside CI).
