* follow: the buffer follows a staircase
.include ../ip/ribvane.sp
* mode pin: lp = 1 is low-power; it rises with the supply
.param lp=0
Vlp lp 0 pwl(0 0 10u {lp*vdd})
* supply ramp, PD released at 15 us
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpd pd 0 pwl(0 0 10u {vdd} 15u {vdd} 15.01u 0)
* staircase 0.1 to 0.5 V through the DAC's 10 kOhm
Vsrc src 0 pwl(0 0.1 25u 0.1 25.01u 0.2 30u 0.2 30.01u 0.3 35u 0.3 35.01u 0.4 40u 0.4 40.01u 0.5 45u 0.5)
Rsrc src inp 10k
* the buffer as a follower, its load
Xdut vdd 0 inp out out pd t5 t4 t3 t2 t1 t0 lp ribvane
RL out 0 10k
CL out 0 30p
* mid-code: TRIM5 rises with the supply
Vt5 t5 0 pwl(0 0 10u {vdd})
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
.option reltol=1e-5
.control
* run the staircase
save v(out) v(inp)
tran 5n 45u
let e = v(out) - v(inp)
* read the error at the end of each step
meas tran e1 find e at=24.99u
meas tran e2 find e at=29.99u
meas tran e3 find e at=34.99u
meas tran e4 find e at=39.99u
meas tran e5 find e at=44.99u
* print the largest
let errs = abs(vector(5))
let errs[0] = abs(e1)
let errs[1] = abs(e2)
let errs[2] = abs(e3)
let errs[3] = abs(e4)
let errs[4] = abs(e5)
let err_uv = maximum(errs)*1e6
print err_uv
.endc
.end
