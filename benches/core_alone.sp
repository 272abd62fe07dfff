* core_alone: the drawn core alone
.include ../ip/rv_core.sp
Vdd vdd 0 {vdd}
Vmeas vdd vddc 0
Vpd pd 0 0
Vpdb pdb 0 {vdd}
* full speed: LPM low, LPMB high
Vlpm lpm 0 0
Vlpmb lpmb 0 {vdd}
* P unit: diode from VDD, 5 uA pulled out of PB.
XPU pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=22.32 ps=44.64
Ipb pb 0 5u
* N unit: diode to VSS, 5 uA pushed into NB.
XNU nb nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Inb vdd nb 5u
* D3: the fold's diode side, through an ammeter.
Vd3 d3 d3m 0
XD3 d3m d3m 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=22.32 ps=44.64
* A: the loop holds OUT at 0.3 V (A up pulls OUT down, so the sign is plus).
Ba a 0 V = 0.5 + 1e4*(v(out) - 0.3)
RL out 0 10k
Xcore vddc 0 a d3 out pb nb pd pdb lpm lpmb pdb rv_core
.control
op
let idd_ua = i(vmeas)*1e6
let va_mv = v(a)*1e3
let itwin_ua = i(vd3)*1e6
let ia_ua = i(ba)*1e6
let vout_mv = v(out)*1e3
let iq_ua = idd_ua - v(out)/10k*1e6
print idd_ua iq_ua va_mv itwin_ua ia_ua vout_mv
.endc
.end
