* rv_input: input pair, folded cascode load and trim DAC
.include rv_trimdac.sp
.subckt rv_input VDD VSS INP INN PB NB PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 A D3 WAKEB LPM LPMB LPS
* --- tail ---
* XMTK, XMTL: 12 legs of w=10 l=2, the P unit's density, 30 uA; 4 legs stay on in low power (r = 1/3,
*   which keeps the low-power UGB above 1 MHz when slow and cold with some margin).
XMTK S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=7.25 pd=43.16 ps=53.95
XMTL TL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=13.05 pd=84.64 ps=95.22
* XSTL: cuts the 8 legs (LPS high); w=8 drops about 10 mV at 20 uA when slow and cold.
XSTL S LPS TL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* --- pair ---
* XM1, XM2: 240 um2 each for sigma(Vth) about 0.7 mV; no larger, as Cgs behind the DAC's 10 kOhm is a pole.
XM1 X4 INP S VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
XM2 X3 INN S VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
* --- folded load ---
* XM3, XM4: W/L = 5 at 25 uA, gm3/gm1 near 1.5 and 80 um2; no larger, for the mirror pole at D3.
XM3 X3 D3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=22.32 ps=44.64
XM4 X4 D3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=22.32 ps=44.64
* XMC3, XMC4: W/L = 20 in weak inversion, small V_GS and V_DSAT; they hold X3 = X4.
XMC3 D3 NC X3 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=1.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMC4 A NC X4 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=1.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
* --- cascode gate ---
* XMRCK, XMRCL: 7.5/20 of a P unit, 1.9 uA, in 11 legs, 3 kept: in low-power mode NC falls with
*   the fold's current, so the cascodes keep their headroom under a lower node A.
XMRCK NC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.045 l=2 nf=1 ad=0.593 as=0.593 pd=4.93 ps=4.93
XMRCL NCL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.455 l=2 nf=1 ad=1.582 as=1.582 pd=11.82 ps=11.82
* XSNC: cuts XMRCL (LPS high), minimum length.
XSNC NC LPS NCL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XMB: W/L = 0.15, strong inversion; w=1.5 balances the load's margin at ss against the cascodes' at ff.
XMB NC NC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.65 l=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* --- trim DAC ---
XDAC VDD VSS PB PD D3 A TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LPM LPMB rv_trimdac
* --- lift of node A at the core's wake-up ---
* XWS: w=40 l=0.5, some mA, so A and Cc rise within a few ns even slow and cold; it leaks a few nA off.
XWS A WAKEB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
* --- estimated wire loads (schematic only) ---
CWS S VSS 30f
CWTL TL VSS 10f
CWX3 X3 VSS 20f
CWX4 X4 VSS 20f
CWD3 D3 VSS 20f
CWA A VSS 20f
CWNC NC VSS 10f
CWPB PB VSS 20f
CWNB NB VSS 10f
.ends rv_input
