* rv_comp: Miller compensation, Cc in series with a replica-biased transmission gate
.subckt rv_comp VDD VSS A OUT PB NB PD LPM LPMB
* --- replica of the output NMOS, sets the gate's bias VG ---
* MR: 11 legs of w=2.9 l=2 on PB, 9.9 uA at tt; 3 kept, 8 cut, so k holds in both modes.
XMRK VG PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8.7 l=2 nf=3 ad=1.682 as=1.682 pd=12.76 ps=12.76
XMRL RL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=23.2 l=2 nf=8 ad=3.364 as=4.205 pd=25.52 ps=31.9
* SRL: cuts MRL in its drain (LPM high); w=16 l=0.25 drops 4 to 8 mV and leaks 0.1 nA when cut.
XSRL VG LPM RL VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.45
* D2: top replica diode, w=11.4 l=0.25 at the output NMOS's current per square; its source near
*   V(A), as the gate's, so both carry the same body effect.
XD2 VG VG Y1 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.25 ad=3.306 as=3.306 pd=23.96 ps=23.96
* D1: bottom replica diode, as D2: V(Y1) = V(A).
XD1 Y1 Y1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.25 ad=3.306 as=3.306 pd=23.96 ps=23.96
* --- the transmission gate Rc and Cc ---
* MTN: NMOS half, l=0.25 as the output NMOS, w=190 in 10 um fingers: at V_DS = 0 its conductance
*   is about n*gm of the output NMOS's density, so w sets k's floor (ss) near 2.
XMTN A VG CX VSS sky130_fd_pr__nfet_01v8_lvt w=190 l=0.25 nf=19 ad=27.55 as=30.45 pd=201.58 ps=222.74
* MTP: PMOS half, gate at VSS; w=0.42 l=1 keeps it a small part of Rc when fast and hot.
XMTP A VSS CX VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=2 ps=2
* CC: about 5.3 pF of plate, bottom plate on OUT; drawn as four units of 25.7 x 25.7 um.
XCC CX OUT sky130_fd_pr__cap_mim_m3_1 w=51.4 l=51.4
* --- power-down ---
* PDG: VG to VSS, the gate off.
XPDG VG PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
.ends rv_comp
