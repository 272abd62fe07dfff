* trimwake: the trim DAC's wake-up
.include ../ip/ribvane.sp
* mode pin: lp = 1 is low-power
.param lp=0
Vlp lp 0 {lp*vdd}
* supply, PD released at 2 us
Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
* 0.3 V through the DAC's 10 kOhm
Vsrc src 0 0.3
Rsrc src inp 10k
* the buffer as a follower, its load
Xdut vdd 0 inp out out pd t5 t4 t3 t2 t1 t0 lp ribvane
RL out 0 10k
CL out 0 30p
* code +31, the largest trim current
Vt5 t5 0 {vdd}
Vt4 t4 0 {vdd}
Vt3 t3 0 {vdd}
Vt2 t2 0 {vdd}
Vt1 t1 0 {vdd}
Vt0 t0 0 {vdd}
.option reltol=1e-5
.control
* run 60 us
save v(out)
tran 10n 60u
* time OUT to 0.2 mV of its final value
* The final value is read from 58 us, when the gate line GD has long settled.
meas tran ofinal avg v(out) from=58u to=60u
let e = abs(v(out) - ofinal)
meas tran tlast when e=2e-4 cross=last
let wake_us = (tlast - 2.01e-6)*1e6
print wake_us
.endc
.end
