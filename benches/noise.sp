* noise: input-referred noise density of the follower at 10 kHz, from .noise (the default solver:
* KLU breaks .noise). INP is fed through the DAC's 10 kOhm, made noiseless so that en_nv is the
* buffer's own noise; 10 kOhm || 30 pF on OUT.
.include ../ip/ribvane.sp
* LP: 1 = low-power mode (deck parameter lp, 0 by default)
.param lp=0
Vlp lp 0 {lp*vdd}
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vsrc src 0 dc 0.3 ac 1
Rsrc src inp 10k noisy=0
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
* The sweep starts on 10 kHz, so its first point is the figure (meas does not read noise plots).
noise v(out) vsrc dec 10 10k 100k
setplot noise1
let en_nv = inoise_spectrum[0]*1e9
print frequency[0] en_nv
.endc
.end
