* rv_bias: beta-multiplier reference, start-up, wake-up and mode lines
.subckt rv_bias VDD VSS PD PDB PB NB PDC PDCB WAKEB LP LPM LPMB LPS
* --- beta multiplier, K = 4 ---
* MP1: the P unit, 0.25 uA/square at 5 uA as the input pair; l=2 for output resistance.
XMP1 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
* MP2: K = 4 units in one instance, one mismatch draw of its whole area; own n-well on SP.
XMP2 ND PB SP SP sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=84.64 ps=105.8
* RB: 80 squares of res_high_po (about 26 kOhm), I*RB about 110 mV at 5 uA, tt.
XRB VDD SP VSS sky130_fd_pr__res_high_po w=1 l=80
* MN2, MN1: the N unit's diode and its mirror under MP1, equal sizes.
XMN2 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XMN1 PB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
* MSN2: power-down switch in MP2's drain; l=0.5 for low leakage when fast and hot.
* Open, it stops MP2 leaking from RB into NB (0.13 uA at ff, 125 C without it).
XMSN2 ND PDB NB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- start-up ---
* MSE, MSE2: cut the pull-up in power-down and once the core is released (R18).
XMSE XE PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSE2 XE2 PDCB XE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MSU: weak pull-up of XS, two l=8 halves: one l=16 device has no valid bin at ss.
XMSU1 XM VSS XE2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSU2 XS VSS XM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MSD: senses NB; sinks far more than MSU sources once NB passes about 0.4 V.
XMSD XS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MSS: the kick, tens of uA from PB while XS is high.
XMSS PB XS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MSP: holds XS low in power-down, so the kick cannot fight MPD.
XMSP XS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- power-down ---
* PD inverter: l=0.5, at l=0.15 it leaked 0.15 uA at ff, 125 C.
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MPD, MND: PB to VDD and NB to VSS, every mirror off.
XMPD PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- wake-up ramp: releases the core about 0.5 us after the reference runs ---
* MWR: an eighth of the P unit, I_U/8 into CR.
XMWR R PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* CR: 30 x 30 um MIM (about 1.8 pF), tied to VSS only, so a supply ramp does not lift R; the core
*   waits about 0.6 us (tt) after the reference starts, time for PF's kick even slow and cold.
XCR R VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* MWS: empties CR within a few ns of PD rising, well inside the shortest pulse that stops the
*   reference, so every such pulse restarts the wake-up sequence and re-arms the start-up. Its
*   leakage at l=0.15 leaves R 0.2 mV below VDD at ff, 125 C, carried by MWR.
XMWS R PD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* INV1: weak PMOS, threshold a little above the NMOS's.
XI1P N1 R VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1N N1 R VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PDCB, PDC: the core's power-down; PDC drives about 2 pF of switch gates, so w=4 / 2.
XBP PDCB N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBN PDCB N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP PDC PDCB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN PDC PDCB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- lift of node A: about 60 ns from the core's release ---
* MWR2, CR2: a second eighth unit into 8 x 8 um of MIM (about 0.14 pF).
XMWR2 R2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XCR2 R2 VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* MWS2: holds R2 at VSS until the core is released.
XMWS2 R2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* INV3: as INV1; ends the lift.
XI3P N3 R2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3N N3 R2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PDCD: the lift starts only once PDC has fallen.
XDP PDCD PDC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDN PDCD PDC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* WAKEB = not (PDCD and N3).
XWP1 WAKEB PDCD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XWP2 WAKEB N3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XWN1 WAKEB PDCD WM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XWN2 WM N3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* --- mode lines: LPMB = not LP, LPM = not X, X = not LP ---
* Both drivers switch when LP crosses its threshold, so the P and N leg switches turn together.
* X: a light inverter, l=0.5 for low leakage in power-down.
XLXP X LP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLXN X LP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Drivers: long, narrow devices ramp the lines over a few hundred ns, so that every switched leg turns
*   over gradually and the fold and the class-AB keep up with the tail.
* XLBP at l=10, against LPM's l=8: on the way back LPMB rises after LPM falls, so the DAC's bits rejoin
*   after its dump switches open and after the class-AB has begun to move.
XLBP LPMB LP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLBN LPMB LP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLMP LPM X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLMN LPM X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CLM, CLMB: 20 x 20 um of MIM on each line (about 0.8 pF) set its ramp with the drivers.
XCLM LPM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCLMB LPMB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* LPS: LPM's slow twin for the tail, the fold's cascode feed and the core. Its fall, on the way back
*   to full speed, is half LPM's, so the legs and the class-AB's currents return over about a
*   microsecond, while the DAC's steering keeps LPM's fast fall, which opens its dump switches before
*   LPMB closes the bit switches.
XLSP LPS X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XLSN, XLSN2: two of LPM's l=15 pull-downs in series, half its current.
XLSN LPS X LSM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLSN2 LSM X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CLS: as CLM.
XCLS LPS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* --- estimated wire loads (schematic only) ---
CWPB PB VSS 20f
CWNB NB VSS 20f
CWLPM LPM VSS 20f
CWLPMB LPMB VSS 20f
CWLPS LPS VSS 20f
CWR R VSS 5f
CWR2 R2 VSS 5f
.ends rv_bias
