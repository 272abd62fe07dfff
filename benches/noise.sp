* noise: input noise at 10 kHz
.include ../ip/ribvane.sp
* mode pin: lp = 1 is low-power
.param lp=0
Vlp lp 0 {lp*vdd}
* supply, power-down off
Vdd vdd 0 {vdd}
Vpd pd 0 0
* 0.3 V through the DAC's 10 kOhm
* The source resistor is noiseless, so that en_nv is the buffer's own noise.
Vsrc src 0 dc 0.3 ac 1
Rsrc src inp 10k noisy=0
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
* run .noise from 10 kHz
* The sweep starts on 10 kHz, so its first point is the figure: meas does not read noise plots.
* It runs on the default solver, since KLU breaks .noise.
noise v(out) vsrc dec 10 10k 100k
* read the input-referred density
setplot noise1
let en_nv = inoise_spectrum[0]*1e9
print frequency[0] en_nv
.endc
.end
