* rv_bias: self-biased constant-gm beta-multiplier current reference with start-up and power-down.
*
* Ports: VDD VSS PD PDB PB NB PDC PDCB WAKEB LP KB LPC LPIB
*   PD   in   1 = power-down: PB pulled to VDD, NB to VSS, start-up held off, no static current.
*   PDB  out  PD inverted, for the blocks that need both senses.
*   PDC  out  power-down of the core (rv_core's PD): high with PD, and held high after PD falls (or
*             while the supply ramps) until the reference runs; see "wake-up sequence" below.
*   PDCB out  PDC inverted (rv_core's PDB).
*   WAKEB out 0 = node A is lifted (rv_input's XWS): from the core's release until the wake ramp
*             reaches INV2's threshold; 1 otherwise, and always in power-down.
*   PB   out  gate line of the P unit: pfet_01v8_lvt w=20 l=2, source and n-well at VDD, carries I_U.
*   NB   out  gate line of the N unit: nfet_01v8_lvt w=10 l=2, source and body at VSS, carries I_U.
*   LP   in   the macro's pin: 1 = low-power mode.
*   KB   in   the trim DAC's kick, inverted (rv_trimdac): low while the kick charges the DAC's gate line.
*   LPIB out  0 = low-power mode applied (the DAC's low-power share on); LPI, its inverse, switches
*             RB's segment here, and LPC, LPI slowed, switches RC's segment in the core.
*   LPC  out  the core's mode line (rv_classab's RC segment switch).
* Bias: I_U = 5 uA at tt, 27 C in each of the two core branches at full speed (the P branch carries 4.57 uA,
*   bias_op at tt); 1.25 uA in low-power mode, where RB is 3.5 times as long.
*
* Beta multiplier, K = 4. MP1 (1 unit, diode) and MP2 (4 units) share PB; RB sits in MP2's source, so
*   V_SG(MP1) = V_SG(MP2) + I_U * RB, and the NMOS mirror MN1/MN2 forces equal branch currents.
*   The solution makes gm(MP1) = c / RB, with c set by K and the inversion level: the P unit runs at
*   the input pair's current density (same L, 0.25 uA per square), so the pair's gm1 is also c'/RB
*   and the unity-gain bandwidth gm1/Cc tracks RB*Cc rather than the transistors' corner.
*   MP2 sits in an n-well of its own, tied to its source, so body effect does not eat into ln(K).
* Wake-up sequence. Released from power-down with its gates at the rails, the core's class-AB VBN
*   rises within 15 ns while node A still sits at VSS: the floating NMOS then pulls GP down, the
*   output PMOS turns fully on and OUT jumps by about 0.5 V. So the core's power-down (PDC) is held
*   until the reference runs, and node A is then lifted above its working level by rv_input's XWS
*   for a moment, ahead of VBN, with the output PMOS off (GP follows A up); the loop then brings A
*   down to its level and OUT to its target at the first stage's pace. The timing is a ramp R: a
*   fraction of the P unit charges CR, so nothing moves until the reference carries current; INV1
*   releases the core, and a second, shorter ramp R2 started then ends the lift.
* Low-power mode. RB gets a segment of 2.5 RB (XRBL) that MLS shorts at full speed: with RB 3.5 times
*   as long every current of the macro falls to about a third (116 uA of supply at tt against 337: idd in both modes),
*   and the core's RC gets a segment in the same ratio (R19). The macro always wakes at full speed:
*   LPI = LP and (the lift has ended: N3 low) and (the DAC's kick has ended: KB high), so the wake
*   sequence and the kick run at full current (R20). The core's mode line LPC is LPI slowed (RLC, CLC),
*   so RC's segment does not step the cascode bias. A change of mode still steps RB at once, which
*   moves NB (a few pF) within 50 ns while PB (about 25 pF) takes a microsecond: the class-AB's P stack
*   and the cascode bias (on NB) move ahead of the top source (on PB) and the pin moves by up to 28 mV
*   (the mode-change row is open; see the design notes for the filters tried on NB).
.subckt rv_bias VDD VSS PD PDB PB NB PDC PDCB WAKEB LP KB LPC LPIB
* --- core ---
* MP1: the P unit itself (w=20 l=2, 0.25 uA/square at 5 uA: moderate inversion, gm/Id about 12); long L
* for output resistance so the current moves little with VDD.
XMP1 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
* MP2: K = 4 copies of the unit, one instance so that it draws one mismatch of its whole area.
* Its drain reaches NB through the power-down switch MSN2 (below).
XMP2 ND PB SP SP sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=84.64 ps=105.8
* RB: res_high_po (325 ohm/sq), w=1 for matching and a small head share; l=80 gives about 26 kOhm,
* the value that puts 5 uA through the K = 4 loop at tt, 27 C (I*R about 110 mV: MP1 sits in moderate inversion).
XRB RM SP VSS sky130_fd_pr__res_high_po w=1 l=80
* XRBL: RB's low-power segment, 2.5 RB (w=1 l=200, the same strip width): RB x 3.5 puts the supply at
*   116 uA at tt and keeps the UGB at 1.12 MHz at ss_hot (x 3: 133 uA; x 4: 1.04 MHz, too close to 1).
XRBL VDD RM VSS sky130_fd_pr__res_high_po w=1 l=200
* MLS shorts XRBL at full speed (gate LPI low): regular-Vt, w=20 l=0.15, about 100 ohm at ss against
*   RB's 26 kOhm; it sits at VDD's end so its gate needs no level above VDD.
XMLS RM LPI VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=22.32 ps=44.64
* MN2: diode of the N unit (w=10 l=2, 0.5 uA/square): NB is its gate; long L as MP1.
XMN2 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
* MN1: mirror of MN2 under MP1, equal size, so both branches carry the same current.
XMN1 PB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
* MSN2: power-down switch in MP2's drain, regular Vt, gate on PDB. With PB at VDD, MP2 (80 um of LVT
* at V_SG = 0) still leaks from RB into NB, which MND holds at VSS: 0.13 uA at ff, 125 C. Open, it
* lets ND rise until MP2 has no V_SD, and passes only its own regular-Vt leakage. Running, it is on
* with V_GS = VDD - V(NB) >= 1 V and drops 9 to 12 mV (bias_op at ss and ff), which MP2, at a V_SD
* of 1 V or more, does not feel. l=0.5 rather than the minimum keeps its own off-state leakage low
* when fast and hot (46 pA at ff, 125 C).
XMSN2 ND PDB NB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- start-up ---
* XS is high while NB is low (no current): MSS pulls PB down, which starts MP1 and so both branches.
* Once NB rises, MSD pulls XS to VSS and MSS is off. The pull-up MSU is a long, narrow, regular-Vt PMOS:
* it only has to charge MSS's gate.
* MSE cuts the pull-up in power-down, so the start-up draws nothing then, and MSE2 (gate PDCB) once the
* core is released: the pull-up runs only while the reference starts, so MSD never has to hold XS
* against it, whatever the mode (R18; bias_op prints the margin that MSD's sink has over it).
XMSE XE PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSE2 XE2 PDCB XE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MSU is two l=8 halves in series: one l=16 device has no valid bin of the ss model (negative pclm).
XMSU1 XM VSS XE2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSU2 XS VSS XM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MSD: senses NB; w=4 l=0.5 LVT sinks far more than MSU can source once NB passes about 0.4 V.
XMSD XS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MSS: the kick; w=1 l=1 draws tens of uA from PB when XS is at VDD, ample to leave the zero state.
XMSS PB XS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MSP: holds XS low in power-down so MSS cannot fight the PD pull-up on PB.
XMSP XS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- power-down ---
* PD inverter: it drives only gates; l=0.5, not the minimum, so that the off device leaks little
* when fast and hot (at l=0.15 the pair passed 0.15 uA at ff, 125 C with PD held).
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MPD pulls PB to VDD (every P mirror off), MND pulls NB to VSS (every N mirror off).
XMPD PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- wake-up sequence (see above) ---
* MWR: an eighth of the P unit (pfet_01v8_lvt w=2.5 l=2, the unit's density), I_U/8 = 0.6 uA at tt,
*   several times that while the start-up kick holds PB low.
XMWR R PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* CR: cap_mim_m3_1 22 x 22 um, about 1 pF: linear and tied to VSS only, so a supply ramp does not
*   lift R; R reaches INV1's threshold some 0.5 us after the reference starts (tt).
XCR R VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* MWS: empties CR in power-down; l=0.5 for a low leakage when fast and hot.
XMWS R PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* INV1: weak PMOS (l=2), stronger NMOS: its threshold sits a little above the NMOS threshold.
XI1P N1 R VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1N N1 R VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PDCB = not N1 (it drives the core's PDP gate and the next inverter); PDC = not PDCB drives the
*   core's PD: the gates of its PMOS source switch (w=400, about 2 pF) and four small switches, so
*   w=4 / 2 for an edge of a few ns. l=0.5 on the devices that are off in power-down (leakage).
XBP PDCB N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBN PDCB N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP PDC PDCB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN PDC PDCB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The lift's length: a second ramp R2, held at VSS by MWS2 until the core is released (N1 low),
*   then charged by another eighth unit into CR2 (8 x 8 um, about 0.14 pF); INV3 (as INV1) ends
*   the lift when R2 crosses its threshold, about 60 ns later (tt; longer when slow and cold).
XMWR2 R2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XCR2 R2 VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XMWS2 R2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3P N3 R2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3N N3 R2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PDCD = not PDC: the lift starts only once PDC has fallen, so it never meets the core's A switch.
XDP PDCD PDC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDN PDCD PDC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* WAKEB = not (PDCD and N3): low from the core's release until R2 passes INV3's threshold.
XWP1 WAKEB PDCD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XWP2 WAKEB N3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XWN1 WAKEB PDCD WM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XWN2 WM N3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* --- low-power mode: LPIB = not (LP and N3B and KB), LPI = not LPIB ---
* l=0.5 throughout: at l=0.15 these gates leaked 0.3 uA at ff, 125 C in power-down.
XNIP N3B N3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNIN N3B N3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP1 LPIB LP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLP2 LPIB N3B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLP3 LPIB KB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLN1 LPIB LP LM1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLN2 LM1 N3B LM2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLN3 LM2 KB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLIP LPI LPIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLIN LPI LPIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- LPC: LPI for the core, slowed (RLC about 190 kOhm into CLC, an LVT PMOS of about 3 pF): RC's
*   switch then turns over in a fraction of a microsecond, not a few ns, and the cascode bias does not
*   kick GP (9 mV at ss_hot with LPI itself) ---
XRLC LPI LPC VSS sky130_fd_pr__res_high_po w=0.35 l=200
XCLC VDD LPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
* --- estimated wire loads (schematic only) ---
CWPB PB VSS 20f
CWNB NB VSS 20f
CWLPC LPC VSS 10f
CWR R VSS 5f
CWR2 R2 VSS 5f
.ends rv_bias
