* rv_classab: floating class-AB control and the fold's top source
.subckt rv_classab VDD VSS GP GN D3 PB NB PD PDB LPM LPMB
* --- top source and its twin, on PF ---
* MT: 9 uA at tt, w=140 l=7 (980 um2), about the P unit's density, so that MT against MT2
*   is about 0.3 mV at node A (R17). Drawn as two halves of five 14 um fingers, an ABBA quad with MT2.
*   Every finger stays on in both modes: only PF's level moves, so the mismatch scales with the
*   current and the full-speed code holds (R23).
XMT TC PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=140 l=7 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64
* MTC: MT's cascode, w=100 l=1 in deep weak inversion for a small V_SD; keeps MT's gds off node A.
XMTC GP VCP TC VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* MT2, MT2C: the twin of MT and MTC on the same PF and VCP lines, same sizes.
XMT2 TC2 PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=140 l=7 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64
XMT2C TW VCP TC2 VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* MCP: two MFP's in parallel at the twin's current, gate on VBP: holds TW at V(GP), so MT2C sees
*   MTC's V_SD (R14). Its n-well is on its source, as MFP's, so its V_SG copies MFP's.
XMCP D3 VBP TW TW sky130_fd_pr__pfet_01v8_lvt w=40 l=0.6 nf=10 ad=5.8 as=6.96 pd=45.8 ps=54.96
* --- PF, the top source's gate line ---
* MPF: PF's diode, half of MT at MT's density and length (w=70 l=7): its feed sets MT and MT2 at twice it.
*   PF carries about 20 pF of gate, so in low-power mode it settles slower than the plan's 0.1 us.
XMPF PF PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=70 l=7 nf=5 ad=12.18 as=12.18 pd=85.74 ps=85.74
* MFK, MFL: PF's feed, 11 legs of w=1.7 l=4 on NB, about 4.7 uA at tt; 3 kept, 8 cut. l=4, not the
*   unit's 2: legs of w=1 l=2 fall in a narrow-width model bin whose current moved -30 % at ss and
*   +40 % at ff against tt, and MT at ff left saturation.
XMFK PF NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.1 l=4 nf=3 ad=0.986 as=0.986 pd=7.96 ps=7.96
XMFL FL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.6 l=4 nf=8 ad=1.972 as=2.465 pd=15.92 ps=19.9
* SFL: cuts MFL in its drain (LPM high). A PMOS, since PF sits 0.88 to 1.57 V up (ss to ff), where an
*   nfet_01v8 switch dropped 178 mV at ss; LVT, since a regular-Vt one is near cut-off at ss.
XSFL PF LPM FL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* PDF: PF to VDD in power-down, so MT and MT2 are off.
XPDF PF PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* --- floating pair, equal currents ---
* MFP: w=20 l=0.6 in 4 um fingers, 5/3 of MPb, so its current equals MFN's. Its n-well is on its
*   source GP, as MPb's is on YP: no body effect, which gives the P stack its headroom.
XMFP GN VBP GP GP sky130_fd_pr__pfet_01v8_lvt w=20 l=0.6 nf=5 ad=2.9 as=3.48 pd=22.9 ps=27.48
* MFN: w=8 l=0.6 in 4 um fingers, as MNa; small, since its C_GS is on node A.
XMFN GP VBN GN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* --- cascode bias VCP (R14) ---
* CBN: one N unit, held in both modes, so MT's V_SD (I_U*RC) stays near 150 mV.
XCBN VCP NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
* MCB: a diode copy of MTC at its density, so V(TC) = VDD - I_U*RC.
XMCB VCP VCP RCB VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=5 ad=7.25 as=8.7 pd=52.9 ps=63.48
* RC: 110 squares of res_high_po (about 1.38 RB), so I_U*RC tracks MT's V_DSAT over the corners.
XRC VDD RCB VSS sky130_fd_pr__res_high_po w=1 l=110
* --- N translinear loop ---
* MTN: 11 legs of w=2.12 l=2 on PB, 7.4 uA at tt; 3 kept, 8 cut. Narrow legs carry about 40 % more
*   current a square than the P unit's 10 um fingers, hence w=2.12 rather than 2.75.
XMTNK VBN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.36 l=2 nf=3 ad=1.23 as=1.23 pd=9.64 ps=9.64
XMTNL TNL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16.96 l=2 nf=8 ad=2.459 as=3.074 pd=19.28 ps=24.1
* STN: cuts MTNL in its drain (LPM high); w=16 drops 3 to 6 mV. l=0.25: at l=0.15 it passed 0.3 uA
*   in low-power mode at ff, 125 C.
XSTN VBN LPM TNL VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.45
* MNa: MFN's loop partner, equal to it; its source sits near V(A) as MFN's does.
XMNa VBN VBN XN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* MNb: replica of the output NMOS, one of its 10 um fingers.
XMNb XN XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=21.16 ps=21.16
* --- P translinear loop ---
* MPa: replica of the output PMOS, one of its 10 um fingers.
XMPa YP YP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16
* MPb: MFP's loop partner, w=12 l=0.6; n-well on its source. w=8 left the P stack 15 mV short at
*   ss, -40 C with the wells at VDD; w=12 restores Iq without the body effect.
XMPb VBP VBP YP YP sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 nf=3 ad=2.32 as=2.32 pd=18.32 ps=18.32
* MSP: 11 legs of w=1.75 l=2 on NB, 7.6 uA at tt; 3 kept, 8 cut.
XMSPK VBP NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.25 l=2 nf=3 ad=1.015 as=1.015 pd=8.16 ps=8.16
XMSPL SPL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=2 nf=8 ad=2.03 as=2.537 pd=16.32 ps=20.4
* SSPN, SSPP: MSPL's drain switch, a transmission gate (LPMB low, LPM high cut it): VBP sits at
*   0.30 V at ss and 1.40 V at ff, which no single switch passes at both ends.
XSSPN VBP LPMB SPL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSSPP VBP LPM SPL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* --- power-down: floating pair off ---
XPDN VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XPDP VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
.ends rv_classab
