* rv_input: input stage of Ribvane: pfet_01v8_lvt differential pair, cascoded nfet_01v8_lvt mirror
* load, and the 6-bit sign-magnitude trim DAC (rv_trimdac) on the load.
*
* Ports: VDD VSS INP INN PB NB TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 A
*   INP    in   non-inverting input (0.1 to 0.5 V); gate of XM1, which drains into A.
*   INN    in   inverting input (tied to OUT at the pad); gate of XM2, which drains into D3.
*   PB     in   gate line of the P unit (rv_bias: pfet_01v8_lvt w=20 l=2, I_U = 5 uA at tt, 27 C).
*   NB     in   gate line of the N unit; not used by this stage (only a wire load where it passes).
*   TRIM5..TRIM0 in  trim code, 1.8 V CMOS; 100000 is mid-code (see rv_trimdac).
*   A      out  first-stage output, the output NMOS gate (GN); V(A) is set by the next stage.
* Bias (all from PB): tail 30 uA = 6 P units (scales with I_U: 3.6 uA at ss, -40 C, 6 uA at ff, 125 C),
*   15 uA each side; cascode gate 1.9 uA; DAC 1.9 uA + 31 LSB units (about 2.1 uA), see rv_trimdac.
*   gm1 about 215 uS at tt, 27 C (gm/Id about 15); it tracks the constant-gm bias because the pair
*   runs at the P unit's current density (0.25 uA per square).
* Job: convert INP - INN into a current at A (A1 = gm1 / g(A), 45 dB at tt, INP = 0.3 V) with low
*   offset, and carry the trim current that cancels the die's offset. D3 is the load's gate (diode)
*   node; its V_GS is set near the output NMOS's (weaker inversion than the plan's 0.55 V: W/L = 10.7
*   tracks an l=0.25 device at 0.2 uA/square to within about 50 mV from ss, -40 C to ff, 125 C),
*   so V(D3) is close to V(A) and the pair's two V_SD nearly agree (systematic offset dV*gds2/gm1).
* The pair's n-well is tied to VDD: body effect raises |V_TP|, which keeps the pair saturated at
*   INP = 0.1 V when fast and hot. Matched devices are single instances (nf fingers, never m).
.include rv_trimdac.sp
.subckt rv_input VDD VSS INP INN PB NB TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 A
* XMT: tail, 6 P units (w=120 = 6 x 20, same l=2 and finger width as the unit on PB): 30 uA.
XMT S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
* XM1, XM2: the pair, 15 uA each at the P unit's density (W/L = 60), gm/Id about 15. l=3.4 (not 2) for
* gds: at V_SD = 0.3 V (INP = 0.1 V) an l=2 device has gm/gds of only 77. 694 um2 each: sigma(Vth) about
* 0.41 mV (10.9 mV*um / sqrt(694 um2)); Cgs about 0.95 pF, the most the 10 kOhm source allows. n-well at VDD (headroom at 0.1 V).
XM1 A INP S VDD sky130_fd_pr__pfet_01v8_lvt w=204 l=3.4 nf=12 ad=29.58 as=34.51 pd=207.5 ps=242.1
XM2 D3 INN S VDD sky130_fd_pr__pfet_01v8_lvt w=204 l=3.4 nf=12 ad=29.58 as=34.51 pd=207.5 ps=242.1
* XM3 (gate on D3), XM4: nfet_01v8_lvt mirror load, W/L = 10.7 at 15 uA: V_GS 0.52 V at tt, 0.47 V at
* ff, 125 C, near the output NMOS's at every corner (R2). l=4.5, 216 um2 each for offset (sigma(Vth)
* about 0.37 mV, times gm3/gm1 about 1.0); no larger, so the mirror pole gm3/C(D3) stays near 4 x UGB.
XM3 X3 D3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=4.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XM4 X4 D3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=4.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
* XMC3, XMC4: load cascodes (low-voltage cascode mirror: XM3's gate is on D3, above XMC3). The long-L
* nfet_01v8_lvt has gds about Id/17 V whatever its L, which alone held A1 to 38 dB; the cascode lifts
* the load's output resistance by gm*ro (about 50) and holds XM3 and XM4 at one V_DS (X3 = X4), so
* the mirror is exact whatever V(A). W/L = 20 (0.75 uA/square): low V_GS leaves X at about 0.2 V.
XMC3 D3 NC X3 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=1.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMC4 A NC X4 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=1.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
* Cascode gate NC: XMRC (7.5/20 of a P unit, 1.875 uA) into the diode XMB, a narrow long nfet_01v8_lvt
* in strong inversion (W/L = 0.18), V_GS about 0.2 V above the load's: X = V(NC) - V_GS(XMC) = 0.14 V
* (ss, -40 C) to 0.24 V (ff, 125 C), above XM3/XM4's V_DSAT + 50 mV and below V(A) - V_DSAT(XMC) - 50 mV.
XMRC NC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMB NC NC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.8 l=10 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
* trim DAC: its own diode fed from PB; units steered to A (TRIM5 = 1) or D3 (TRIM5 = 0).
XDAC VDD VSS PB D3 A TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rv_trimdac
* --- estimated wire loads (schematic only) ---
* S joins the tail and the two pair devices; D3 and A run from the pair to the load and the DAC.
CWS S VSS 30f
CWD3 D3 VSS 30f
CWA A VSS 30f
CWNC NC VSS 10f
* PB and NB pass through the block on their way to the other blocks.
CWPB PB VSS 20f
CWNB NB VSS 10f
.ends rv_input
