* pdpulse: short PD pulses while running
.include ../ip/ribvane.sp
.param cload=30p
* source level: 0.3 V, or 0.1 V where a jump is largest against the target
.param inp=0.3
* mode pin: lp = 1 is low-power; it rises with the supply
.param lp=0
Vlp lp 0 pwl(0 0 10u {lp*vdd})
Vdd vdd 0 pwl(0 0 10u {vdd})
* --- PD pulses, one every tp from t0 ---
* PD comes from a logic output: 1 ns edges through 500 Ohm. Each line is one pulse, its width at half
* supply given by its third time; the pulses rise at on(0), on(1) and so on.
.param t0=20u tp=6u tr=1n npulse=64
.func on(k) {t0 + k*tp}
* the control section reads the sweep's times and its count of pulses from these
.csparam t0={t0}
.csparam tp={tp}
.csparam npulse={npulse}
Vpd pds 0 pwl(0 0
+ {on(0)} 0 {on(0)+tr} {vdd} {on(0)+2n} {vdd} {on(0)+2n+tr} 0
+ {on(1)} 0 {on(1)+tr} {vdd} {on(1)+4n} {vdd} {on(1)+4n+tr} 0
+ {on(2)} 0 {on(2)+tr} {vdd} {on(2)+6n} {vdd} {on(2)+6n+tr} 0
+ {on(3)} 0 {on(3)+tr} {vdd} {on(3)+8n} {vdd} {on(3)+8n+tr} 0
+ {on(4)} 0 {on(4)+tr} {vdd} {on(4)+10n} {vdd} {on(4)+10n+tr} 0
+ {on(5)} 0 {on(5)+tr} {vdd} {on(5)+11n} {vdd} {on(5)+11n+tr} 0
+ {on(6)} 0 {on(6)+tr} {vdd} {on(6)+12n} {vdd} {on(6)+12n+tr} 0
+ {on(7)} 0 {on(7)+tr} {vdd} {on(7)+13n} {vdd} {on(7)+13n+tr} 0
+ {on(8)} 0 {on(8)+tr} {vdd} {on(8)+14n} {vdd} {on(8)+14n+tr} 0
+ {on(9)} 0 {on(9)+tr} {vdd} {on(9)+15n} {vdd} {on(9)+15n+tr} 0
+ {on(10)} 0 {on(10)+tr} {vdd} {on(10)+16n} {vdd} {on(10)+16n+tr} 0
+ {on(11)} 0 {on(11)+tr} {vdd} {on(11)+17n} {vdd} {on(11)+17n+tr} 0
+ {on(12)} 0 {on(12)+tr} {vdd} {on(12)+18n} {vdd} {on(12)+18n+tr} 0
+ {on(13)} 0 {on(13)+tr} {vdd} {on(13)+19n} {vdd} {on(13)+19n+tr} 0
+ {on(14)} 0 {on(14)+tr} {vdd} {on(14)+20n} {vdd} {on(14)+20n+tr} 0
+ {on(15)} 0 {on(15)+tr} {vdd} {on(15)+21n} {vdd} {on(15)+21n+tr} 0
+ {on(16)} 0 {on(16)+tr} {vdd} {on(16)+22n} {vdd} {on(16)+22n+tr} 0
+ {on(17)} 0 {on(17)+tr} {vdd} {on(17)+23n} {vdd} {on(17)+23n+tr} 0
+ {on(18)} 0 {on(18)+tr} {vdd} {on(18)+24n} {vdd} {on(18)+24n+tr} 0
+ {on(19)} 0 {on(19)+tr} {vdd} {on(19)+25n} {vdd} {on(19)+25n+tr} 0
+ {on(20)} 0 {on(20)+tr} {vdd} {on(20)+26n} {vdd} {on(20)+26n+tr} 0
+ {on(21)} 0 {on(21)+tr} {vdd} {on(21)+27n} {vdd} {on(21)+27n+tr} 0
+ {on(22)} 0 {on(22)+tr} {vdd} {on(22)+28n} {vdd} {on(22)+28n+tr} 0
+ {on(23)} 0 {on(23)+tr} {vdd} {on(23)+29n} {vdd} {on(23)+29n+tr} 0
+ {on(24)} 0 {on(24)+tr} {vdd} {on(24)+30n} {vdd} {on(24)+30n+tr} 0
+ {on(25)} 0 {on(25)+tr} {vdd} {on(25)+31n} {vdd} {on(25)+31n+tr} 0
+ {on(26)} 0 {on(26)+tr} {vdd} {on(26)+32n} {vdd} {on(26)+32n+tr} 0
+ {on(27)} 0 {on(27)+tr} {vdd} {on(27)+33n} {vdd} {on(27)+33n+tr} 0
+ {on(28)} 0 {on(28)+tr} {vdd} {on(28)+34n} {vdd} {on(28)+34n+tr} 0
+ {on(29)} 0 {on(29)+tr} {vdd} {on(29)+35n} {vdd} {on(29)+35n+tr} 0
+ {on(30)} 0 {on(30)+tr} {vdd} {on(30)+36n} {vdd} {on(30)+36n+tr} 0
+ {on(31)} 0 {on(31)+tr} {vdd} {on(31)+37n} {vdd} {on(31)+37n+tr} 0
+ {on(32)} 0 {on(32)+tr} {vdd} {on(32)+38n} {vdd} {on(32)+38n+tr} 0
+ {on(33)} 0 {on(33)+tr} {vdd} {on(33)+39n} {vdd} {on(33)+39n+tr} 0
+ {on(34)} 0 {on(34)+tr} {vdd} {on(34)+40n} {vdd} {on(34)+40n+tr} 0
+ {on(35)} 0 {on(35)+tr} {vdd} {on(35)+41n} {vdd} {on(35)+41n+tr} 0
+ {on(36)} 0 {on(36)+tr} {vdd} {on(36)+42n} {vdd} {on(36)+42n+tr} 0
+ {on(37)} 0 {on(37)+tr} {vdd} {on(37)+43n} {vdd} {on(37)+43n+tr} 0
+ {on(38)} 0 {on(38)+tr} {vdd} {on(38)+44n} {vdd} {on(38)+44n+tr} 0
+ {on(39)} 0 {on(39)+tr} {vdd} {on(39)+45n} {vdd} {on(39)+45n+tr} 0
+ {on(40)} 0 {on(40)+tr} {vdd} {on(40)+46n} {vdd} {on(40)+46n+tr} 0
+ {on(41)} 0 {on(41)+tr} {vdd} {on(41)+47n} {vdd} {on(41)+47n+tr} 0
+ {on(42)} 0 {on(42)+tr} {vdd} {on(42)+48n} {vdd} {on(42)+48n+tr} 0
+ {on(43)} 0 {on(43)+tr} {vdd} {on(43)+49n} {vdd} {on(43)+49n+tr} 0
+ {on(44)} 0 {on(44)+tr} {vdd} {on(44)+50n} {vdd} {on(44)+50n+tr} 0
+ {on(45)} 0 {on(45)+tr} {vdd} {on(45)+51n} {vdd} {on(45)+51n+tr} 0
+ {on(46)} 0 {on(46)+tr} {vdd} {on(46)+52n} {vdd} {on(46)+52n+tr} 0
+ {on(47)} 0 {on(47)+tr} {vdd} {on(47)+53n} {vdd} {on(47)+53n+tr} 0
+ {on(48)} 0 {on(48)+tr} {vdd} {on(48)+54n} {vdd} {on(48)+54n+tr} 0
+ {on(49)} 0 {on(49)+tr} {vdd} {on(49)+55n} {vdd} {on(49)+55n+tr} 0
+ {on(50)} 0 {on(50)+tr} {vdd} {on(50)+56n} {vdd} {on(50)+56n+tr} 0
+ {on(51)} 0 {on(51)+tr} {vdd} {on(51)+57n} {vdd} {on(51)+57n+tr} 0
+ {on(52)} 0 {on(52)+tr} {vdd} {on(52)+58n} {vdd} {on(52)+58n+tr} 0
+ {on(53)} 0 {on(53)+tr} {vdd} {on(53)+59n} {vdd} {on(53)+59n+tr} 0
+ {on(54)} 0 {on(54)+tr} {vdd} {on(54)+60n} {vdd} {on(54)+60n+tr} 0
+ {on(55)} 0 {on(55)+tr} {vdd} {on(55)+70n} {vdd} {on(55)+70n+tr} 0
+ {on(56)} 0 {on(56)+tr} {vdd} {on(56)+80n} {vdd} {on(56)+80n+tr} 0
+ {on(57)} 0 {on(57)+tr} {vdd} {on(57)+100n} {vdd} {on(57)+100n+tr} 0
+ {on(58)} 0 {on(58)+tr} {vdd} {on(58)+150n} {vdd} {on(58)+150n+tr} 0
+ {on(59)} 0 {on(59)+tr} {vdd} {on(59)+200n} {vdd} {on(59)+200n+tr} 0
+ {on(60)} 0 {on(60)+tr} {vdd} {on(60)+300n} {vdd} {on(60)+300n+tr} 0
+ {on(61)} 0 {on(61)+tr} {vdd} {on(61)+500n} {vdd} {on(61)+500n+tr} 0
+ {on(62)} 0 {on(62)+tr} {vdd} {on(62)+1u} {vdd} {on(62)+1u+tr} 0
+ {on(63)} 0 {on(63)+tr} {vdd} {on(63)+2u} {vdd} {on(63)+2u+tr} 0 )
Rpd pds pd 500
* --- the follower: source through 10 kOhm, 10 kOhm || 30 pF on the pin, mid-code ---
Vsrc src 0 {inp}
Rsrc src in 10k
Xdut vdd 0 in out out pd t5 0 0 0 0 0 lp ribvane
RL out 0 10k
CL out 0 {cload}
Vt5 t5 0 pwl(0 0 10u {vdd})
.option reltol=1e-4
.control
* run the sweep: npulse pulses, one every tp, the first at t0
let tstop = t0 + npulse*tp
save v(vdd) v(pd) v(out) v(src) v(xdut.xbias.sp)
tran 10n $&tstop
* read the reference as I*RB, as the startup bench does
let vrb = v(vdd) - v(xdut.xbias.sp)
let tref = t0 - 0.1u
meas tran vrb_ref find vrb at=$&tref
meas tran out_ref find v(out) at=$&tref
meas tran src_ref find v(src) at=$&tref
meas tran vdd_end find v(vdd) at=$&tref
let e = abs(vrb - vrb_ref)/(abs(vrb_ref) + 1e-9)
let half = vdd_end/2
let vrb_mv = vrb_ref*1e3
let out_mv = out_ref*1e3
print vrb_mv out_mv
* A dead reference before the first pulse leaves nothing to time.
if vrb_ref < 0.055
  echo "the reference is dead before the first pulse ($&vrb_mv mV across RB): no pulse_us"
  quit 1
end
if abs(out_ref - src_ref) > 0.01
  echo "OUT is not at its input before the first pulse ($&out_mv mV): no pulse_us"
  quit 1
end
* time each pulse: its width at PD, the bias's return and the pin's excursion
let worst_us = 0
let worst_mv = 0
let worst_us_ns = 0
let worst_mv_ns = 0
let unbacked = 0
let worst_end_mv = 0
set before = ""
let k = 1
while k <= npulse
  let tr_k = -1
  let tf_k = -1
  meas tran tr_k when v(pd)=$&half rise=$&k
  meas tran tf_k when v(pd)=$&half fall=$&k
  if tr_k < 0 | tf_k < tr_k
    echo "pulse $&k not found on PD: no pulse_us"
    quit 1
  end
  let width_ns = (tf_k - tr_k)*1e9
  * the window ends 20 ns before the next pulse rises
  let tend = t0 + k*tp - 20n
  let tw = tend - tf_k
  meas tran e_end find e at=$&tend
  if e_end > 0.02
    let back_us = tw*1e6
    let unbacked = unbacked + 1
    set note = "not back within the window: a lower bound"
  else
    let tl = -1
    meas tran tl when e=0.02 cross=last from=$&tf_k to=$&tend
    let back_us = 0
    if tl > tf_k
      let back_us = (tl - tf_k)*1e6
    end
    set note = ""
  end
  * the pin's excursion outside the band from 0 V to its level before the sweep
  meas tran ohi max v(out) from=$&tr_k to=$&tend
  meas tran olo min v(out) from=$&tr_k to=$&tend
  let exc_mv = 0
  if ohi - out_ref > exc_mv
    let exc_mv = ohi - out_ref
  end
  if -olo > exc_mv
    let exc_mv = -olo
  end
  let exc_mv = exc_mv*1e3
  * the pin's distance from its level at the window's end
  meas tran o_end find v(out) at=$&tend
  let end_mv = abs(o_end - out_ref)*1e3
  echo "pulse $&k: $&width_ns ns at PD, bias back $&back_us us after PD falls $note, OUT outside 0 .. its level by $&exc_mv mV, $&end_mv mV from its level at the window's end $before"
  set before = ""
  if e_end > 0.02
    set before = "(the bias was not back before this pulse)"
  end
  if end_mv > worst_end_mv
    let worst_end_mv = end_mv
  end
  if back_us > worst_us
    let worst_us = back_us
    let worst_us_ns = width_ns
  end
  if exc_mv > worst_mv
    let worst_mv = exc_mv
    let worst_mv_ns = width_ns
  end
  let k = k + 1
end
* No pulse may follow the last one: the list above and npulse must agree.
meas tran pd_after max v(pd) from=$&tend to=$&tstop
if pd_after > half
  echo "PD pulses after the last timed one: the deck's pulse list and npulse disagree"
  quit 1
end
echo "worst bias return after a pulse of $&worst_us_ns ns; worst pin excursion after a pulse of $&worst_mv_ns ns"
if unbacked > 0
  echo "$&unbacked pulses left the bias out of its band at the end of their window: their times are lower bounds"
end
print worst_us_ns worst_mv_ns
let pulse_us = worst_us
let pulse_mv = worst_mv
let pulse_end_mv = worst_end_mv
print pulse_us pulse_mv pulse_end_mv
.endc
.end
