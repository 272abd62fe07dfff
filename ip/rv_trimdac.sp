* rv_trimdac: Ribvane's trim DAC
.subckt rv_trimcell D G VSS count=1
* A group of count sub-cells in parallel, their stacks' middle nodes joined. Give mult and m the same
* count: m multiplies the current, and mult scales the kit's mismatch to the group's whole area.
* w=0.42 l=15, the upper half of a stack of two (12.6 um2, as one l=30 device): three sub-cells make a
* unit whose 15 -> 16 carry has sigma 0.061 LSB by estimate; the narrowest bin keeps 22 nA in moderate inversion.
XMA D G M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult={count} m={count}
* the lower half: one device is at most l=20 in the kit's bins, too short for the matching.
XMB M G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult={count} m={count}
.ends rv_trimcell
.subckt rv_trimdac VDD VSS PB PD D3 A TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LPM LPMB
* reference
* 48 diode units of 67 nA: I_ref 3.2 uA at tt sets the LSB; l=20 tracks the pair's I/gm over process.
XMR GD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=154.2 l=20 nf=3 ad=22.4 as=29.8 pd=156.4 ps=208.5
* diode units
* 144 sub-cells, three a unit, the bit units' own cell, so that the kit's width terms act alike on both.
XD GD GD VSS rv_trimcell count=144
* wake-up kick
* half of 4/48 of MR at MR's l, so that the trip holds over process: 0.13 uA into X.
XMRS X PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.425 l=20 nf=1 ad=1.86 as=1.86 pd=13.7 ps=13.7
* Four sense units on GD: X falls once they carry half their final current.
XMS X GD VSS rv_trimcell count=12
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
XU0a U0 GD VSS rv_trimcell count=1
XU0b U0B GD VSS rv_trimcell count=1
XU0c U0C GD VSS rv_trimcell count=1
* Low-power steering: at full speed XLB, XLC join the cut sub-cells to the bit; in low-power mode XVB
*   and XVC steer b and c to VDD, as XSX dumps a bit that is off, so that they stay saturated and GD holds.
*   Not to A and D3: there they loaded the fold's low-power currents, and at code -31 slow and cold D3's
*   side starved and OUT ran away to 0 V. Minimum nfet_01v8: a third of a bit passes each (0.7 uA at most, bit 4 at ff).
XLB0 U0 LPMB U0B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC0 U0 LPMB U0C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVB0 VDD LPM U0B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVC0 VDD LPM U0C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1 units
XU1a U1 GD VSS rv_trimcell count=2
XU1b U1B GD VSS rv_trimcell count=2
XU1c U1C GD VSS rv_trimcell count=2
* minimum, as bit 0's.
XLB1 U1 LPMB U1B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC1 U1 LPMB U1C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVB1 VDD LPM U1B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVC1 VDD LPM U1C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2 units
XU2a U2 GD VSS rv_trimcell count=4
XU2b U2B GD VSS rv_trimcell count=4
XU2c U2C GD VSS rv_trimcell count=4
* minimum, as bit 0's.
XLB2 U2 LPMB U2B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC2 U2 LPMB U2C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVB2 VDD LPM U2B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVC2 VDD LPM U2C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3 units
XU3a U3 GD VSS rv_trimcell count=8
XU3b U3B GD VSS rv_trimcell count=8
XU3c U3C GD VSS rv_trimcell count=8
* minimum, as bit 0's.
XLB3 U3 LPMB U3B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC3 U3 LPMB U3C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVB3 VDD LPM U3B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVC3 VDD LPM U3C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4 units
XU4a U4 GD VSS rv_trimcell count=16
XU4b U4B GD VSS rv_trimcell count=16
XU4c U4C GD VSS rv_trimcell count=16
* minimum, as bit 0's.
XLB4 U4 LPMB U4B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLC4 U4 LPMB U4C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVB4 VDD LPM U4B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVC4 VDD LPM U4C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
