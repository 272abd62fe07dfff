* rv_classab: Monticelli floating class-AB control between GP and GN of the Ribvane output stage.
*
* Ports: VDD VSS GP GN PB NB PD PDB
*   GP  out  gate of the output PMOS.   GN  in/out  gate of the output NMOS = node A.
*   PB, NB  bias gate lines of rv_bias (P unit pfet_01v8_lvt w=20 l=2, N unit nfet_01v8_lvt w=10 l=2, I_U = 5 uA).
*   PD, PDB power-down (1 = off) and its inverse: VBN pulled to VSS, VBP to VDD, so the floating pair is off.
* Currents (tt, 27 C): top source 10 uA (2 I_U) into GP; floating branch 10 uA (MFN about 3 + MFP about 6 at tt);
*   sink 10 uA from GN, a mirror of the twin MT2 (10 uA); N stack 7.5 uA; P stack 7.5 uA; cascode biases
*   VCN and VCP 2.5 uA each. Total 40 uA.
* Job: the floating pair MFN/MFP carries the first stage's signal from GN to GP, while two translinear
*   loops fix the output quiescent current: V_GS(MNa) + V_GS(MNb) = V_GS(MFN) + V_GS(MN_out) and
*   V_SG(MPa) + V_SG(MPb) = V_SG(MFP) + V_SG(MP_out). Each loop is LVT, the flavour of the output device
*   it sets; MNb and MPa are replicas of the output devices (same L, same current density).
*   The sink at GN mirrors the twin MT2 of the top source MT on the same PB line, so only mismatch lands on
*   node A (R3). MT/MT2 and MS/MSD are cascoded (MTC/MT2C on VCP, MSC/MSDC on VCN), so the branch adds about
*   0.2 uS at node A; MCP holds the twin cascode's drain near V(GP), so both halves see the same voltages.
.subckt rv_classab VDD VSS GP GN PB NB PD PDB
* --- floating branch ---
* MT: top source, 2 P units (w=40 l=2, 4 fingers of the unit's 10 um): 10 uA into GP through MTC.
XMT TC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
* MTC: cascode of MT (w=40 l=1, weak inversion for a small V_SD): without it MT's gds (2 to 7 uS at
*   V_SD = V_SG(out PMOS)) reaches node A through the floating pair and costs the first stage 6 to 10 dB.
XMTC GP VCP TC VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
* MFP: floating PMOS, about 6 uA at tt; w=8 l=0.6 in 4 um fingers (the W bin and L of MPb, MCP):
*   its gm with MFN's sets the class-AB pole at GP.
XMFP GN VBP GP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* MFN: floating NMOS, about 3 uA at tt; w=8 l=0.6 in 4 um fingers (as MNa); small, its C_GS is on node A.
XMFN GP VBN GN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* MSC: cascode of the sink (w=40 l=0.5, gate on VCN): keeps MS's gds off node A.
XMSC GN VCN SM VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=41.16 ps=82.32
* MS: sink, 1:1 mirror of MSD; w=40 l=2: weak-moderate inversion so it stays saturated at
*   V_DS = V(VCN) - V_GS(MSC), about 0.16 V.
XMS SM DS2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
* --- the twin: one current for the whole floating branch (R3) ---
* MT2 + MT2C: twin of MT + MTC on the same PB and VCP lines (same sizes, common-centroid with them).
XMT2 TC2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
XMT2C TW VCP TC2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
* MCP: MFP's copy (w=16, 4 um fingers) at 10 uA, gate on VBP: holds TW near V(GP), so MT2C sees MTC's V_SD.
XMCP DS2 VBP TW VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.6 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
* MSDC + MSD: the sink's cascoded diode (low-voltage cascode: MSD's gate on DS2), equal to MSC + MS,
*   so MS and MSD see the same V_DS and only mismatch lands on node A.
XMSDC DS2 VCN SDM VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=41.16 ps=82.32
XMSD SDM DS2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
* --- cascode bias VCN: half a P unit (2.5 uA) into a narrow NMOS diode, about 0.2 V above MSC's V_GS ---
XCBP2 VCN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* CBN2: w=1 l=2: strong inversion, V_GS about 0.66 V at tt.
XCBN2 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
* --- cascode bias VCP: half an N unit (2.5 uA) into a long, narrow PMOS diode whose V_SG exceeds
*   MTC's by about MT's saturation voltage ---
XCBN VCP NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
* CBP: w=1.0 l=2: V(TC) about VDD - 0.26 V at tt, so MT keeps about 0.25 V of V_SD.
XCBP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
* --- N translinear loop (sets the output NMOS) ---
* MTN: 1.5 P units (w=30 l=2, 3 fingers of 10 um), 7.5 uA into the N stack.
XMTN VBN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2 nf=3 ad=5.8 as=5.8 pd=42.32 ps=42.32
* MNa: MFN's loop partner, w=12 l=0.6 in 4 um fingers at 7.5 uA; its source sits at about V(A) as
*   MFN's does, so body effect matches. The ratio J(MNa)/J(MFN) sets Iq near 220 uA at tt.
XMNa VBN VBN XN VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.6 nf=3 ad=2.32 as=2.32 pd=18.32 ps=18.32
* MNb: replica of the output NMOS: one of its 10 um fingers (w=10 l=0.25) at 7.5 uA; the mirror ratio
*   to the output at OUT = 0.3 V is 22 (DIBL), within 4 % from ss, -40 C to ff, 125 C.
XMNb XN XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=21.16 ps=21.16
* --- P translinear loop (sets the output PMOS) ---
* MPa: replica of the output PMOS: one of its 10 um fingers (w=10 l=0.5) at 7.5 uA; the ratio to
*   the output at V_SD = VDD - 0.3 V is 47 at tt (DIBL), 42 to 54 over the corners.
XMPa YP YP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16
* MPb: MFP's loop partner, w=12 l=0.6 in 4 um fingers at 7.5 uA.
XMPb VBP VBP YP VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 nf=3 ad=2.32 as=2.32 pd=18.32 ps=18.32
* MSP: 1.5 N units (w=15 l=2), 7.5 uA out of the P stack.
XMSP VBP NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=2 nf=2 ad=2.175 as=4.35 pd=16.16 ps=32.32
* --- power-down: floating pair off (both output gates are pulled by rv_output) ---
XPDN VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XPDP VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
* --- estimated wire loads (schematic only) ---
CWVBN VBN VSS 10f
CWVBP VBP VSS 10f
CWDS DS2 VSS 10f
.ends rv_classab
