* ac: loop gain of the follower
.include ../ip/ribvane.sp
.param cload=30p
* mode pin: lp = 1 is low-power
.param lp=0
Vlp lp 0 {lp*vdd}
* supply and power-down
Vdd vdd 0 {vdd}
Vpd pd 0 0
* source through the DAC's 10 kOhm
Vsrc src 0 0.3
Rsrc src inp 10k
* the buffer
Xdut vdd 0 inp inn out pd t5 t4 t3 t2 t1 t0 lp ribvane
* break the loop between OUT and INN
* INN is a MOS gate, so the source sees an open circuit on one side and OUT's low impedance on
* the other: T = -v(out)/v(inn) is the loop gain, and the DC point is the closed loop's.
Vinj inn out dc 0 ac 1
* load on the pin
RL out 0 10k
CL out 0 {cload}
* trim pins, mid-code to start
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
.control
* worst figures so far
set gworst = 1e9
set uworst = 1e9
set pworst = 1e9
set gmworst = 1e9
let vs = @vdd[dc]
* codes: 0 = mid-code (100000), 1 = +31 (111111), 2 = -31 (011111)
foreach code 0 1 2
  if $code = 0
    let s5 = 1
    let mag = 0
  end
  if $code = 1
    let s5 = 1
    let mag = 1
  end
  if $code = 2
    let s5 = 0
    let mag = 1
  end
* set the trim pins
  let v5 = s5*vs
  let vm = mag*vs
  alter vt5 dc = $&v5
  alter vt4 dc = $&vm
  alter vt3 dc = $&vm
  alter vt2 dc = $&vm
  alter vt1 dc = $&vm
  alter vt0 dc = $&vm
* run each output level
  foreach vin 0.1 0.3 0.5
    alter vsrc dc = $vin
    ac dec 40 0.1 1e9
* read gain, UGB and phase margin
    let lg = -v(out)/v(inn)
    let tdb = db(lg)
    let tph = cph(lg)*180/pi
    meas ac g0 find tdb at=0.1
    meas ac fu when tdb=0
    meas ac phu find tph when tdb=0
* read the second stage's gain (R8)
    let a2db = db(v(out)/v(xdut.a))
    meas ac a2 find a2db at=0.1
* read how far GP follows A (R15)
    let gpadc = mag(v(xdut.xcore.gp)/v(xdut.a))
    meas ac gpa find gpadc at=0.1
* find the gain margin (R13)
* f180 stays -1 when the phase of T stays above -180 deg up to 1 GHz; the case then prints none.
    let f180 = -1
    meas ac f180 when tph=-180
    set gmtext = "none"
    if f180 > 0
      meas ac gmar find tdb at=$&f180
      let gmpos = -gmar
      set gmtext = "$&gmpos"
      if gmpos < $gmworst
        set gmworst = "$&gmpos"
      end
    end
    let fumhz = fu/1e6
    let pm = 180 + phu
    echo "case $code vin=$vin: gain $&g0 dB (second stage $&a2 dB, v(GP)/v(A) $&gpa), ugb $&fumhz MHz, pm $&pm deg, gain margin in dB (none: phase above -180 deg to 1 GHz) $gmtext"
* write the curve of mid-code, 0.3 V for the datasheet
    if $code = 0
      if $vin = 0.3
        set wr_singlescale
        set wr_vecnames
        wrdata loopgain.dat tdb tph
      end
    end
* keep the worst of each
    if g0 < $gworst
      set gworst = "$&g0"
    end
    if fumhz < $uworst
      set uworst = "$&fumhz"
    end
    if pm < $pworst
      set pworst = "$&pm"
    end
  end
end
* print the figures
echo "gain_db = $gworst"
echo "ugb_mhz = $uworst"
echo "pm_deg = $pworst"
if $gmworst < 1e9
  echo "gm_db = $gmworst"
else
  echo "gain margin: the phase of T does not reach -180 deg below 1 GHz in any case"
end
.endc
.end
