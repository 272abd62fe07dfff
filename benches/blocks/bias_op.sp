* bias_op: rv_bias alone, loaded by its next stages: one P unit (pfet_01v8_lvt w=20 l=2) on PB and
* one N unit (nfet_01v8_lvt w=10 l=2) on NB, each into a fixed drain voltage. Started from a 10 us
* supply ramp; PD pulsed from 40 to 60 us.
* Prints the unit currents (iu_p_ua, iu_n_ua), PB and NB, I*RB (vrb_mv, about 110 mV by design at tt),
* the start-up node (xs_v, near 0 once running), the bias block's own supply current (idd_bias_ua,
* both units' currents excluded) and in power-down (idd_pd_ua, averaged over 50 .. 59.9 us with the
* units' gates pulled off, the P unit's own leakage excluded; iu_p_pd_ua is that leakage). Averages,
* not single points: one time point of i(vdd) carries the integrator's capacitive noise (+-20 nA).
.include ../../ip/rv_bias.sp
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpd pd 0 pwl(0 0 40u 0 40.01u {vdd} 60u {vdd} 60.01u 0)
Xb vdd 0 pd pdb pb nb pdc pdcb wakeb rv_bias
XPU pu pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
Vpu pu 0 0.6
XNU nu nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Vnu nux nu 0
Vnux nux 0 1.2
.control
save i(vdd) i(vpu) i(vnu) v(pb) v(nb) v(vdd) v(xb.sp) v(xb.xs)
tran 10n 80u
meas tran ip find i(vpu) at=39.9u
meas tran in find i(vnu) at=39.9u
meas tran idd find i(vdd) at=39.9u
meas tran iddpd avg i(vdd) from=50u to=59.9u
meas tran ippd avg i(vpu) from=50u to=59.9u
meas tran pb_v find v(pb) at=39.9u
meas tran nb_v find v(nb) at=39.9u
meas tran xs_v find v(xb.xs) at=39.9u
let vrb = v(vdd) - v(xb.sp)
meas tran vrb_end find vrb at=39.9u
let iu_p_ua = abs(ip)*1e6
let iu_n_ua = abs(in)*1e6
let idd_bias_ua = (-idd - abs(ip))*1e6
let idd_pd_ua = (-iddpd - ippd)*1e6
let iu_p_pd_ua = ippd*1e6
let xs_mv = xs_v*1e3
let vrb_mv = vrb_end*1e3
print iu_p_ua iu_n_ua vrb_mv xs_mv idd_bias_ua idd_pd_ua iu_p_pd_ua
.endc
.end
