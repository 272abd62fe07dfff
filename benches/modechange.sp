* modechange: the power mode changed while the buffer runs. Three copies of the buffer follow 0.3 V
* through the DAC's 10 kOhm onto 10 kOhm || 30 pF, at mid-code (xc0), +31 (xcp) and -31 (xcm): the
* full-scale codes carry the trim DAC's largest current, whose gate line settles slowest. They start
* from a 10 us supply ramp at full speed; LP rises at 20 us (10 ns edge) and falls at 35 us.
* For each copy and each edge: the level before the edge (read 0.1 us before it) and the final level
* (read 0.1 us before the next edge or the end, 14.9 us after the edge); the excursion is the largest
* distance of OUT outside the band between those two levels, and the settling time the time from the
* edge until OUT stays within 0.3 mV of its final level (0 if it never leaves that band).
* mode_mv and mode_us are the worst over the six cases (row mode_change_glitch, mode_change_settle).
.include ../ip/ribvane.sp
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpd pd 0 0
Vlp lp 0 pwl(0 0 20u 0 20.01u {vdd} 35u {vdd} 35.01u 0)
Vsrc src 0 0.3
Vhi hi 0 pwl(0 0 10u {vdd})
Rs0 src in0 10k
Xc0 vdd 0 in0 o0 o0 pd hi 0 0 0 0 0 lp ribvane
RL0 o0 0 10k
CL0 o0 0 30p
Rsp src inp 10k
Xcp vdd 0 inp op op pd hi hi hi hi hi hi lp ribvane
RLp op 0 10k
CLp op 0 30p
Rsm src inm 10k
Xcm vdd 0 inm om om pd 0 hi hi hi hi hi lp ribvane
RLm om 0 10k
CLm om 0 30p
.option reltol=1e-5
.control
save v(o0) v(op) v(om)
tran 10n 50u
set mworst = 0
set tworst = 0
foreach node o0 op om
  meas tran b1 find v($node) at=19.9u
  meas tran f1 find v($node) at=34.9u
  meas tran f2 find v($node) at=49.9u
  meas tran hi1 max v($node) from=20u to=34.9u
  meas tran lo1 min v($node) from=20u to=34.9u
  meas tran hi2 max v($node) from=35u to=49.9u
  meas tran lo2 min v($node) from=35u to=49.9u
  let e1 = abs(v($node) - f1)
  let e2 = abs(v($node) - f2)
  let t1 = -1
  meas tran t1 when e1=0.3m cross=last from=20u to=34.9u
  let t2 = -1
  meas tran t2 when e2=0.3m cross=last from=35u to=49.9u
  let top1 = b1
  let bot1 = f1
  if f1 > b1
    let top1 = f1
    let bot1 = b1
  end
  let top2 = f1
  let bot2 = f2
  if f2 > f1
    let top2 = f2
    let bot2 = f1
  end
  let x1 = 0
  if hi1 - top1 > x1
    let x1 = hi1 - top1
  end
  if bot1 - lo1 > x1
    let x1 = bot1 - lo1
  end
  let x2 = 0
  if hi2 - top2 > x2
    let x2 = hi2 - top2
  end
  if bot2 - lo2 > x2
    let x2 = bot2 - lo2
  end
  let s1 = 0
  if t1 > 0
    let s1 = (t1 - 20.01u)*1e6
  end
  let s2 = 0
  if t2 > 0
    let s2 = (t2 - 35.01u)*1e6
  end
  let x1mv = x1*1e3
  let x2mv = x2*1e3
  let d1uv = (f1 - b1)*1e6
  let d2uv = (f2 - f1)*1e6
  echo "$node: to low power: excursion $&x1mv mV, settled in $&s1 us, level moved $&d1uv uV; to full speed: excursion $&x2mv mV, settled in $&s2 us, level moved $&d2uv uV"
  if x1mv > $mworst
    set mworst = "$&x1mv"
  end
  if x2mv > $mworst
    set mworst = "$&x2mv"
  end
  if s1 > $tworst
    set tworst = "$&s1"
  end
  if s2 > $tworst
    set tworst = "$&s2"
  end
end
echo "mode_mv = $mworst"
echo "mode_us = $tworst"
.endc
.end
