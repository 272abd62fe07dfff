* wake: how cleanly the pin wakes. Two copies of the buffer follow 0.1 V (the lowest level, where a
* wake-up jump is largest against the target) through the DAC's 10 kOhm onto 10 kOhm || {cload}, at
* mid-code, each on a supply that ramps from 0 to {vdd} in 10 us:
*   xup  PD = 0 throughout: the buffer wakes during the supply ramp;
*   xpd  PD = 1 through the ramp, released at 15 us: the buffer wakes from power-down.
* With the output off, the pin rests at 0 V on its 10 kOhm, so a clean wake moves OUT from 0 V to
* its final value (read at 39.9 us) without leaving that band. wake_up_mv (from 0 s) and wake_pd_mv
* (from the release) are the largest excursions of OUT outside the band, above the final value or
* below 0 V, until 39.9 us; wake_mv is the larger of the two. A buffer that does not wake has no
* excursion to show: wake_mv gets no value unless both final values lie within 10 mV of 0.1 V.
.include ../ip/ribvane.sp
.param cload=30p
* LP: 1 = low-power mode (deck parameter lp, 0 by default); it rises with the supply
.param lp=0
Vlp lp 0 pwl(0 0 10u {lp*vdd})
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpd pd 0 pwl(0 0 10u {vdd} 15u {vdd} 15.01u 0)
Vsrc src 0 0.1
Rsup src inup 10k
Xup vdd 0 inup outup outup 0 t5 0 0 0 0 0 lp ribvane
RLup outup 0 10k
CLup outup 0 {cload}
Rspd src inpd 10k
Xpd vdd 0 inpd outpd outpd pd t5 0 0 0 0 0 lp ribvane
RLpd outpd 0 10k
CLpd outpd 0 {cload}
* mid-code: TRIM5 rises with the supply
Vt5 t5 0 pwl(0 0 10u {vdd})
.option reltol=1e-5
.control
save v(outup) v(outpd)
tran 5n 40u
meas tran fup find v(outup) at=39.9u
meas tran fpd find v(outpd) at=39.9u
meas tran hiup max v(outup) from=0 to=39.9u
meas tran loup min v(outup) from=0 to=39.9u
meas tran hipd max v(outpd) from=15u to=39.9u
meas tran lopd min v(outpd) from=15u to=39.9u
let up_hi = hiup - fup
let up_lo = -loup
let pd_hi = hipd - fpd
let pd_lo = -lopd
let wake_up_mv = 0
if up_hi > wake_up_mv
  let wake_up_mv = up_hi
end
if up_lo > wake_up_mv
  let wake_up_mv = up_lo
end
let wake_pd_mv = 0
if pd_hi > wake_pd_mv
  let wake_pd_mv = pd_hi
end
if pd_lo > wake_pd_mv
  let wake_pd_mv = pd_lo
end
let wake_up_mv = wake_up_mv*1e3
let wake_pd_mv = wake_pd_mv*1e3
let wake_mv = wake_up_mv
if wake_pd_mv > wake_mv
  let wake_mv = wake_pd_mv
end
let final_up_mv = fup*1e3
let final_pd_mv = fpd*1e3
print final_up_mv final_pd_mv wake_up_mv wake_pd_mv
let woke = 1
if abs(final_up_mv - 100) > 10
  let woke = 0
end
if abs(final_pd_mv - 100) > 10
  let woke = 0
end
if woke > 0
  print wake_mv
else
  echo "OUT did not reach 0.1 V within 10 mV in both copies: wake_mv has no value"
end
.endc
.end
