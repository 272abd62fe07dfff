* rv_output: common-source push-pull output stage of the Ribvane buffer.
*
* Ports: VDD VSS GP GN OUT PD
*   GP   in   gate of the output PMOS, driven by rv_classab (top of the floating class-AB branch).
*   GN   in   gate of the output NMOS = node A, the first stage's output (bottom of the class-AB branch).
*   OUT  out  the pin: 10 kOhm and 10 to 50 pF to ground, 0.1 to 0.5 V.
*   PD   in   1 = power-down: GN pulled to VSS, GP lifted to a threshold below VDD, MP's source switch open:
*             both devices off, OUT high-Z.
* Currents: quiescent Iq about 220 uA at tt, 27 C (set by the translinear loops of rv_classab);
*   plus the load current (10 to 50 uA into 10 kOhm). Power-down: leakage only.
* Job: second gain stage. The NMOS runs in weak inversion (0.22 uA/square, gm/Id about 22 at 27 C,
*   at least 18 at 125 C) so that it saturates at V_DS of about 4 U_T and keeps gain at OUT = 0.1 V.
* Drawn: layout/rv_core.py draws the core; the drawn blocks carry no estimated wire loads, and the
*   netlist extracted from the layout carries the wiring's capacitance.
.subckt rv_output VDD VSS GP GN OUT PD
* MN: w=250 l=0.25, 1000 squares: 0.22 uA/square at Iq, weak inversion (R8); V_GS about 0.55 V
*   at tt, the level of the first stage's load diode; 10 um fingers for layout.
XMN OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=250 l=0.25 nf=25 ad=37.7 as=37.7 pd=275.08 ps=275.08
* MP: w=100 l=0.5, ten 10 um fingers, ten times its replica MPa in rv_classab; l=0.5 rather than the
*   minimum 0.35: less DIBL (Iq moves less with OUT, lower gds for A2) and V_SG stays above 0.25 V when fast
*   and hot, which the top source's cascode in rv_classab needs. 10 um fingers.
XMP OUT GP VDDO VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* SW: power-down switch in MP's source, a regular-Vt pfet_01v8 (gate on PD: on while PD = 0). With its
*   gate at VDD, the LVT MP alone still leaks about 18 uA into OUT at ff, 125 C; the regular-Vt switch
*   cuts that to tens of nA. l=0.5, not the minimum: at l=0.15 DIBL left 0.6 uA through it when fast
*   and hot. w=400: about 100 ohm on at ss, -40 C, 1.62 V, so about 30 mV at 300 uA.
XSW VDDO PD VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=58 as=59.45 pd=438.9 ps=449.8
* Power-down switches: minimum L, wide enough to hold the gates against the off class-AB branch.
* SN pulls GN (node A) to VSS; its junction adds a few fF to node A.
XSN GN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
* SP lifts GP to one NMOS threshold below VDD when PD is high (an nfet_01v8 follower, not a PMOS to
*   VDD): the source switch SW already keeps MP off, and GP at VDD would leave the LVT floating PMOS of
*   rv_classab (gate and source both at VDD) leaking about 0.6 uA into node A, which SN holds at VSS,
*   at ff, 125 C. One threshold below VDD turns it off hard and leaves GP near its running level.
XSP VDD PD GP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rv_output
