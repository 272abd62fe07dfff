* idd: supply current at typical, no load, 0.3 V input, trim at mid-code, from a settled
* transient (a self-biased reference is started from a 10 us supply ramp, not trusted to .op).
* idd_ua is the mean current out of VDD over the last 10 us of a 40 us run.
.include ../ip/ribvane.sp
* LP: 1 = low-power mode (deck parameter lp, 0 by default); it rises with the supply
.param lp=0
Vlp lp 0 pwl(0 0 10u {lp*vdd})
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpd pd 0 0
Vsrc src 0 0.3
Rsrc src inp 10k
Xdut vdd 0 inp out out pd t5 t4 t3 t2 t1 t0 lp ribvane
Vt5 t5 0 pwl(0 0 10u {vdd})
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
.control
save i(vdd) v(out)
tran 20n 40u
meas tran iavg avg i(vdd) from=30u to=40u
let idd_ua = -iavg*1e6
print idd_ua
.endc
.end
