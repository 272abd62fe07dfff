* idd: supply current, no load
.include ../ip/ribvane.sp
* mode pin: lp = 1 is low-power; it rises with the supply
.param lp=0
Vlp lp 0 pwl(0 0 10u {lp*vdd})
* supply ramp, power-down off
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpd pd 0 0
* 0.3 V through the DAC's 10 kOhm
Vsrc src 0 0.3
Rsrc src inp 10k
* the buffer as a follower, no load
Xdut vdd 0 inp out out pd t5 t4 t3 t2 t1 t0 lp ribvane
* mid-code: TRIM5 rises with the supply
Vt5 t5 0 pwl(0 0 10u {vdd})
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
.control
* run 40 us from the ramp
* The self-biased reference is started from a supply ramp: an operating point
* is not trusted to find it running.
save i(vdd) v(out)
tran 20n 40u
* average the last 10 us
meas tran iavg avg i(vdd) from=30u to=40u
let idd_ua = -iavg*1e6
print idd_ua
.endc
.end
