* step: follower step of the source from 0.1 to 0.5 V and back, with 10 ns edges, through the
* DAC's 10 kOhm, onto 10 kOhm || 30 pF. settle_ns is the time from the input's rising edge until OUT
* stays within 0.1 % of the 0.4 V step (0.4 mV) of its own final value; settle_fall_ns is the same
* for the falling edge (printed, no row). The buffer starts from a 10 us supply ramp.
* After the figures are printed, v(out) and v(inp) from 39.5 us to the end (both edges) are written
* to step.dat in the run's folder, for the datasheet's curve; the figures do not read it.
.include ../ip/ribvane.sp
.param cload=30p
* LP: 1 = low-power mode (deck parameter lp, 0 by default); it rises with the supply
.param lp=0
Vlp lp 0 pwl(0 0 10u {lp*vdd})
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpd pd 0 0
Vsrc src 0 pwl(0 0.1 40u 0.1 40.01u 0.5 50u 0.5 50.01u 0.1 60u 0.1)
Rsrc src inp 10k
Xdut vdd 0 inp out out pd t5 t4 t3 t2 t1 t0 lp ribvane
RL out 0 10k
CL out 0 {cload}
* mid-code
Vt5 t5 0 pwl(0 0 10u {vdd})
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
.option reltol=1e-5
.control
save v(out) v(inp)
tran 2n 60u 0 2n
meas tran vhigh find v(out) at=49.99u
meas tran vlow find v(out) at=59.99u
let erise = abs(v(out) - vhigh)
let efall = abs(v(out) - vlow)
meas tran trise when erise=0.4m cross=last from=40u to=49.99u
meas tran tfall when efall=0.4m cross=last from=50u to=59.99u
let settle_ns = (trise - 40u)*1e9
let settle_fall_ns = (tfall - 50u)*1e9
print settle_ns settle_fall_ns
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
