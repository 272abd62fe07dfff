* wake: how cleanly the pin wakes
.include ../ip/ribvane.sp
.param cload=30p
* mode pin: lp = 1 is low-power; it rises with the supply
.param lp=0
Vlp lp 0 pwl(0 0 10u {lp*vdd})
* supply ramp; PD released at 15 us
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpd pd 0 pwl(0 0 10u {vdd} 15u {vdd} 15.01u 0)
* 0.1 V, where a jump is largest against the target
Vsrc src 0 0.1
* xup wakes during the supply ramp (PD low)
Rsup src inup 10k
Xup vdd 0 inup outup outup 0 t5 0 0 0 0 0 lp ribvane
RLup outup 0 10k
CLup outup 0 {cload}
* xpd wakes from power-down
Rspd src inpd 10k
Xpd vdd 0 inpd outpd outpd pd t5 0 0 0 0 0 lp ribvane
RLpd outpd 0 10k
CLpd outpd 0 {cload}
* mid-code: TRIM5 rises with the supply
Vt5 t5 0 pwl(0 0 10u {vdd})
.option reltol=1e-5
.control
* run both copies
save v(outup) v(outpd)
tran 5n 40u
* read the final values and the extremes
meas tran fup find v(outup) at=39.9u
meas tran fpd find v(outpd) at=39.9u
meas tran hiup max v(outup) from=0 to=39.9u
meas tran loup min v(outup) from=0 to=39.9u
meas tran hipd max v(outpd) from=15u to=39.9u
meas tran lopd min v(outpd) from=15u to=39.9u
* take the largest excursion outside 0 V .. final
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
* print wake_mv only if both copies woke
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
