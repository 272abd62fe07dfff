* step: follower step, 0.1 to 0.5 V and back
.include ../ip/ribvane.sp
.param cload=30p
* mode pin: lp = 1 is low-power; it rises with the supply
.param lp=0
Vlp lp 0 pwl(0 0 10u {lp*vdd})
* supply ramp, power-down off
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpd pd 0 0
* step 0.1 to 0.5 V and back through the DAC's 10 kOhm
Vsrc src 0 pwl(0 0.1 40u 0.1 40.01u 0.5 50u 0.5 50.01u 0.1 60u 0.1)
Rsrc src inp 10k
* the buffer as a follower, its load
Xdut vdd 0 inp out out pd t5 t4 t3 t2 t1 t0 lp ribvane
RL out 0 10k
CL out 0 {cload}
* mid-code: TRIM5 rises with the supply
Vt5 t5 0 pwl(0 0 10u {vdd})
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
.option reltol=1e-5
.control
* run both edges
save v(out) v(inp)
tran 2n 60u 0 2n
* time each edge to 0.4 mV of its final value
meas tran vhigh find v(out) at=49.99u
meas tran vlow find v(out) at=59.99u
let erise = abs(v(out) - vhigh)
let efall = abs(v(out) - vlow)
meas tran trise when erise=0.4m cross=last from=40u to=49.99u
meas tran tfall when efall=0.4m cross=last from=50u to=59.99u
let settle_ns = (trise - 40u)*1e9
let settle_fall_ns = (tfall - 50u)*1e9
print settle_ns settle_fall_ns
* write the window from 39.5 us for the datasheet
* A slice of a vector keeps the whole time scale, and wrdata then refuses it:
* the sliced time becomes the scale, after the figures are printed.
let early = time lt 39.5u
let n0 = mean(early)*length(early)
let nend = length(time) - 1
let tw = time[n0,nend]
let outw = v(out)[n0,nend]
let inpw = v(inp)[n0,nend]
setscale tw
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata step.dat outw inpw
.endc
.end
