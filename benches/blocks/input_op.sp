* input_op: rv_input's operating points
.include ../../ip/ribvane.sp
* mode pin: lp = 1 is low-power
.param lp=0
Vlp lp 0 {lp*vdd}
* supply, power-down off
Vdd vdd 0 {vdd}
Vpd pd 0 0
* source through the DAC's 10 kOhm
Vsrc src 0 0.3
Rsrc src inp 10k
* the buffer as a follower, 10 kOhm on OUT
Xdut vdd 0 inp out out pd t5 t4 t3 t2 t1 t0 lp ribvane
RL out 0 10k
* mid-code
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
.control
* worst margins so far
set tworst = 1e9
set pworst = 1e9
let vs = @vdd[dc]
* solve each input level
foreach vin 0.1 0.3 0.5
  alter vsrc dc = $vin
  op
* read the devices
  let itail = (abs(@m.xdut.xinput.xmtk.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xinput.xmtl.msky130_fd_pr__pfet_01v8_lvt[id]))*1e6
  let gm1 = @m.xdut.xinput.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
  let vdt = abs(@m.xdut.xinput.xmtk.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let vd1 = abs(@m.xdut.xinput.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let va = v(xdut.a)
  let vd3 = v(xdut.d3)
* compute the headroom margins
  let tm = (vs - v(xdut.xinput.s) - vdt - 0.05)*1e3
  let pm = (v(xdut.xinput.s) - v(xdut.xinput.x4) - vd1 - 0.05)*1e3
  let vx = v(xdut.xinput.x4)
  let ldm = (vx - abs(@m.xdut.xinput.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]) - 0.05)*1e3
  let cm = (va - vx - abs(@m.xdut.xinput.xmc4.msky130_fd_pr__nfet_01v8_lvt[vdsat]) - 0.05)*1e3
  let gm3 = @m.xdut.xinput.xm4.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
  let il = abs(@m.xdut.xinput.xm4.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
  let vrb = (v(vdd) - v(xdut.xbias.sp))*1e3
* print the level, keep the worst
  echo "INP $vin V: tail $&itail uA, gm1 $&gm1 uS, V(A) $&va V, V(D3) $&vd3 V, tail margin $&tm mV, pair margin $&pm mV, V(X) $&vx V, load margin $&ldm mV, cascode margin $&cm mV, load $&il uA gm3 $&gm3 uS, I*RB $&vrb mV"
  if tm < $tworst
    set tworst = "$&tm"
  end
  if pm < $pworst
    set pworst = "$&pm"
  end
end
* print the worst margins
echo "tail_margin_mv = $tworst"
echo "pair_margin_mv = $pworst"
.endc
.end
