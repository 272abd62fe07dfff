* modechange: the power mode changed at any time
.include ../ip/ribvane.sp
.param cload=30p
* --- supply, mode and power-down ---
* LP high during the ramp (3 to 6 us), raised and lowered while running (16, 24 us), raised in
* power-down (33 us, released at 36 us), lowered during the wake-up sequence (46.3 us, 0.3 us after
* the release at 46 us).
Vdd vdd 0 pwl(0 0 10u {vdd})
Vhi hi 0 pwl(0 0 10u {vdd})
Vlp lp 0 pwl(0 0 3u 0 3.01u {vdd} 6u {vdd} 6.01u 0 16u 0 16.01u {vdd} 24u {vdd} 24.01u 0 33u 0 33.01u {vdd} 46.3u {vdd} 46.31u 0)
* The twins' LP makes no change during a wake: low through the ramp, high from 16 to 40 us, so
* each twin wakes in the mode its copy ends in.
Vlpt lpt 0 pwl(0 0 16u 0 16.01u {vdd} 40u {vdd} 40.01u 0)
Vpd pd 0 pwl(0 0 31u 0 31.01u {vdd} 36u {vdd} 36.01u 0 42u 0 42.01u {vdd} 46u {vdd} 46.01u 0)
Vsrc src 0 0.3
* --- three followers: mid-code, +31 and -31 ---
Rs0 src in0 10k
Xc0 vdd 0 in0 o0 o0 pd hi 0 0 0 0 0 lp ribvane
RL0 o0 0 10k
CL0 o0 0 {cload}
Rsp src inp 10k
Xcp vdd 0 inp op op pd hi hi hi hi hi hi lp ribvane
RLp op 0 10k
CLp op 0 {cload}
Rsm src inm 10k
Xcm vdd 0 inm om om pd 0 hi hi hi hi hi lp ribvane
RLm om 0 10k
CLm om 0 {cload}
* --- their twins, on the twins' LP ---
Rt0 src it0 10k
Xt0 vdd 0 it0 t0 t0 pd hi 0 0 0 0 0 lpt ribvane
RLt0 t0 0 10k
CLt0 t0 0 {cload}
Rtp src itp 10k
Xtp vdd 0 itp tp tp pd hi hi hi hi hi hi lpt ribvane
RLtp tp 0 10k
CLtp tp 0 {cload}
Rtm src itm 10k
Xtm vdd 0 itm tm tm pd 0 hi hi hi hi hi lpt ribvane
RLtm tm 0 10k
CLtm tm 0 {cload}
.option reltol=1e-4 interp
.control
save v(o0) v(op) v(om) v(t0) v(tp) v(tm)
tran 20n 56u
set mworst = 0
set tworst = 0
* Each event: the time its level before is read (tb), the watch's start (ts), the end of the
* event from which settling is timed (te: the LP edge, the ramp's end or the PD release) and the
* time its final level is read (tf, 0.1 us before the next event). Before a wake the pin is off, at 0 V.
set names = ( ramp run_up run_down pd_up wake_down )
set tbs = ( 0 15.9u 23.9u 32.9u 45.9u )
set tss = ( 0 16u 24u 33u 46u )
set tes = ( 10u 16.01u 24.01u 36.01u 46.31u )
set tfs = ( 15.9u 23.9u 30.9u 41.9u 55.9u )
set twins = ( t0 tp tm )
let n = 0
foreach node o0 op om
  let n = n + 1
  set nn = "$&n"
  set twin = $twins[$nn]
  let k = 0
  foreach name $names
    let k = k + 1
    set kk = "$&k"
    set tb = $tbs[$kk]
    set ts = $tss[$kk]
    set te = $tes[$kk]
    set tf = $tfs[$kk]
    * measure the levels and the excursion outside the band between them
    meas tran vb find v($node) at=$tb
    meas tran vf find v($node) at=$tf
    meas tran vhi max v($node) from=$ts to=$tf
    meas tran vlo min v($node) from=$ts to=$tf
    let top = vf
    let bot = vb
    if vb > vf
      let top = vb
      let bot = vf
    end
    let x = 0
    if vhi - top > x
      let x = vhi - top
    end
    if bot - vlo > x
      let x = bot - vlo
    end
    * A wake's own excursion is the wake rows' (wake_glitch): for the ramp, power-down and wake-up
    * events the figure is what the change of mode adds to it, the excursion outside the same band
    * less its twin's, which wakes with no change of mode.
    if $kk = 1 or $kk = 4 or $kk = 5
      meas tran whi max v($twin) from=$ts to=$tf
      meas tran wlo min v($twin) from=$ts to=$tf
      let xt = 0
      if whi - top > xt
        let xt = whi - top
      end
      if bot - wlo > xt
        let xt = bot - wlo
      end
      let xtmv = xt*1e3
      let xomv = x*1e3
      echo "$node $name: excursion $&xomv mV, its twin's $&xtmv mV"
      let x = x - xt
      if x < 0
        let x = 0
      end
    end
    * time the settling from the event's end
    let e = abs(v($node) - vf)
    let tset = -1
    meas tran tset when e=0.3m cross=last from=$ts to=$tf
    let s = 0
    if tset > $te
      let s = (tset - $te)*1e6
    end
    let xmv = x*1e3
    let duv = (vf - vb)*1e6
    echo "$node $name: excursion $&xmv mV, settled in $&s us, level moved $&duv uV"
    if xmv > $mworst
      set mworst = "$&xmv"
    end
    if s > $tworst
      set tworst = "$&s"
    end
  end
end
echo "mode_mv = $mworst"
echo "mode_us = $tworst"
.endc
.end
