* rv_input: input stage of Ribvane: pfet_01v8_lvt differential pair, cascoded nfet_01v8_lvt mirror
* load, and the 6-bit sign-magnitude trim DAC (rv_trimdac) on the load.
*
* Ports: VDD VSS INP INN PB NB PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 A D3 WAKEB LPIB KB
*   INP    in   non-inverting input (0.1 to 0.5 V); gate of XM1, which drains into X4 below A.
*   INN    in   inverting input (tied to OUT at the pad); gate of XM2, which drains into X3 below D3.
*   PB     in   gate line of the P unit (rv_bias: pfet_01v8_lvt w=20 l=2, I_U = 5 uA at tt, 27 C).
*   NB     in   gate line of the N unit; not used by this stage (only a wire load where it passes).
*   PD     in   power-down, 1 = off: only the trim DAC's wake-up kick uses it (see rv_trimdac).
*   TRIM5..TRIM0 in  trim code, 1.8 V CMOS; 100000 is mid-code (see rv_trimdac).
*   A      out  first-stage output, the output NMOS gate (GN); V(A) is set by the next stage.
*   D3     in   the mirror's diode side, fed 10 uA by the class-AB top source's twin in the core (R16).
*   WAKEB  in   0 = node A is lifted, for a moment after the core leaves power-down (rv_bias).
*   LPIB   in   0 = low-power mode applied (rv_bias); only the trim DAC uses it (its low-power share).
*   KB     out  the trim DAC's kick, inverted: rv_bias applies the low-power mode once it is high.
* Bias (all from PB): tail 30 uA = 6 P units (scales with I_U: 3.6 uA at ss, -40 C, 6 uA at ff, 125 C),
*   15 uA each side; cascode gate 1.9 uA; DAC 3.2 uA + 31 LSB units (about 5.3 uA), see rv_trimdac.
*   gm1 about 200 to 300 uS over the corners (input_op); it tracks the constant-gm bias because the
*   pair runs at the P unit's current density (0.25 uA per square).
* Job: convert INP - INN into a current at A with low offset, and carry the trim current that
*   cancels the die's offset. The fold's cascodes hold X3 = X4, so the mirror is exact whatever
*   V(A) - V(D3); D3 sits one load V_GS above VSS and A one output-NMOS V_GS.
* The pair's n-well is tied to VDD: body effect raises |V_TP|, which keeps the pair saturated at
*   INP = 0.1 V when fast and hot. Matched devices are single instances (nf fingers, never m).
.include rv_trimdac.sp
.subckt rv_input VDD VSS INP INN PB NB PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 A D3 WAKEB LPM LPMB
* XMT: tail, 6 P units (w=120 = 6 x 20, same l=2 and finger width as the unit on PB): 30 uA.
* XMT: tail, 11 legs of w=11 l=2 (the P unit's density, 30 uA); 3 legs always on, 8 cut in low power.
XMTK S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=33 l=2 nf=3 ad=4.785 as=6.38 pd=36.48 ps=48.64
XMTL TL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=88 l=2 nf=8 ad=12.76 as=14.355 pd=93.52 ps=105.16
* XSTL: cuts the 8 legs (LPM high); w=8 drops about 10 mV at 22 uA, slow and cold.
XSTL S LPM TL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* XM1, XM2: the pair, 15 uA each at the P unit's density (W/L = 60), gm/Id about 15. l=2, 240 um2
* each: sigma(Vth) about 0.70 mV (10.9 mV*um / sqrt(240 um2)); a third of the first cut's gate area,
* because Cgs behind the DAC's 10 kOhm is a pole in the loop (about 9 deg at ff with l=3.4).
* Folded: XM1 (INP) drains into X4, the source of the A-side cascode, XM2 (INN) into X3, so the
* pair sees V(X), about 0.25 V, not V(A).
XM1 X4 INP S VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
XM2 X3 INN S VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
* XM3 (gate on D3), XM4: nfet_01v8_lvt load of the fold, 25 uA each (15 uA of the pair + 10 uA that
* the cascodes carry up to D3 and A). W/L = 5 (w=20 l=4): moderate-to-strong inversion, so that
* gm3/gm1 stays near 1.5 and sigma(Vth) about 0.6 mV for 80 um2; no larger, so that the mirror pole
* gm3/C(D3) stays above 5 x UGB.
XM3 X3 D3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=22.32 ps=44.64
XM4 X4 D3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=22.32 ps=44.64
* XMC3, XMC4: the fold's cascodes, 10 uA each (low-voltage cascode mirror: XM3's gate is on D3, above
* XMC3). They hold XM3 and XM4 at one V_DS (X3 = X4), so the mirror is exact whatever V(A), and lift
* the output resistance at A by gm*ro. W/L = 20, weak inversion: small V_GS and V_DSAT.
XMC3 D3 NC X3 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=1.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMC4 A NC X4 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=1.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
* The load's current is not set by a bias line: XM3 carries what flows into D3 and X3 (the twin's
* 10 uA from the core and XM2's 15 uA), and XM4 mirrors it.
* Cascode gate NC: XMRC (7.5/20 of a P unit, 1.875 uA) into the diode XMB, a narrow long nfet_01v8_lvt
* in strong inversion (W/L = 0.15), V_GS 0.16 to 0.34 V above the cascodes' (ss to ff), so X sits there.
* w=1.5: the load's V_DS - V_DSAT >= 50 mV at ss needs X up, the cascodes' own >= 50 mV at ff caps it;
* w=1.8 left the load 18 mV short at ss, w=1.4 the cascodes 7 mV short at ff (input_op).
XMRC NC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMB NC NC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* trim DAC: its own diode fed from PB; units steered to A (TRIM5 = 1) or D3 (TRIM5 = 0).
XDAC VDD VSS PB PD D3 A TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LPM LPMB rv_trimdac
* --- wake-up lift of node A (see rv_bias): as the core leaves power-down, A is pulled to VDD for
* about 60 ns at tt, ahead of the class-AB's VBN and of the charge that Cc draws from A when the
* core's transmission gate turns on, so the floating NMOS cannot pull GP down; GP follows A up and the
* output PMOS stays off. ---
* XWS: regular-Vt pfet_01v8 w=40 l=0.5 (4 fingers) from VDD: some mA on, so A and Cc (about 6 pF)
*   rise within a few ns even when slow and cold at 1.3 V of a supply ramp (w=10 let A fall back to
*   0.42 V there). Off (WAKEB at VDD) it passes a few nA at most into A when fast and hot; its drain
*   junction (about 15 fF, two fingers' drains shared) is all it adds to A.
XWS A WAKEB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
* --- estimated wire loads (schematic only) ---
* S joins the tail and the two pair devices; X3 and X4 run from the pair to the fold.
CWS S VSS 30f
CWX3 X3 VSS 20f
CWX4 X4 VSS 20f
CWD3 D3 VSS 20f
CWA A VSS 20f
CWNC NC VSS 10f
* PB and NB pass through the block on their way to the other blocks.
CWPB PB VSS 20f
CWNB NB VSS 10f
.ends rv_input
