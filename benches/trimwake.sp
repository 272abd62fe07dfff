* trimwake: the trim DAC's wake-up. The whole buffer at full-scale code +31 (the largest trim current)
* follows 0.3 V through the DAC's 10 kOhm onto 10 kOhm || 30 pF; PD is held high from the start and
* released at 2 us. wake_us is the time from the release until OUT stays within 0.2 mV (2 % of the
* trim's 10 mV range) of its value 58 us later, when the DAC's gate line GD has long settled.
.include ../ip/ribvane.sp
* LP: 1 = low-power mode (deck parameter lp, 0 by default)
.param lp=0
Vlp lp 0 {lp*vdd}
Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Vsrc src 0 0.3
Rsrc src inp 10k
Xdut vdd 0 inp out out pd t5 t4 t3 t2 t1 t0 lp ribvane
RL out 0 10k
CL out 0 30p
Vt5 t5 0 {vdd}
Vt4 t4 0 {vdd}
Vt3 t3 0 {vdd}
Vt2 t2 0 {vdd}
Vt1 t1 0 {vdd}
Vt0 t0 0 {vdd}
.option reltol=1e-5
.control
save v(out)
tran 10n 60u
meas tran ofinal avg v(out) from=58u to=60u
let e = abs(v(out) - ofinal)
meas tran tlast when e=2e-4 cross=last
let wake_us = (tlast - 2.01e-6)*1e6
print wake_us
.endc
.end
