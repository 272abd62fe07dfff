* rv_trimdac: 6-bit sign-magnitude current trim DAC for the rv_input active load.
*
* Ports: VDD VSS PB D3 A TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
*   PB     in   gate line of the P unit (rv_bias: pfet_01v8_lvt w=20 l=2, I_U = 5 uA at tt, 27 C).
*   D3     i/o  the load's diode node in rv_input (INN side); a unit steered here lowers OUT.
*   A      i/o  first-stage output (the output NMOS gate); a unit steered here raises OUT.
*   TRIM5  in   sign: 1 = units sink from A (OUT up), 0 = units sink from D3 (OUT down).
*   TRIM4..TRIM0 in  magnitude, binary weights 16, 8, 4, 2, 1 LSB. 1.8 V CMOS levels.
*   TRIM = 100000 is mid-code: every unit dumped to VDD, no correction.
* Bias: reference branch MR = 7.5/20 of a P unit, 1.875 uA (= I_tail/16, on the same PB line as the
*   30 uA tail, so it is a fixed fraction of the tail at every corner). The diode MD has 27 fingers;
*   each binary unit is one finger of the same geometry, so I_LSB = 1.875 uA/27 = 69 nA at tt, 27 C
*   = I_tail/432: the input-referred LSB is (I_tail/432)/gm1, a fixed fraction of the pair's I/gm.
* Every nfet_01v8_lvt here has total W >= 7.5 um and l=4.5 so that all sit in one model bin (ngspice
*   bins on the total W: a w=4 nf=4 unit would fall in another bin, one with no valid Vsat at l=4..8).
*   Units always conduct (steered to A, to D3 or dumped), so the DAC's diode never sees its own
*   load change: the code law stays linear. Static draw: 1.9 uA + 31 x 69 nA (dumped units, from VDD).
* Each unit's drain: series NMOS switch XSE (gate = bit) to a mid node, then XSA (gate TRIM5) to A or
*   XSD (gate TRIM5 inverted) to D3; XSX (gate = bit inverted) dumps the unit to VDD when the bit is 0.
*   A and D3 see only the junctions of five minimum switches each. Bit-off mid nodes rest at V(A)
*   or V(D3) through the sign switch, so a code change starts without a charge kick.
.subckt rv_trimdac VDD VSS PB D3 A TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
* --- reference branch ---
* MR: 7.5/20 of the P unit (same l=2; total W 7.5 keeps it in the P unit's model bin): 1.875 uA = I_tail/16.
XMR GD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* MD: the DAC's own diode, 27 fingers of the unit (w=7.5 l=4.5 each): 69 nA a finger, weak inversion
* (0.042 uA/square); l=4.5 for output resistance; 911 um2, so its own mismatch moves the LSB by about 1 %.
XMD GD GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=202.5 l=4.5 nf=27 ad=30.45 as=30.45 pd=218.7 ps=218.7
* --- binary units: one instance per bit, 2^k fingers of the diode's finger (w=7.5 l=4.5) ---
* 34 um2 a finger: sigma(I)/I about 2.6 % per finger (weak inversion), so the 15->16 carry step
* moves by about 0.05 mV (1 sigma), well under the 0.4 mV step limit.
XMU0 U0 GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=4.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMU1 U1 GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=4.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
XMU2 U2 GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=4.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XMU3 U3 GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=4.5 nf=8 ad=8.7 as=10.88 pd=62.32 ps=77.9
XMU4 U4 GD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=4.5 nf=16 ad=17.4 as=19.57 pd=124.6 ps=140.2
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
