* rv_core: the drawn core of the Ribvane buffer: class-AB control, push-pull output, compensation.
*
* Ports: VDD VSS A D3 OUT PB NB PD PDB LPI
*   A    node A: the first stage's output = gate of the output NMOS (GN).   OUT  the pin.
*   D3   the fold's diode side in rv_input, fed by the twin of the class-AB top source (R16).
*   PB, NB  bias gate lines of rv_bias (I_U = 5 uA).   PD, PDB  power-down (1 = off) and its inverse.
*   LPI  1 = low-power mode (RC's segment in rv_classab); from rv_bias's slowed mode line LPC.
* Currents (tt, 27 C): output Iq about 220 uA, class-AB 40 uA, replica 10 uA.
* Job: only instances of the three blocks; node A is wired to GN.
* Drawn: layout/rv_core.py draws the core; the drawn blocks carry no estimated wire loads, and the
*   netlist extracted from the layout carries the wiring's capacitance.
.include rv_classab.sp
.include rv_output.sp
.include rv_comp.sp
.subckt rv_core VDD VSS A D3 OUT PB NB PD PDB LPM LPMB
Xclassab VDD VSS GP A D3 PB NB PD PDB LPM LPMB rv_classab
Xoutput VDD VSS GP A OUT PD rv_output
Xcomp VDD VSS A OUT PB NB PD LPM LPMB rv_comp
.ends rv_core
