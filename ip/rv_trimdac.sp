* rv_trimdac: 6-bit sign-magnitude current trim DAC for the rv_input active load.
*
* Ports: VDD VSS PB PD D3 A TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LPIB KB
*   PB     in   gate line of the P unit (rv_bias: pfet_01v8_lvt w=20 l=2, I_U = 5 uA at tt, 27 C).
*   PD     in   power-down, 1 = off: holds the wake-up kick's gate low (PB is off then, so is the DAC).
*   D3     i/o  the load's diode node in rv_input (INN side); a unit steered here lowers OUT.
*   A      i/o  first-stage output (the output NMOS gate); a unit steered here raises OUT.
*   TRIM5  in   sign: 1 = units sink from A (OUT up), 0 = units sink from D3 (OUT down).
*   TRIM4..TRIM0 in  magnitude, binary weights 16, 8, 4, 2, 1 LSB. 1.8 V CMOS levels.
*   TRIM = 100000 is mid-code: every unit dumped to VDD, no correction.
*   LPIB   in   0 = low-power mode applied (rv_bias): the reference's low-power share MRX joins MR.
*   KB     out  the wake-up kick's gate (X inverted): low while the kick runs; rv_bias applies the
*               low-power mode only once it is high again.
* Law: the input-referred LSB is I_LSB / Gm1, Gm1 = gm1 less the fold's loss (gds4 / gm of the
*   cascode, about 6 %), so Gm1 is about 0.94 gm1 (204 uS at tt, 27 C). I_LSB = 67 nA at tt: LSB
*   about 0.33 mV, 31 LSB about 10.3 mV, between the range (at least 9 mV) and the step (at most
*   0.4 mV) with room for mismatch on both sides.
* Reference: MR, a long pfet_01v8_lvt on PB (l=20), into the diode MD of 48 unit cells. The pair's
*   gm/Id falls from ss to ff (its density rises with I_U), so I_tail/gm1 rises by about 10 %; a PB
*   device at l=20 carries, per square, 0.93 / 0.88 / 0.84 of the l=2 tail at ss / tt / ff (its
*   threshold moves less with the process than the short tail's), which cancels that: the LSB holds
*   its value at every process instead of spreading ss to ff by 10 %.
* Unit cell rv_trimunit: two nfet_01v8 w=1.5 l=20 in series (one device of l=40, W/L = 1/27):
*   moderate inversion (gm/Id about 13), sigma(I)/I about 0.7 % for 60 um2 by estimate, against 2 to
*   2.5 % for a weak-inversion LVT finger of 34 um2. Every unit of every bit and of the diode is the same cell, a
*   separate instance: the kit's width terms of the threshold act alike on all, so the 15 -> 16 carry
*   (16 units against 15, sigma about sqrt(31) x 0.7 % = 4 % of an LSB) has no systematic part.
*   Units always conduct (steered to A, to D3 or dumped), so the DAC's diode never sees its own
*   load change: the code law stays linear. Static draw: I_REF 3.2 uA + 31 x 67 nA, about 5.3 uA.
* Each unit's drain: series NMOS switch XSE (gate = bit) to a mid node, then XSA (gate TRIM5) to A or
*   XSD (gate TRIM5 inverted) to D3; XSX (gate = bit inverted) dumps the unit to VDD when the bit is 0.
*   A and D3 see only the junctions of five minimum switches each. Bit-off mid nodes rest at V(A)
*   or V(D3) through the sign switch, so a code change starts without a charge kick.
* Wake-up: GD carries the gates of 83 unit cells (about 42 pF). Its time constant near the working
*   point is C/gm of the diode, (31 + N)/N x C_unit/gm_unit with N diode units: 1.1 us with N = 16,
*   0.6 us with N = 48, whose MR carries 3.2 uA. From a power-down GD starts at VSS: a kick MK (a
*   PMOS from VDD, gate KB = X inverted) charges it while four sense units MS carry less than MRS, a
*   copy of half of 4/48 of MR: X is set to fall when the units reach half of their current, below
*   GD's working level at every corner (MS is the unit itself, MRS a fixed part of MR). The l=40 sense
*   units answer late, so GD runs some 60 mV past its level before X falls and MK turns off (ss_hot,
*   from trimwake's waveform; OUT 8 mV high for a moment); the diode settles the rest with its 0.6 us
*   (trimwake: 3.0 to 4.3 us to 0.2 mV at code +31). Running, X sits near VSS, KB at VDD, MK off.
.subckt rv_trimunit D G VSS
* the DAC's unit cell: nfet_01v8, w=1.5 l=20 stacked twice for l=40 (60 um2 of gate for matching);
* w=1.5 sets moderate inversion at 67 nA.
XMA D G M VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB M G VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends rv_trimunit
.subckt rv_trimdac VDD VSS PB PD D3 A TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LPM LPMB
* --- reference branch ---
* MR: l=20 so that its share of I_U tracks the pair's I/gm over the process (see above); three fingers
* of W/L = 2.57: 3.2 uA at tt (48 units of 67 nA); 3080 um2: sigma(I)/I about 0.4 %, which sets the
* LSB's spread between dies together with the tail's own mismatch.
XMR GD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=154.2 l=20 nf=3 ad=22.4 as=29.8 pd=156.4 ps=208.5
* MD: the DAC's diode, 48 unit cells: 2880 um2, its mismatch moves the LSB by about 0.1 %. 48 and not
* 16: GD's time constant after a power-down release (see above).
XD00 GD GD VSS rv_trimunit
XD01 GD GD VSS rv_trimunit
XD02 GD GD VSS rv_trimunit
XD03 GD GD VSS rv_trimunit
XD04 GD GD VSS rv_trimunit
XD05 GD GD VSS rv_trimunit
XD06 GD GD VSS rv_trimunit
XD07 GD GD VSS rv_trimunit
XD08 GD GD VSS rv_trimunit
XD09 GD GD VSS rv_trimunit
XD10 GD GD VSS rv_trimunit
XD11 GD GD VSS rv_trimunit
XD12 GD GD VSS rv_trimunit
XD13 GD GD VSS rv_trimunit
XD14 GD GD VSS rv_trimunit
XD15 GD GD VSS rv_trimunit
XD16 GD GD VSS rv_trimunit
XD17 GD GD VSS rv_trimunit
XD18 GD GD VSS rv_trimunit
XD19 GD GD VSS rv_trimunit
XD20 GD GD VSS rv_trimunit
XD21 GD GD VSS rv_trimunit
XD22 GD GD VSS rv_trimunit
XD23 GD GD VSS rv_trimunit
XD24 GD GD VSS rv_trimunit
XD25 GD GD VSS rv_trimunit
XD26 GD GD VSS rv_trimunit
XD27 GD GD VSS rv_trimunit
XD28 GD GD VSS rv_trimunit
XD29 GD GD VSS rv_trimunit
XD30 GD GD VSS rv_trimunit
XD31 GD GD VSS rv_trimunit
XD32 GD GD VSS rv_trimunit
XD33 GD GD VSS rv_trimunit
XD34 GD GD VSS rv_trimunit
XD35 GD GD VSS rv_trimunit
XD36 GD GD VSS rv_trimunit
XD37 GD GD VSS rv_trimunit
XD38 GD GD VSS rv_trimunit
XD39 GD GD VSS rv_trimunit
XD40 GD GD VSS rv_trimunit
XD41 GD GD VSS rv_trimunit
XD42 GD GD VSS rv_trimunit
XD43 GD GD VSS rv_trimunit
XD44 GD GD VSS rv_trimunit
XD45 GD GD VSS rv_trimunit
XD46 GD GD VSS rv_trimunit
XD47 GD GD VSS rv_trimunit
* --- wake-up kick (see above); off in power-down and once GD is up ---
* MRS: half of 4/48 of MR (pfet_01v8_lvt w=6.425 l=20, MR's l so that the ratio holds over process):
*   0.13 uA into the sense node X.
XMRS X PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.425 l=20 nf=1 ad=1.86 as=1.86 pd=13.7 ps=13.7
* MS: sense, 4 unit cells on GD: 0.27 uA at GD's working level, twice MRS. X falls once the units
*   carry half of their final current, since MS is the unit itself and MRS a fixed part of MR.
XMS0 X GD VSS rv_trimunit
XMS1 X GD VSS rv_trimunit
XMS2 X GD VSS rv_trimunit
XMS3 X GD VSS rv_trimunit
* MKI: X inverted to KB; minimum CMOS, no static current (X rests near VSS or near VDD).
XMKIP KB X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKIN KB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MK: kick, pfet_01v8 w=1 l=2 from VDD, on while KB is low: about 10 uA into GD at every supply (a
*   follower from VDD stops a threshold short of GD's level at 1.62 V): GD rises in a few us and runs
*   only tens of mV past the trip, which lies below its working level, before KB has risen.
XMK GD KB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MXP: X to VSS in power-down (KB at VDD), so that MK stays off while GD is down.
XMXP X PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- binary units: bit k is 2^k unit cells on the node Uk ---
XU0_00 U0 GD VSS rv_trimunit
XU1_00 U1 GD VSS rv_trimunit
XU1_01 U1 GD VSS rv_trimunit
XU2_00 U2 GD VSS rv_trimunit
XU2_01 U2 GD VSS rv_trimunit
XU2_02 U2 GD VSS rv_trimunit
XU2_03 U2 GD VSS rv_trimunit
XU3_00 U3 GD VSS rv_trimunit
XU3_01 U3 GD VSS rv_trimunit
XU3_02 U3 GD VSS rv_trimunit
XU3_03 U3 GD VSS rv_trimunit
XU3_04 U3 GD VSS rv_trimunit
XU3_05 U3 GD VSS rv_trimunit
XU3_06 U3 GD VSS rv_trimunit
XU3_07 U3 GD VSS rv_trimunit
XU4_00 U4 GD VSS rv_trimunit
XU4_01 U4 GD VSS rv_trimunit
XU4_02 U4 GD VSS rv_trimunit
XU4_03 U4 GD VSS rv_trimunit
XU4_04 U4 GD VSS rv_trimunit
XU4_05 U4 GD VSS rv_trimunit
XU4_06 U4 GD VSS rv_trimunit
XU4_07 U4 GD VSS rv_trimunit
XU4_08 U4 GD VSS rv_trimunit
XU4_09 U4 GD VSS rv_trimunit
XU4_10 U4 GD VSS rv_trimunit
XU4_11 U4 GD VSS rv_trimunit
XU4_12 U4 GD VSS rv_trimunit
XU4_13 U4 GD VSS rv_trimunit
XU4_14 U4 GD VSS rv_trimunit
XU4_15 U4 GD VSS rv_trimunit
* --- steering switches: minimum nfet_01v8 (0.42/0.15): at most 1 uA flows, and D3 and A see only
* their small junctions. XSE enables the unit, XSA/XSD pick the sign, XSX dumps it to VDD. ---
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
* --- TRIM inverters: minimum size (they drive only switch gates); no static current ---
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
* --- estimated wire loads (schematic only) ---
* GD runs along the unit row; the two steering buses run to A and D3 in rv_input.
CWGD GD VSS 30f
CWA A VSS 20f
CWD3 D3 VSS 20f
.ends rv_trimdac
