* trimdac: the trim's offset at all 64 codes
.include ../ip/ribvane.sp
* mode and supply
* lp = 1 runs the sweep in low-power mode.
.param lp=0
Vlp lp 0 {lp*vdd}
Vdd vdd 0 {vdd}
Vpd pd 0 0
* the follower at 0.3 V
* The DAC's 10 kOhm source and 10 kOhm on OUT, as at the trim.
Vsrc src 0 0.3
Rsrc src inp 10k
Xdut vdd 0 inp out out pd t5 t4 t3 t2 t1 t0 lp ribvane
RL out 0 10k
* trim code
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
* Tight tolerances: the steps are about 0.3 mV.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
let vs = @vdd[dc]
* Each op starts a new plot, so the modes are kept as variables.
let lpnow = @vlp[dc]/vs
let lpo = (1 - lpnow)*vs
set lpother = "$&lpo"
set lpmode = "$&lpnow"
set prev = 0
set havep = 0
set maxstep = 0
set dead = 0
foreach sign 0 1
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let m = 31 - $k
    if $sign = 1
      let m = $k
    end
    let b4 = floor(m/16)
    let b3 = floor((m - 16*b4)/8)
    let b2 = floor((m - 16*b4 - 8*b3)/4)
    let b1 = floor((m - 16*b4 - 8*b3 - 4*b2)/2)
    let b0 = m - 16*b4 - 8*b3 - 4*b2 - 2*b1
    let v5 = $sign*vs
    let v4 = b4*vs
    let v3 = b3*vs
    let v2 = b2*vs
    let v1 = b1*vs
    let v0 = b0*vs
    alter vt5 dc = $&v5
    alter vt4 dc = $&v4
    alter vt3 dc = $&v3
    alter vt2 dc = $&v2
    alter vt1 dc = $&v1
    alter vt0 dc = $&v0
    op
    let off = (v(out) - v(inp))*1e6
    let vrb = v(vdd) - v(xdut.xbias.sp)
    if vrb < 0.055
      set dead = 1
    end
    echo "code sign=$sign mag=$&m offset $&off uV"
    if $sign = 0
      if m = 31
        set offm31 = "$&off"
      end
      if m = 0
        set offm0 = "$&off"
      end
      if m = 16
        set offm16 = "$&off"
      end
      if m = 15
        set offm15 = "$&off"
      end
      if m = 8
        set offm8 = "$&off"
      end
      if m = 7
        set offm7 = "$&off"
      end
    else
      if m = 0
        set offp0 = "$&off"
      end
      if m = 31
        set offp31 = "$&off"
      end
      if m = 16
        set offp16 = "$&off"
      end
      if m = 15
        set offp15 = "$&off"
      end
      if m = 8
        set offp8 = "$&off"
      end
      if m = 7
        set offp7 = "$&off"
      end
    end
    if $havep = 1
      let d = abs(off - $prev)
      if d > $maxstep
        set maxstep = "$&d"
      end
    end
    set prev = "$&off"
    set havep = 1
  end
end
* the other mode
* The four end codes again, for lsb_ratio = LSB_LP / LSB_FS, a ratio of the spans +31 to -31.
alter vlp dc = $lpother
foreach sc 0 1 2 3
  let v5 = 0
  let vm = vs
  if $sc = 1
    let vm = 0
  end
  if $sc = 2
    let vm = 0
  end
  if $sc > 1
    let v5 = vs
  end
  alter vt5 dc = $&v5
  alter vt4 dc = $&vm
  alter vt3 dc = $&vm
  alter vt2 dc = $&vm
  alter vt1 dc = $&vm
  alter vt0 dc = $&vm
  op
  let off = (v(out) - v(inp))*1e6
  let vrb = v(vdd) - v(xdut.xbias.sp)
  if vrb < 0.055
    set dead = 1
  end
  set o$sc = "$&off"
end
let span_this = $offp31 - $offm31
let span_other = $o3 - $o0
echo "other mode: -31 $o0 uV, -0 $o1 uV, +0 $o2 uV, +31 $o3 uV"
let lsb_ratio = span_other/span_this
if $lpmode > 0.5
  let lsb_ratio = span_this/span_other
end
let rp = ($offp31 - $offp0)/1e3
let rm = ($offm0 - $offm31)/1e3
let range_mv = rp
if rm < rp
  let range_mv = rm
end
* the carries in the sweep's mode, in LSB of their own sign (a span over 31)
let lsbp = ($offp31 - $offp0)/31
let lsbm = ($offm0 - $offm31)/31
let carry15_lsb = ($offp16 - $offp15)/lsbp
let carry7_lsb = ($offp8 - $offp7)/lsbp
let carry15_minus_lsb = ($offm15 - $offm16)/lsbm
let carry7_minus_lsb = ($offm7 - $offm8)/lsbm
let lsb_plus_uv = lsbp
let lsb_minus_uv = lsbm
echo "lsb_plus_uv = $&lsb_plus_uv"
echo "lsb_minus_uv = $&lsb_minus_uv"
echo "carry15_lsb = $&carry15_lsb"
echo "carry7_lsb = $&carry7_lsb"
echo "carry15_minus_lsb = $&carry15_minus_lsb"
echo "carry7_minus_lsb = $&carry7_minus_lsb"
echo "range_plus_mv = $&rp"
echo "range_minus_mv = $&rm"
if $dead = 0
  echo "range_mv = $&range_mv"
  echo "step_uv = $maxstep"
  echo "lsb_ratio = $&lsb_ratio"
else
  echo "range_mv = nan"
  echo "step_uv = nan"
  echo "lsb_ratio = nan"
  echo "the reference was not running at some code (I*RB under 55 mV)"
end
.endc
.end
