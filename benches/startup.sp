* startup: reference start-up and power-down
.include ../ip/ribvane.sp
* mode pins: lp = 1 is low-power; each rises with its supply
.param lp=0
Vlp lp 0 pwl(0 0 10u {lp*vdd})
Vlp1 lp1 0 pwl(0 0 1u {lp*vdd})
* slow copy: 10 us ramp, PD high from 40 to 80 us
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpd pd 0 pwl(0 0 40u 0 40.01u {vdd} 80u {vdd} 80.01u 0)
* 0.3 V through the DAC's 10 kOhm
Vsrc src 0 0.3
Rsrc src inp 10k
Xdut vdd 0 inp out out pd t5 t4 t3 t2 t1 t0 lp ribvane
* force OUT to 0.3 V, 0 V and VDD through 10 kOhm
Vforce force 0 pwl(0 0.3 50u 0.3 50.01u 0 60u 0 60.01u {vdd} 70u {vdd} 70.01u 0.3)
RF force out 10k
CL out 0 30p
* mid-code: TRIM5 rises with the supply
Vt5 t5 0 pwl(0 0 10u {vdd})
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
* fast copy: 1 us ramp, PD low, the same code
Vdd1 vdd1 0 pwl(0 0 1u {vdd})
Rsrc1 src inp1 10k
Xdut1 vdd1 0 inp1 out1 out1 0 vdd1 0 0 0 0 0 lp1 ribvane
RL1 src out1 10k
CL1 out1 0 30p
.control
* run both copies
save v(vdd) v(xdut.xbias.sp) i(vdd) i(vforce) v(vdd1) v(xdut1.xbias.sp)
tran 10n 120u
* read the reference as I*RB
* I*RB is what the loop holds, 110 mV at tt: under 55 mV the reference is dead.
let vrb = v(vdd) - v(xdut.xbias.sp)
meas tran vrb_run find vrb at=39.9u
meas tran vrb_end find vrb at=119.9u
meas tran vrb_pd find vrb at=79.9u
* 1 nV in each denominator keeps a dead reference (vrb near 0) from dividing by zero
let esup = abs(vrb - vrb_run)/(abs(vrb_run) + 1e-9)
let epd = abs(vrb - vrb_end)/(abs(vrb_end) + 1e-9)
* time each start-up to 2 %
meas tran tsup when esup=0.02 cross=last from=0 to=39.9u
let vrb1 = v(vdd1) - v(xdut1.xbias.sp)
meas tran vrb1_run find vrb1 at=39.9u
let esup1 = abs(vrb1 - vrb1_run)/(abs(vrb1_run) + 1e-9)
meas tran tsup1 when esup1=0.02 cross=last from=0 to=39.9u
* tpd stays -1 when vrb never leaves its band after 40 us, as when PD does nothing (may_fail).
let tpd = -1
meas tran tpd when epd=0.02 cross=last from=40.1u to=119.9u
* read the currents in power-down
meas tran ipd avg i(vdd) from=45u to=50u
meas tran io0 avg i(vforce) from=55u to=60u
meas tran iovdd avg i(vforce) from=65u to=70u
let idd_pd_ua = abs(ipd)*1e6
let iout_pd0_ua = abs(io0)*1e6
let iout_pdvdd_ua = abs(iovdd)*1e6
let iout_pd_ua = iout_pd0_ua
if iout_pdvdd_ua > iout_pd0_ua
  let iout_pd_ua = iout_pdvdd_ua
end
* print the levels and currents
let vrb_mv = vrb_run*1e3
let vrb_pd_mv = vrb_pd*1e3
let vrb1_mv = vrb1_run*1e3
print vrb_mv vrb1_mv vrb_pd_mv idd_pd_ua iout_pd0_ua iout_pdvdd_ua iout_pd_ua
* each start-up time from the end of its own ramp (0 if the reference settled before the ramp ended)
let sup10 = tsup*1e6 - 10
if sup10 < 0
  let sup10 = 0
end
let sup1 = tsup1*1e6 - 1
if sup1 < 0
  let sup1 = 0
end
let sup = sup10
if sup1 > sup10
  let sup = sup1
end
let pdt = tpd*1e6 - 80
if pdt < 0
  let pdt = 0
end
* give start-up times only to a live reference
set supgood = 1
if vrb_run < 0.055
  set supgood = 0
  echo "no start-up time: after the 10 us ramp the reference settled at $&vrb_mv mV across RB, under half its 110 mV design value"
end
if vrb1_run < 0.055
  set supgood = 0
  echo "no start-up time: after the 1 us ramp the reference settled at $&vrb1_mv mV across RB, under half its 110 mV design value"
end
if $supgood = 1
  echo "supply10_us = $&sup10"
  echo "supply1_us = $&sup1"
  echo "supply_us = $&sup"
else
  echo "supply_us = nan"
end
* pd_us only when the power-down did its job and the reference came back
set pdgood = 1
if vrb_end < 0.055
  set pdgood = 0
end
if idd_pd_ua > 1
  set pdgood = 0
end
if iout_pd0_ua > 1
  set pdgood = 0
end
if iout_pdvdd_ua > 1
  set pdgood = 0
end
if vrb_pd > 0.1*vrb_run
  set pdgood = 0
end
if tpd < 0
  set pdgood = 0
end
if $pdgood = 1
  echo "pd_us = $&pdt"
else
  echo "pd_us = nan"
  echo "no power-down release time: the reference is dead after release, or power-down left current flowing"
end
.endc
.end
