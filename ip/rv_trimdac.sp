* rv_trimdac: Ribvane's trim DAC
.subckt rv_trimcell D G VSS
* w=0.42 l=15, the upper half of a stack of two (12.6 um2, as one l=30 device): three sub-cells make a
* unit whose 15 -> 16 carry has sigma 0.061 LSB by estimate; the narrowest bin keeps 22 nA in moderate inversion.
XMA D G M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the lower half: one device is at most l=20 in the kit's bins, too short for the matching.
XMB M G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rv_trimcell
.subckt rv_trimdac VDD VSS PB PD D3 A TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LPM LPMB
* reference
* 48 diode units of 67 nA: I_ref 3.2 uA at tt sets the LSB; l=20 tracks the pair's I/gm over process.
XMR GD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=154.2 l=20 nf=3 ad=22.4 as=29.8 pd=156.4 ps=208.5
* diode units
* Three sub-cells a unit, the bit units' own cell, so that the kit's width terms act alike on both.
XD00a GD GD VSS rv_trimcell
XD00b GD GD VSS rv_trimcell
XD00c GD GD VSS rv_trimcell
XD01a GD GD VSS rv_trimcell
XD01b GD GD VSS rv_trimcell
XD01c GD GD VSS rv_trimcell
XD02a GD GD VSS rv_trimcell
XD02b GD GD VSS rv_trimcell
XD02c GD GD VSS rv_trimcell
XD03a GD GD VSS rv_trimcell
XD03b GD GD VSS rv_trimcell
XD03c GD GD VSS rv_trimcell
XD04a GD GD VSS rv_trimcell
XD04b GD GD VSS rv_trimcell
XD04c GD GD VSS rv_trimcell
XD05a GD GD VSS rv_trimcell
XD05b GD GD VSS rv_trimcell
XD05c GD GD VSS rv_trimcell
XD06a GD GD VSS rv_trimcell
XD06b GD GD VSS rv_trimcell
XD06c GD GD VSS rv_trimcell
XD07a GD GD VSS rv_trimcell
XD07b GD GD VSS rv_trimcell
XD07c GD GD VSS rv_trimcell
XD08a GD GD VSS rv_trimcell
XD08b GD GD VSS rv_trimcell
XD08c GD GD VSS rv_trimcell
XD09a GD GD VSS rv_trimcell
XD09b GD GD VSS rv_trimcell
XD09c GD GD VSS rv_trimcell
XD10a GD GD VSS rv_trimcell
XD10b GD GD VSS rv_trimcell
XD10c GD GD VSS rv_trimcell
XD11a GD GD VSS rv_trimcell
XD11b GD GD VSS rv_trimcell
XD11c GD GD VSS rv_trimcell
XD12a GD GD VSS rv_trimcell
XD12b GD GD VSS rv_trimcell
XD12c GD GD VSS rv_trimcell
XD13a GD GD VSS rv_trimcell
XD13b GD GD VSS rv_trimcell
XD13c GD GD VSS rv_trimcell
XD14a GD GD VSS rv_trimcell
XD14b GD GD VSS rv_trimcell
XD14c GD GD VSS rv_trimcell
XD15a GD GD VSS rv_trimcell
XD15b GD GD VSS rv_trimcell
XD15c GD GD VSS rv_trimcell
XD16a GD GD VSS rv_trimcell
XD16b GD GD VSS rv_trimcell
XD16c GD GD VSS rv_trimcell
XD17a GD GD VSS rv_trimcell
XD17b GD GD VSS rv_trimcell
XD17c GD GD VSS rv_trimcell
XD18a GD GD VSS rv_trimcell
XD18b GD GD VSS rv_trimcell
XD18c GD GD VSS rv_trimcell
XD19a GD GD VSS rv_trimcell
XD19b GD GD VSS rv_trimcell
XD19c GD GD VSS rv_trimcell
XD20a GD GD VSS rv_trimcell
XD20b GD GD VSS rv_trimcell
XD20c GD GD VSS rv_trimcell
XD21a GD GD VSS rv_trimcell
XD21b GD GD VSS rv_trimcell
XD21c GD GD VSS rv_trimcell
XD22a GD GD VSS rv_trimcell
XD22b GD GD VSS rv_trimcell
XD22c GD GD VSS rv_trimcell
XD23a GD GD VSS rv_trimcell
XD23b GD GD VSS rv_trimcell
XD23c GD GD VSS rv_trimcell
XD24a GD GD VSS rv_trimcell
XD24b GD GD VSS rv_trimcell
XD24c GD GD VSS rv_trimcell
XD25a GD GD VSS rv_trimcell
XD25b GD GD VSS rv_trimcell
XD25c GD GD VSS rv_trimcell
XD26a GD GD VSS rv_trimcell
XD26b GD GD VSS rv_trimcell
XD26c GD GD VSS rv_trimcell
XD27a GD GD VSS rv_trimcell
XD27b GD GD VSS rv_trimcell
XD27c GD GD VSS rv_trimcell
XD28a GD GD VSS rv_trimcell
XD28b GD GD VSS rv_trimcell
XD28c GD GD VSS rv_trimcell
XD29a GD GD VSS rv_trimcell
XD29b GD GD VSS rv_trimcell
XD29c GD GD VSS rv_trimcell
XD30a GD GD VSS rv_trimcell
XD30b GD GD VSS rv_trimcell
XD30c GD GD VSS rv_trimcell
XD31a GD GD VSS rv_trimcell
XD31b GD GD VSS rv_trimcell
XD31c GD GD VSS rv_trimcell
XD32a GD GD VSS rv_trimcell
XD32b GD GD VSS rv_trimcell
XD32c GD GD VSS rv_trimcell
XD33a GD GD VSS rv_trimcell
XD33b GD GD VSS rv_trimcell
XD33c GD GD VSS rv_trimcell
XD34a GD GD VSS rv_trimcell
XD34b GD GD VSS rv_trimcell
XD34c GD GD VSS rv_trimcell
XD35a GD GD VSS rv_trimcell
XD35b GD GD VSS rv_trimcell
XD35c GD GD VSS rv_trimcell
XD36a GD GD VSS rv_trimcell
XD36b GD GD VSS rv_trimcell
XD36c GD GD VSS rv_trimcell
XD37a GD GD VSS rv_trimcell
XD37b GD GD VSS rv_trimcell
XD37c GD GD VSS rv_trimcell
XD38a GD GD VSS rv_trimcell
XD38b GD GD VSS rv_trimcell
XD38c GD GD VSS rv_trimcell
XD39a GD GD VSS rv_trimcell
XD39b GD GD VSS rv_trimcell
XD39c GD GD VSS rv_trimcell
XD40a GD GD VSS rv_trimcell
XD40b GD GD VSS rv_trimcell
XD40c GD GD VSS rv_trimcell
XD41a GD GD VSS rv_trimcell
XD41b GD GD VSS rv_trimcell
XD41c GD GD VSS rv_trimcell
XD42a GD GD VSS rv_trimcell
XD42b GD GD VSS rv_trimcell
XD42c GD GD VSS rv_trimcell
XD43a GD GD VSS rv_trimcell
XD43b GD GD VSS rv_trimcell
XD43c GD GD VSS rv_trimcell
XD44a GD GD VSS rv_trimcell
XD44b GD GD VSS rv_trimcell
XD44c GD GD VSS rv_trimcell
XD45a GD GD VSS rv_trimcell
XD45b GD GD VSS rv_trimcell
XD45c GD GD VSS rv_trimcell
XD46a GD GD VSS rv_trimcell
XD46b GD GD VSS rv_trimcell
XD46c GD GD VSS rv_trimcell
XD47a GD GD VSS rv_trimcell
XD47b GD GD VSS rv_trimcell
XD47c GD GD VSS rv_trimcell
* wake-up kick
* half of 4/48 of MR at MR's l, so that the trip holds over process: 0.13 uA into X.
XMRS X PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.425 l=20 nf=1 ad=1.86 as=1.86 pd=13.7 ps=13.7
* Four sense units on GD: X falls once they carry half their final current.
XMS0a X GD VSS rv_trimcell
XMS0b X GD VSS rv_trimcell
XMS0c X GD VSS rv_trimcell
XMS1a X GD VSS rv_trimcell
XMS1b X GD VSS rv_trimcell
XMS1c X GD VSS rv_trimcell
XMS2a X GD VSS rv_trimcell
XMS2b X GD VSS rv_trimcell
XMS2c X GD VSS rv_trimcell
XMS3a X GD VSS rv_trimcell
XMS3b X GD VSS rv_trimcell
XMS3c X GD VSS rv_trimcell
* minimum inverter, X to KB: no static current, X rests near a rail.
XMKIP KB X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* its pull-down, minimum.
XMKIN KB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 10 uA into GD while KB is low; w=1 l=2 stops short of a follower's threshold loss at 1.62 V.
XMK GD KB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum: holds X at VSS in power-down, so that MK stays off while GD is down.
XMXP X PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 0 units
* Each unit is sub-cells a (kept) and b, c (steered off the bit in low-power mode: r_D = 1/3).
XU0_00a U0 GD VSS rv_trimcell
XU0_00b U0B GD VSS rv_trimcell
XU0_00c U0C GD VSS rv_trimcell
* Low-power steering: at full speed XLB, XLC join the cut sub-cells to the bit; in low-power mode XAB
*   and XDC steer b to A and c to D3, equal currents that cancel at A, so every node stays near its level.
*   Minimum nfet_01v8: a third of a bit passes each (0.7 uA at most, bit 4 at ff).
XLB0 U0 LPMB U0B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC0 U0 LPMB U0C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAB0 A LPM U0B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC0 D3 LPM U0C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1 units
XU1_00a U1 GD VSS rv_trimcell
XU1_00b U1B GD VSS rv_trimcell
XU1_00c U1C GD VSS rv_trimcell
XU1_01a U1 GD VSS rv_trimcell
XU1_01b U1B GD VSS rv_trimcell
XU1_01c U1C GD VSS rv_trimcell
* minimum, as bit 0's.
XLB1 U1 LPMB U1B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC1 U1 LPMB U1C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAB1 A LPM U1B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC1 D3 LPM U1C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2 units
XU2_00a U2 GD VSS rv_trimcell
XU2_00b U2B GD VSS rv_trimcell
XU2_00c U2C GD VSS rv_trimcell
XU2_01a U2 GD VSS rv_trimcell
XU2_01b U2B GD VSS rv_trimcell
XU2_01c U2C GD VSS rv_trimcell
XU2_02a U2 GD VSS rv_trimcell
XU2_02b U2B GD VSS rv_trimcell
XU2_02c U2C GD VSS rv_trimcell
XU2_03a U2 GD VSS rv_trimcell
XU2_03b U2B GD VSS rv_trimcell
XU2_03c U2C GD VSS rv_trimcell
* minimum, as bit 0's.
XLB2 U2 LPMB U2B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC2 U2 LPMB U2C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAB2 A LPM U2B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC2 D3 LPM U2C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3 units
XU3_00a U3 GD VSS rv_trimcell
XU3_00b U3B GD VSS rv_trimcell
XU3_00c U3C GD VSS rv_trimcell
XU3_01a U3 GD VSS rv_trimcell
XU3_01b U3B GD VSS rv_trimcell
XU3_01c U3C GD VSS rv_trimcell
XU3_02a U3 GD VSS rv_trimcell
XU3_02b U3B GD VSS rv_trimcell
XU3_02c U3C GD VSS rv_trimcell
XU3_03a U3 GD VSS rv_trimcell
XU3_03b U3B GD VSS rv_trimcell
XU3_03c U3C GD VSS rv_trimcell
XU3_04a U3 GD VSS rv_trimcell
XU3_04b U3B GD VSS rv_trimcell
XU3_04c U3C GD VSS rv_trimcell
XU3_05a U3 GD VSS rv_trimcell
XU3_05b U3B GD VSS rv_trimcell
XU3_05c U3C GD VSS rv_trimcell
XU3_06a U3 GD VSS rv_trimcell
XU3_06b U3B GD VSS rv_trimcell
XU3_06c U3C GD VSS rv_trimcell
XU3_07a U3 GD VSS rv_trimcell
XU3_07b U3B GD VSS rv_trimcell
XU3_07c U3C GD VSS rv_trimcell
* minimum, as bit 0's.
XLB3 U3 LPMB U3B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC3 U3 LPMB U3C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAB3 A LPM U3B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC3 D3 LPM U3C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4 units
XU4_00a U4 GD VSS rv_trimcell
XU4_00b U4B GD VSS rv_trimcell
XU4_00c U4C GD VSS rv_trimcell
XU4_01a U4 GD VSS rv_trimcell
XU4_01b U4B GD VSS rv_trimcell
XU4_01c U4C GD VSS rv_trimcell
XU4_02a U4 GD VSS rv_trimcell
XU4_02b U4B GD VSS rv_trimcell
XU4_02c U4C GD VSS rv_trimcell
XU4_03a U4 GD VSS rv_trimcell
XU4_03b U4B GD VSS rv_trimcell
XU4_03c U4C GD VSS rv_trimcell
XU4_04a U4 GD VSS rv_trimcell
XU4_04b U4B GD VSS rv_trimcell
XU4_04c U4C GD VSS rv_trimcell
XU4_05a U4 GD VSS rv_trimcell
XU4_05b U4B GD VSS rv_trimcell
XU4_05c U4C GD VSS rv_trimcell
XU4_06a U4 GD VSS rv_trimcell
XU4_06b U4B GD VSS rv_trimcell
XU4_06c U4C GD VSS rv_trimcell
XU4_07a U4 GD VSS rv_trimcell
XU4_07b U4B GD VSS rv_trimcell
XU4_07c U4C GD VSS rv_trimcell
XU4_08a U4 GD VSS rv_trimcell
XU4_08b U4B GD VSS rv_trimcell
XU4_08c U4C GD VSS rv_trimcell
XU4_09a U4 GD VSS rv_trimcell
XU4_09b U4B GD VSS rv_trimcell
XU4_09c U4C GD VSS rv_trimcell
XU4_10a U4 GD VSS rv_trimcell
XU4_10b U4B GD VSS rv_trimcell
XU4_10c U4C GD VSS rv_trimcell
XU4_11a U4 GD VSS rv_trimcell
XU4_11b U4B GD VSS rv_trimcell
XU4_11c U4C GD VSS rv_trimcell
XU4_12a U4 GD VSS rv_trimcell
XU4_12b U4B GD VSS rv_trimcell
XU4_12c U4C GD VSS rv_trimcell
XU4_13a U4 GD VSS rv_trimcell
XU4_13b U4B GD VSS rv_trimcell
XU4_13c U4C GD VSS rv_trimcell
XU4_14a U4 GD VSS rv_trimcell
XU4_14b U4B GD VSS rv_trimcell
XU4_14c U4C GD VSS rv_trimcell
XU4_15a U4 GD VSS rv_trimcell
XU4_15b U4B GD VSS rv_trimcell
XU4_15c U4C GD VSS rv_trimcell
* minimum, as bit 0's.
XLB4 U4 LPMB U4B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC4 U4 LPMB U4C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAB4 A LPM U4B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC4 D3 LPM U4C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* steering switches
* Minimum nfet_01v8 (at most 2.1 uA flows), so that A and D3 see only small junctions: XSE enables
* a bit, XSA or XSD picks the sign, XSX dumps the bit to VDD when it is off.
XSE0 M0 TRIM0 U0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA0 A TRIM5 M0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD0 D3 T5B M0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSX0 VDD T0B U0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSE1 M1 TRIM1 U1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA1 A TRIM5 M1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD1 D3 T5B M1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSX1 VDD T1B U1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSE2 M2 TRIM2 U2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA2 A TRIM5 M2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD2 D3 T5B M2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSX2 VDD T2B U2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSE3 M3 TRIM3 U3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA3 A TRIM5 M3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD3 D3 T5B M3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSX3 VDD T3B U3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSE4 M4 TRIM4 U4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA4 A TRIM5 M4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD4 D3 T5B M4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSX4 VDD T4B U4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* code inverters
* Minimum size: they drive only switch gates, and draw no static current.
XIP5 T5B TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN5 T5B TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4 T4B TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN4 T4B TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 T3B TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3 T3B TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 T2B TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 T2B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 T1B TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1 T1B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP0 T0B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN0 T0B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire loads
* Schematic only: GD runs along the unit array; A and D3 are its two steering tracks.
CWGD GD VSS 50f
CWA A VSS 20f
CWD3 D3 VSS 20f
.ends rv_trimdac
