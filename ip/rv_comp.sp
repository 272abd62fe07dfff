* rv_comp: Miller compensation of the Ribvane buffer: Cc in series with a replica-biased
* CMOS transmission gate Rc (lead compensation, LHP zero), from OUT to node A.
*
* Ports: VDD VSS A OUT PB NB PD
*   A    node A = GN, gate of the output NMOS.   OUT  the pin.
*   PB   P bias line (pfet_01v8_lvt unit w=20 l=2, I_U = 5 uA).   NB  not used in this cut.
*   PD   1 = power-down: the replica's feed is off (PB at VDD) and VG is pulled to VSS (TG off).
* Current: replica 10 uA (2 I_U) at tt, 27 C.
* Job: Cc, about 5.3 pF of plate (cap_mim_m3_1 at 2 fF/um^2, bottom plate on OUT), sets UGB = gm1/(2 pi Cc). The TG's NMOS half MTN
*   carries Rc: its gate VG sits at V(D1) + V_GS(D2), where D1 and D2 are replicas of the output NMOS at
*   its current density, so V(D1) = V(A) and V_GS(MTN) = V_GS(out NMOS): its channel conductance (V_DS = 0)
*   is a fixed multiple of gm_outN at every corner; the plan asks k = Rc*(gm_outP + gm_outN) >= 1.5 at
*   every corner with a spread of at most 2 : 1 (budget k). core_op reads 1.82 to 4.79 over the four
*   corners at full speed and 2.16 to 10.4 in low-power mode (signoff sim core_op --schematic, schematic
*   core): the floor holds, the spread does not (Iq does not track I_U; still open in signoff/pending).
*   The PMOS half MTP (gate at VSS, well at VDD) is small: it adds at most a quarter when fast and hot.
* Drawn: layout/rv_core.py draws the core; the drawn blocks carry no estimated wire loads, and the
*   netlist extracted from the layout carries the wiring's capacitance.
.subckt rv_comp VDD VSS A OUT PB NB PD LPM LPMB
* MR: 2 P units (w=40 l=2): 10 uA into the replica stack.
XMR VG PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
* D2: top replica diode, l=0.25 w=11.4 at 10 uA = the output NMOS's 0.22 uA/square; its source at V(A)
*   level, as MTN's, so both carry the same body effect.
XD2 VG VG Y1 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.25 ad=3.306 as=3.306 pd=23.96 ps=23.96
* D1: bottom replica diode, as D2: V(Y1) = V_GS of the output NMOS = V(A).
XD1 Y1 Y1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.25 ad=3.306 as=3.306 pd=23.96 ps=23.96
* MTN: NMOS half of the TG, l=0.25 as the output NMOS, w=190 (19 fingers of 10 um): at V_GS(out), V_DS = 0 its conductance
*   is about n*gm of the same device saturated, so w sets k's floor (ss) near 2.
XMTN A VG CX VSS sky130_fd_pr__nfet_01v8_lvt w=190 l=0.25 nf=19 ad=27.55 as=30.45 pd=201.58 ps=222.74
* MTP: PMOS half, gate at VSS, well at VDD; w=0.42 l=1.0: long and narrow so it stays a small
*   part of the conductance when fast and hot (|V_TP| lowest) and is off when slow and cold.
XMTP A VSS CX VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=2 ps=2
* CC: top plate (c0) on CX, bottom plate (c1) on OUT, 51.4 x 51.4 um at 2 fF/um^2 (about 5.3 pF of
*   plate); drawn as four units of 25.7 x 25.7 um in parallel.
XCC CX OUT sky130_fd_pr__cap_mim_m3_1 w=51.4 l=51.4
* Power-down: VG to VSS, the TG's NMOS half and the replica stack off.
XPDG VG PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
.ends rv_comp
