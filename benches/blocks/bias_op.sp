* bias_op: rv_bias alone with its loads
.include ../../ip/rv_bias.sp
* mode pin: lp = 1 is low-power
.param lp=0
* supply ramp, PD high from 40 to 60 us
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpd pd 0 pwl(0 0 40u 0 40.01u {vdd} 60u {vdd} 60.01u 0)
* LP rises with the supply
Vlp lp 0 pwl(0 0 10u {lp*vdd})
* the bias block
Xb vdd 0 pd pdb pb nb pdc pdcb wakeb lp lpm lpmb lps rv_bias
* P unit on PB, its drain held at PB
XPU pu0 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
Epu pu 0 pb 0 1
Vpum pu0 pu 0
* N unit on NB, its drain held at NB
XNU nu nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Vnu nux nu 0
Enux nux 0 nb 0 1
* copies of the start-up's sense and pull-up
* MSD's copy is saturated (drain at 0.9 V); the pull-up's copy (MSE, MSE2, MSU) is always on,
* its drain at VSS.
XSD sd nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vsd sd 0 0.9
XSE se 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSE2 se2 0 se vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSU1 sm 0 se2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSU2 su 0 sm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vsu su 0 0
.control
* run the ramp and the power-down pulse
save v(xb.xe2) i(vdd) i(vpum) i(vnu) i(vsd) i(vsu) v(pb) v(nb) v(vdd) v(xb.sp) v(xb.xs) v(lpm)
tran 10n 80u
* read the running state at 39.9 us
meas tran ip find i(vpum) at=39.9u
meas tran in find i(vnu) at=39.9u
meas tran isd find i(vsd) at=39.9u
meas tran isu find i(vsu) at=39.9u
meas tran idd find i(vdd) at=39.9u
* The power-down currents are averages over 50 .. 59.9 us: one time point of i(vdd)
* carries the integrator's capacitive noise (+-20 nA).
meas tran iddpd avg i(vdd) from=50u to=59.9u
meas tran ippd avg i(vpum) from=50u to=59.9u
meas tran pb_v find v(pb) at=39.9u
meas tran nb_v find v(nb) at=39.9u
meas tran xs_v find v(xb.xs) at=39.9u
meas tran xe2_v find v(xb.xe2) at=39.9u
meas tran lpm_v find v(lpm) at=39.9u
let vrb = v(vdd) - v(xb.sp)
meas tran vrb_end find vrb at=39.9u
* compute the figures
* The bias block's own currents leave out the P unit's and the pull-up copy's.
let iu_p_ua = abs(ip)*1e6
let iu_n_ua = abs(in)*1e6
let iu_ratio = iu_p_ua/iu_n_ua
let release_margin = abs(isd)/abs(isu)
meas tran isupd avg i(vsu) from=50u to=59.9u
let idd_bias_ua = (-idd - abs(ip) - abs(isu))*1e6
let idd_pd_ua = (-iddpd - ippd - abs(isupd))*1e6
let iu_p_pd_ua = ippd*1e6
let xs_mv = xs_v*1e3
let pullup_mv = xe2_v*1e3
let vrb_mv = vrb_end*1e3
let isu_na = abs(isu)*1e9
* print the figures
print iu_p_ua iu_n_ua iu_ratio vrb_mv xs_mv pullup_mv release_margin isu_na lpm_v idd_bias_ua idd_pd_ua iu_p_pd_ua
.endc
.end
