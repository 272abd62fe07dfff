* mode_lines: bias and gate lines at a change of mode
.include ../../ip/ribvane.sp
.param cload=30p
* --- the follower at code +31, LP raised at 20 us and lowered at 35 us ---
Vdd vdd 0 pwl(0 0 10u {vdd})
Vhi hi 0 pwl(0 0 10u {vdd})
Vlp lp 0 pwl(0 0 20u 0 20.01u {vdd} 35u {vdd} 35.01u 0)
Vsrc src 0 0.3
Rs src inp 10k
Xdut vdd 0 inp out out 0 hi hi hi hi hi hi lp ribvane
RL out 0 10k
CL out 0 {cload}
.option reltol=1e-5
.control
save v(vdd) v(out) v(xdut.pb) v(xdut.nb) v(xdut.xinput.xdac.gd) v(xdut.xcore.pf) v(xdut.lpm) v(xdut.lpmb) v(xdut.lps)
tran 2n 50u
set lines = ( xdut.pb xdut.nb xdut.xinput.xdac.gd xdut.xcore.pf )
set short = ( pb nb gd pf )
let k = 0
foreach line $lines
  let k = k + 1
  set kk = "$&k"
  set s = $short[$kk]
  * measure each line's largest move and its shift at both edges
  meas tran b1 find v($line) at=19.9u
  meas tran f1 find v($line) at=34.9u
  meas tran f2 find v($line) at=49.9u
  let d1 = abs(v($line) - b1)
  let d2 = abs(v($line) - f1)
  meas tran m1 max d1 from=20u to=25u
  meas tran m2 max d2 from=35u to=40u
  let mv = m1*1e3
  if m2 > m1
    let mv = m2*1e3
  end
  let sh1 = (f1 - b1)*1e3
  let sh2 = (f2 - f1)*1e3
  echo "$s: largest move $&mv mV, shift $&sh1 mV to low power and $&sh2 mV back"
  echo "$s""_move_mv = $&mv"
  * time PF's settling: 1/e of its change to the new level, each edge
  if $kk = 4
    let e1 = abs(v($line) - f1)
    let e2 = abs(v($line) - f2)
    let c1 = 0.368*abs(f1 - b1)
    let c2 = 0.368*abs(f2 - f1)
    meas tran r1 when e1=c1 cross=last from=20.01u to=34.9u
    meas tran r2 when e2=c2 cross=last from=35.01u to=49.9u
    let tau1 = (r1 - 20.01u)*1e6
    let tau2 = (r2 - 35.01u)*1e6
    let taupf = tau1
    if tau2 > tau1
      let taupf = tau2
    end
    echo "pf: 1/e of the shift in $&tau1 us to low power and $&tau2 us back"
    echo "pf_tau_us = $&taupf"
  end
end
* time the mode lines: 10 to 90 % edges and their skew at half supply
meas tran vs find v(vdd) at=19u
let vlo = 0.1*vs
let vhi = 0.9*vs
let vmid = 0.5*vs
meas tran m10 when v(xdut.lpm)=$&vlo rise=1 from=19u
meas tran m90 when v(xdut.lpm)=$&vhi rise=1 from=19u
meas tran b90 when v(xdut.lpmb)=$&vhi fall=1 from=19u
meas tran b10 when v(xdut.lpmb)=$&vlo fall=1 from=19u
meas tran mh when v(xdut.lpm)=$&vmid rise=1 from=19u
meas tran bh when v(xdut.lpmb)=$&vmid fall=1 from=19u
let lpm_edge_ns = (m90 - m10)*1e9
let lpmb_edge_ns = (b10 - b90)*1e9
let skew_ns = abs(mh - bh)*1e9
print lpm_edge_ns lpmb_edge_ns skew_ns
* time the way back: LPM and LPS fall, LPMB rises
* LPM must cross half supply before LPMB (lead_ns > 0), so that the DAC's dump switches open
* before its bit switches close.
meas tran n90 when v(xdut.lpm)=$&vhi fall=1 from=34u
meas tran n10 when v(xdut.lpm)=$&vlo fall=1 from=34u
meas tran nh when v(xdut.lpm)=$&vmid fall=1 from=34u
meas tran s90 when v(xdut.lps)=$&vhi fall=1 from=34u
meas tran s10 when v(xdut.lps)=$&vlo fall=1 from=34u
meas tran p10 when v(xdut.lpmb)=$&vlo rise=1 from=34u
meas tran p90 when v(xdut.lpmb)=$&vhi rise=1 from=34u
meas tran ph when v(xdut.lpmb)=$&vmid rise=1 from=34u
let lpm_fall_ns = (n10 - n90)*1e9
let lps_fall_ns = (s10 - s90)*1e9
let lpmb_rise_ns = (p90 - p10)*1e9
let lead_ns = (ph - nh)*1e9
print lpm_fall_ns lps_fall_ns lpmb_rise_ns lead_ns
.endc
.end
