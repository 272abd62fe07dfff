* rv_input: input stage of Ribvane: pfet_01v8_lvt differential pair, nfet_01v8_lvt mirror load,
* and the 6-bit sign-magnitude trim DAC (rv_trimdac) on the load.
*
* Ports: VDD VSS INP INN PB NB TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 A
*   INP    in   non-inverting input (0.1 to 0.5 V); gate of XM1, which drains into A.
*   INN    in   inverting input (tied to OUT at the pad); gate of XM2, which drains into D3.
*   PB     in   gate line of the P unit (rv_bias: pfet_01v8_lvt w=20 l=2, I_U = 5 uA at tt, 27 C).
*   NB     in   gate line of the N unit; not used by this stage (only a wire load where it passes).
*   TRIM5..TRIM0 in  trim code, 1.8 V CMOS; 100000 is mid-code (see rv_trimdac).
*   A      out  first-stage output, the output NMOS gate (GN); V(A) is set by the next stage.
* Bias: tail 30 uA = 6 P units (3.6 uA x 6 at ss, -40 C; 6 uA x 6 at ff, 125 C), 15 uA each side;
*   DAC 2.5 uA + 1.9 uA (rv_trimdac). gm1 about 180 uS at tt, 27 C, and tracks the constant-gm bias
*   because the pair runs at the P unit's current density (0.25 uA per square at l=2).
* Job: convert INP - INN to a current into A (A1 = gm1 / (gds2 + gds4) >= 45 dB) with low offset,
*   and carry the trim current that cancels the die's offset. The load's V_GS (about 0.55 V at tt)
*   is that of the output NMOS (nfet_01v8_lvt l=0.25 at 0.2 uA/square), so V(D3) = V(A) at every
*   corner and the mirror adds no systematic offset.
* The pair's n-well is tied to VDD: body effect raises |V_TP|, which keeps the pair saturated at
*   INP = 0.1 V when fast and hot. Matched devices are single instances (nf fingers, never m).
.include rv_trimdac.sp
.subckt rv_input VDD VSS INP INN PB NB TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 A
* XMT: tail, 6 P units (w=120 = 6 x 20, same l=2 and finger width as the unit on PB): 30 uA.
XMT S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
* XM1, XM2: the pair, 15 uA each at the P unit's density (W/L = 60 at l=2), gm/Id about 12;
* 240 um2 each: sigma(Vth) about 0.6-0.7 mV a device, Cgs under 1 pF. n-well at VDD (headroom at 0.1 V).
XM1 A INP S VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
XM2 D3 INN S VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
* XM3 (diode), XM4: nfet_01v8_lvt mirror load, W/L = 6.5 so 15 uA gives V_GS about 0.55 V (the output
* NMOS's); l=6 for gds4 (A1) and 234 um2 each for offset (sigma(Vth) about 0.35 mV, times gm3/gm1 about 1.1),
* kept small enough that the mirror pole gm3/C(D3) stays above 3 x UGB.
XM3 D3 D3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=39 l=6 nf=3 ad=7.54 as=7.54 pd=53.16 ps=53.16
XM4 A D3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=39 l=6 nf=3 ad=7.54 as=7.54 pd=53.16 ps=53.16
* trim DAC: its own diode fed from PB; units steered to A (TRIM5 = 1) or D3 (TRIM5 = 0).
XDAC VDD VSS PB D3 A TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rv_trimdac
* --- estimated wire loads (schematic only) ---
* S joins the tail and the two pair devices; D3 and A run from the pair to the load and the DAC.
CWS S VSS 30f
CWD3 D3 VSS 30f
CWA A VSS 30f
* PB and NB pass through the block on their way to the other blocks.
CWPB PB VSS 20f
CWNB NB VSS 10f
.ends rv_input
