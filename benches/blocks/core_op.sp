* core_op: rv_core's operating points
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
* worst figures so far
set kmin = 1e9
set kmax = 0
set nworst = 1e9
set pworst = 1e9
set iabw = 0
set gpaw = 1e9
let vs = @vdd[dc]
* solve each output level
foreach vin 0.1 0.3 0.5
  alter vsrc dc = $vin
  op
* read the devices
* Device quantities are read from the schematic: with an extracted core,
* run signoff sim --schematic.
  let iq = abs(@m.xdut.xcore.xoutput.xmn.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
  let gmn = @m.xdut.xcore.xoutput.xmn.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
  let gmp = @m.xdut.xcore.xoutput.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
  let ifn = abs(@m.xdut.xcore.xclassab.xmfn.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
  let ifp = abs(@m.xdut.xcore.xclassab.xmfp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  let itw = abs(@m.xdut.xcore.xclassab.xmt2c.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
* take the top source less its twin (R3, R14)
  let iab = (ifn + ifp - itw)*1e3
* compute MTC's margin and MT's V_SD - V_DSAT (R14)
  let mtcm = (v(xdut.xcore.xclassab.tc) - v(xdut.xcore.gp) - abs(@m.xdut.xcore.xclassab.xmtc.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - 0.05)*1e3
  let mtm = (vs - v(xdut.xcore.xclassab.tc) - abs(@m.xdut.xcore.xclassab.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
* compute k = Rc * gm_out (R9, R13)
  let gtg = @m.xdut.xcore.xcomp.xmtn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xcore.xcomp.xmtp.msky130_fd_pr__pfet_01v8_lvt[gds]
  let rc = 1/gtg
  let k = rc*(gmn + gmp)*1e-3
  let va = v(xdut.a)
  let vgp = v(xdut.xcore.gp)
* compute the stacks' headroom
  let nm = (vs - v(xdut.xcore.xclassab.vbn) - abs(@m.xdut.xcore.xclassab.xmtn.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - 0.07)*1e3
  let pm = (v(xdut.xcore.xclassab.vbp) - abs(@m.xdut.xcore.xclassab.xmsp.msky130_fd_pr__nfet_01v8_lvt[vdsat]) - 0.07)*1e3
  echo "OUT $vin V: Iq $&iq uA, V(A) $&va V, V(GP) $&vgp V, gm_outN $&gmn mS, gm_outP $&gmp mS, floating N $&ifn uA, P $&ifp uA, top - twin $&iab nA, Rc $&rc ohm, k $&k, MTC margin $&mtcm mV, MT V_SD - V_DSAT $&mtm mV"
* keep the worst of each
  if k < $kmin
    set kmin = "$&k"
  end
  if k > $kmax
    set kmax = "$&k"
  end
  if nm < $nworst
    set nworst = "$&nm"
  end
  if pm < $pworst
    set pworst = "$&pm"
  end
  if abs(iab) > $iabw
    let iabm = abs(iab)
    set iabw = "$&iabm"
  end
* step INP by 1 mV for v(GP)/v(A) (R15)
  set va0 = "$&va"
  set vgp0 = "$&vgp"
  let vin2 = $vin + 0.001
  alter vsrc dc = $&vin2
  op
  let gpa = (v(xdut.xcore.gp) - $vgp0)/(v(xdut.a) - $va0)
  echo "OUT $vin V: v(GP)/v(A) $&gpa"
  if gpa < $gpaw
    set gpaw = "$&gpa"
  end
  alter vsrc dc = $vin
end
* print the worst figures
echo "iab_na = $iabw"
echo "gpa_min = $gpaw"
echo "k_min = $kmin"
echo "k_max = $kmax"
echo "nstack_margin_mv = $nworst"
echo "pstack_margin_mv = $pworst"
.endc
.end
