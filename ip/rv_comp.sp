* rv_comp: Miller compensation, Cc in series with a replica-biased transmission gate
.subckt rv_comp VDD VSS A OUT PF PD
* --- replica of the output NMOS, sets the gate's bias VG ---
* MR: half of MT on PF, its length and density (5 uA), so VG follows the output stage at a change of mode.
XMR VG PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=70 l=7 nf=5 ad=12.18 as=12.18 pd=85.74 ps=85.74
* D2: top replica diode, w=5.7 l=0.25 at the output NMOS's current per square; its source near
*   V(A), as the gate's, so both carry the same body effect.
XD2 VG VG Y1 VSS sky130_fd_pr__nfet_01v8_lvt w=5.7 l=0.25 ad=1.653 as=1.653 pd=12.98 ps=12.98
* D1: bottom replica diode, as D2: V(Y1) = V(A).
XD1 Y1 Y1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.7 l=0.25 ad=1.653 as=1.653 pd=12.98 ps=12.98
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
