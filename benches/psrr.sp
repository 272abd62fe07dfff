* psrr: supply rejection at 10 kHz
.include ../ip/ribvane.sp
* mode pin: lp = 1 is low-power
.param lp=0
Vlp lp 0 {lp*vdd}
* 1 V of AC on the supply, power-down off
Vdd vdd 0 dc {vdd} ac 1
Vpd pd 0 0
* quiet source, 0.3 V through the DAC's 10 kOhm
Vsrc src 0 0.3
Rsrc src inp 10k
* the buffer as a follower, its load
Xdut vdd 0 inp out out pd t5 t4 t3 t2 t1 t0 lp ribvane
RL out 0 10k
CL out 0 30p
* mid-code
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
.control
* run the AC sweep
ac dec 20 1k 100k
* read the rejection at 10 kHz
let r = db(v(out))
meas ac rdb find r at=10k
let psrr_db = -rdb
print psrr_db
.endc
.end
