* rv_output: common-source push-pull output stage
.subckt rv_output VDD VSS GP GN OUT PD
* --- output pair ---
* MN: w=250 l=0.25, 1000 squares: 0.22 uA/square at Iq puts it in weak inversion (R8), so it
*   saturates at about 4 U_T and keeps gain at OUT = 0.1 V; 10 um fingers for layout.
XMN OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=250 l=0.25 nf=25 ad=37.7 as=37.7 pd=275.08 ps=275.08
* MP: w=100 l=0.5, ten times its replica MPa in rv_classab. l=0.5 rather than 0.35: less DIBL, so Iq
*   moves less with OUT, and V_SG stays above 0.25 V when fast and hot for the top source's cascode.
XMP OUT GP VDDO VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* --- power-down ---
* SW: regular-Vt switch in MP's source, w=400 l=0.5: about 100 ohm at ss, -40 C. With its gate at
*   VDD the LVT MP alone still leaks about 18 uA at ff, 125 C; at l=0.15 DIBL let 0.6 uA through.
XSW VDDO PD VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=40 ad=58 as=59.45 pd=438.9 ps=449.8
* SN: pulls GN (node A) to VSS; its junction adds a few fF to node A.
XSN GN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
* SP: lifts GP to one NMOS threshold below VDD, not to VDD: at VDD the floating PMOS of rv_classab
*   would leak about 0.6 uA into node A at ff, 125 C.
XSP VDD PD GP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rv_output
