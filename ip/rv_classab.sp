* rv_classab: floating class-AB control and the fold's top source
.subckt rv_classab VDD VSS GP GN D3 PB NB PD PDB LPM LPMB PF PDEB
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
*   PF carries about 25 pF of gate, so in low-power mode it settles slower than the plan's 0.1 us.
XMPF PF PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=70 l=7 nf=5 ad=12.18 as=12.18 pd=85.74 ps=85.74
* MFK, MFL: PF's feed on NBF, 11 legs of w=1.7 l=4, about 4.7 uA at tt; 2 kept, 9 cut, so that the class-AB
*   and Iq fall to 2/11 against the tail's 4/12 (the low-power supply row). l=4, not the
*   unit's 2: legs of w=1 l=2 fall in a narrow-width model bin whose current moved -30 % at ss and
*   +40 % at ff against tt, and MT at ff left saturation.
XMFK PF NBF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.4 l=4 nf=2 ad=0.493 as=0.986 pd=3.98 ps=7.96
XMFL FL NBF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15.3 l=4 nf=9 ad=2.465 as=2.465 pd=19.9 ps=19.9
* SFL: cuts MFL in its drain (LPM high). A PMOS, since PF sits 0.88 to 1.57 V up (ss to ff), where an
*   nfet_01v8 switch dropped 178 mV at ss; LVT, since a regular-Vt one is near cut-off at ss.
XSFL PF LPM FL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* RNF: NBF, the feed's gate line, hangs from NB through about 160 kOhm (no DC current): the cut
*   legs' channel charge then reaches NB over tens of ns instead of a few (R24).
XRNF NB NBF VSS sky130_fd_pr__res_high_po w=0.35 l=170
* DNB: NBF's dummy, source and drain on LPM, the opposite phase of the cut legs (R24).
XDNB LPM NBF LPM VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
* PDF: PF to VDD in power-down, so MT and MT2 are off; released with the macro's PD, not the core's,
*   so that PF and its loads run before the core wakes.
XPDF PF PDEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* --- PF's kick: pulls PF down while its sense copy carries under 0.6 of its share ---
* MSF: two fifths of MPF on PF (1.9 uA at full speed), so that it can outrun the sense's reference.
XMSF XF PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=7 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
* MRFK, MRFL: the sense's reference on NBF, kept and cut as the feed (1.1 uA at full speed, 0.6 of
*   MSF's share). Its current sets how fast XF falls at a wake: at a third of it the kick started too late
*   when slow and cold, in low-power mode and during a supply ramp.
XMRFK XF NBF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=4 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMRFL RFL NBF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.2 l=3 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56
* SRF: cuts MRFL in low-power mode, as SFL.
XSRF XF LPM RFL VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
* PUF: holds XF high in power-down, so the kick waits for the reference.
XPUF XF PDEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* KF: XF inverted, no static current.
XKFP KF XF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKFN KF XF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MKF: the kick, about 20 uA into PF's 25 pF: PF falls about 1 V/us until the sense trips.
XMKF PF KF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- floating pair, equal currents ---
* MFP: w=20 l=0.6 in 4 um fingers, 5/3 of MPb, so its current equals MFN's. Its n-well is on its
*   source GP, as MPb's is on YP: no body effect, which gives the P stack its headroom.
XMFP GN VBP GP GP sky130_fd_pr__pfet_01v8_lvt w=20 l=0.6 nf=5 ad=2.9 as=3.48 pd=22.9 ps=27.48
* MFN: w=8 l=0.6 in 4 um fingers, as MNa; small, since its C_GS is on node A.
XMFN GP VBN GN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* --- cascode bias VCP (R14): V(TC) = VDD - I*RC, I mostly from NF, so MT's V_SD follows its current ---
* CBN: 2.2 uA held on NB (w=4.4 l=2), so that MT keeps enough V_SD in low-power mode.
XCBN VCP NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=2 ad=1.276 as=1.276 pd=9.78 ps=9.78
* CBF: 5.3 uA at full speed on NF (MSP's density), which falls with PF in low-power mode.
XCBF VCP NF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.6 l=2 nf=2 ad=1.537 as=3.074 pd=12.18 ps=24.36
* MCB: a diode copy of MTC at its density at full speed (7.5 uA), so V(TC) = VDD - I*RC.
XMCB VCP VCP RCB VDD sky130_fd_pr__pfet_01v8_lvt w=75 l=1 nf=5 ad=10.875 as=13.05 pd=77.9 ps=93.48
* RC: 75 squares of res_high_po (about 25 kOhm): 185 mV at 7.5 uA, tt, and about 45 % of that in low-power mode.
XRC VDD RCB VSS sky130_fd_pr__res_high_po w=1 l=75
* --- N translinear loop ---
* MTN: 3/4 of MT on PF, at MT's length and density (7.5 uA), so the loop's reference follows MT in both modes.
XMTN VBN PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=105 l=7 nf=15 ad=15.225 as=16.24 pd=109.06 ps=116.32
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
* MSP: 1.5 N units (7.5 uA) on NF, a line that follows PF.
XMSP VBP NF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=2 nf=2 ad=2.175 as=4.35 pd=16.16 ps=32.32
* --- NF, the P loop's gate line, from PF ---
* MNF: a quarter of MTN on PF (1.9 uA), its length and density.
XMNF NF PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=26.25 l=7 nf=3 ad=3.81 as=5.08 pd=28.4 ps=37.8
* MDF: NF's diode, a quarter of MSP at its density; NF settles in tens of ns.
XMDF NF NF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=2 nf=1 ad=1.09 as=1.09 pd=8.08 ps=8.08
* --- power-down: floating pair off ---
XPDN VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XPDP VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XPDNF NF PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
.ends rv_classab
