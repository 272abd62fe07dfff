* psrr: supply rejection of the follower at 10 kHz: a 1 V AC signal on VDD, the input source quiet,
* psrr_db = -20 log10 |v(out)/v(vdd)| (the follower's signal gain is one). 10 kOhm source,
* 10 kOhm || 30 pF on OUT, mid-code.
.include ../ip/ribvane.sp
* LP: 1 = low-power mode (deck parameter lp, 0 by default)
.param lp=0
Vlp lp 0 {lp*vdd}
Vdd vdd 0 dc {vdd} ac 1
Vpd pd 0 0
Vsrc src 0 0.3
Rsrc src inp 10k
Xdut vdd 0 inp out out pd t5 t4 t3 t2 t1 t0 lp ribvane
RL out 0 10k
CL out 0 30p
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
.control
ac dec 20 1k 100k
let r = db(v(out))
meas ac rdb find r at=10k
let psrr_db = -rdb
print psrr_db
.endc
.end
