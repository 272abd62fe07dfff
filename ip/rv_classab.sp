* rv_classab: Monticelli floating class-AB control between GP and GN of the Ribvane output stage,
* and the top current source of the folded first stage's output branch.
*
* Ports: VDD VSS GP GN D3 PB NB PD PDB LPI
*   GP  out  gate of the output PMOS.   GN  in/out  gate of the output NMOS = node A.
*   D3  out  the twin of the top source feeds the fold's diode side (rv_input's D3) with the same current.
*   PB, NB  bias gate lines of rv_bias (P unit pfet_01v8_lvt w=20 l=2, N unit nfet_01v8_lvt w=10 l=2, I_U = 5 uA).
*   PD, PDB power-down (1 = off) and its inverse: VBN pulled to VSS, VBP to VDD, so the floating pair is off.
*   LPI  1 = low-power mode (rv_bias's LPC): RC's low-power segment in, so MT's V_SD holds (R19).
* Currents (tt, 27 C): top source 10 uA into GP, through the floating pair (MFN and MFP about 5 uA each)
*   into A, where the fold's A-side cascode takes it; the twin 10 uA into D3; N stack 7.5 uA; P stack
*   7.5 uA; cascode bias 5 uA. Total about 40 uA.
* Job: the floating pair MFN/MFP carries the first stage's signal from GN to GP, while two translinear
*   loops fix the output quiescent current: V_GS(MNa) + V_GS(MNb) = V_GS(MFN) + V_GS(MN_out) and
*   V_SG(MPa) + V_SG(MPb) = V_SG(MFP) + V_SG(MP_out). Each loop is LVT, the flavour of the output device
*   it sets; MNb and MPa are replicas of the output devices. MPb, MFP and MCP sit in n-wells of their
*   own, each on its source, so that the P stack VDD - V_SG(MPa) - V_SG(MPb) keeps headroom for MSP at
*   1.62 V and -40 C. GP is fed by a fixed current, so
*   v(GP)/v(A) = gm_FN/gm_FP: the pair is set for equal currents, so GP follows A (R15).
*   There is no sink at A: the top source's current is taken by the fold, and only the mismatch of the
*   top source and its twin lands on A (R3, R16). Both are cascoded, the twin's drain held at a copy of
*   V(GP) by MCP (R14).
* Drawn: layout/rv_core.py draws the core; the drawn blocks carry no estimated wire loads, and the
*   netlist extracted from the layout carries the wiring's capacitance.
.subckt rv_classab VDD VSS GP GN D3 PB NB PD PDB LPM LPMB
* --- top source and its twin: one current for the fold's two sides ---
* MT: top source, 10 uA from the PB line. w=140 l=7 (W/L = 20, 980 um2): the same density per square
*   as the P unit, and about ten times the first plan's area, so that sigma(dI)/gm1 of MT against MT2
*   stays near 0.3 mV (R17). 14 fingers of 10 um here; drawn as two halves of five 14 um fingers,
*   an ABBA quad with MT2 (the same W and L).
XMT TC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=140 l=7 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64
* MTC: cascode of MT, w=100 l=1, deep weak inversion (0.1 uA/square) for a small V_SD: without it
*   MT's gds reaches node A through the floating pair.
XMTC GP VCP TC VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* MT2 + MT2C: twin of MT + MTC on the same PB and VCP lines (same sizes, common-centroid with them).
XMT2 TC2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=140 l=7 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64
XMT2C TW VCP TC2 VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* MCP: two MFP's in parallel (w=40) at the twin's 10 uA, gate on VBP: holds TW at V(GP), so MT2C sees
*   MTC's V_SD and the twin matches the top source; its drain feeds D3. Its n-well is on its source TW,
*   as MFP's is on GP, so that its V_SG copies MFP's.
XMCP D3 VBP TW TW sky130_fd_pr__pfet_01v8_lvt w=40 l=0.6 nf=10 ad=5.8 as=6.96 pd=45.8 ps=54.96
* --- floating pair, equal currents (about 5 uA each) ---
* MFP: floating PMOS, w=20 l=0.6 in 4 um fingers (the W bin and L of MPb and MCP): 5/3 of MPb,
*   which, with the output PMOS at ten times its replica, puts MFP's current equal to MFN's. Its
*   n-well is on its source GP, as MPb's is on YP: neither carries body effect (about 0.15 V of V_SG
*   each with the well at VDD), which gives the P stack its headroom; the well adds tens of fF to GP.
XMFP GN VBP GP GP sky130_fd_pr__pfet_01v8_lvt w=20 l=0.6 nf=5 ad=2.9 as=3.48 pd=22.9 ps=27.48
* MFN: floating NMOS, w=8 l=0.6 in 4 um fingers (as MNa); small, its C_GS is on node A.
XMFN GP VBN GN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* --- cascode bias VCP (R14): one N unit (5 uA) through RC and MCB, a diode copy of MTC at MTC's
*   density, so V(TC) = VDD - I_U*RC: MT's V_SD is I_U times a res_high_po, which tracks the beta
*   multiplier's I_U*RB (PTAT-like, about 150 mV at tt, 200 mV at ff, 115 mV at ss), as MT's own
*   saturation voltage does. RC = 110 squares (about 36 kOhm, 1.38 RB).
XCBN VCP NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XMCB VCP VCP RCB VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=5 ad=7.25 as=8.7 pd=52.9 ps=63.48
XRC VDD RCB VSS sky130_fd_pr__res_high_po w=1 l=110
* --- N translinear loop (sets the output NMOS) ---
* MTN: 1.5 P units (w=30 l=2, 3 fingers of 10 um), 7.5 uA into the N stack.
XMTN VBN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2 nf=3 ad=5.8 as=5.8 pd=42.32 ps=42.32
* MNa: MFN's loop partner, equal to it (w=8 l=0.6) at 7.5 uA; its source sits at about V(A) as
*   MFN's does, so body effect matches.
XMNa VBN VBN XN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* MNb: replica of the output NMOS: one of its 10 um fingers (w=10 l=0.25) at 7.5 uA.
XMNb XN XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=21.16 ps=21.16
* --- P translinear loop (sets the output PMOS) ---
* MPa: replica of the output PMOS: one of its 10 um fingers (w=10 l=0.5) at 7.5 uA.
XMPa YP YP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16
* MPb: MFP's loop partner, w=12 l=0.6 in 4 um fingers at 7.5 uA; n-well on its source YP (no body
*   effect, as MFP). With the wells at VDD it was w=8, and its V_SG at ss, -40 C left the P stack
*   15 mV short; without body effect on both, w=8 would raise Iq by about 16 %, w=12 restores it.
XMPb VBP VBP YP YP sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 nf=3 ad=2.32 as=2.32 pd=18.32 ps=18.32
* MSP: 1.5 N units (w=15 l=2), 7.5 uA out of the P stack.
XMSP VBP NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=2 nf=2 ad=2.175 as=4.35 pd=16.16 ps=32.32
* --- power-down: floating pair off (both output gates are pulled by rv_output) ---
XPDN VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XPDP VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
.ends rv_classab
