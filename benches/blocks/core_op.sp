* core_op: rv_core's operating points
.include ../../ip/ribvane.sp
* LP: 1 = low-power mode (deck parameter lp, 0 by default)
.param lp=0
Vlp lp 0 {lp*vdd}
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vsrc src 0 0.3
Rsrc src inp 10k
Xdut vdd 0 inp out out pd t5 t4 t3 t2 t1 t0 lp ribvane
RL out 0 10k
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
.control
set kmin = 1e9
set kmax = 0
set nworst = 1e9
set pworst = 1e9
set iabw = 0
set gpaw = 1e9
set legw = 1e9
set swmax = 0
let vs = @vdd[dc]
foreach vin 0.1 0.3 0.5
  alter vsrc dc = $vin
  op
  let iq = abs(@m.xdut.xcore.xoutput.xmn.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
  let gmn = @m.xdut.xcore.xoutput.xmn.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
  let gmp = @m.xdut.xcore.xoutput.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
  let ifn = abs(@m.xdut.xcore.xclassab.xmfn.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
  let ifp = abs(@m.xdut.xcore.xclassab.xmfp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  let itw = abs(@m.xdut.xcore.xclassab.xmt2c.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  let iab = (ifn + ifp - itw)*1e3
  let mtcm = (v(xdut.xcore.xclassab.tc) - v(xdut.xcore.gp) - abs(@m.xdut.xcore.xclassab.xmtc.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - 0.05)*1e3
  let mtm = (vs - v(xdut.xcore.xclassab.tc) - abs(@m.xdut.xcore.xclassab.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
  let gtg = @m.xdut.xcore.xcomp.xmtn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xcore.xcomp.xmtp.msky130_fd_pr__pfet_01v8_lvt[gds]
  let rc = 1/gtg
  let k = rc*(gmn + gmp)*1e-3
  let va = v(xdut.a)
  let vgp = v(xdut.xcore.gp)
  let nm = (vs - v(xdut.xcore.xclassab.vbn) - abs(@m.xdut.xcore.xclassab.xmtn.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - 0.07)*1e3
  let pm = (v(xdut.xcore.xclassab.vbp) - abs(@m.xdut.xcore.xclassab.xmsp.msky130_fd_pr__nfet_01v8_lvt[vdsat]) - 0.07)*1e3
  let mtn = @m.xdut.xcore.xclassab.xmtn.msky130_fd_pr__pfet_01v8_lvt[id]
  let msp = @m.xdut.xcore.xclassab.xmsp.msky130_fd_pr__nfet_01v8_lvt[id]
  let mr = @m.xdut.xcore.xcomp.xmr.msky130_fd_pr__pfet_01v8_lvt[id]
  let mfk = @m.xdut.xcore.xclassab.xmfk.msky130_fd_pr__nfet_01v8_lvt[id]
  let mfl = @m.xdut.xcore.xclassab.xmfl.msky130_fd_pr__nfet_01v8_lvt[id]
  let imt = abs(@m.xdut.xcore.xclassab.xmt.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  let itn = abs(mtn)*1e6
  let isp = abs(msp)*1e6
  let imr = abs(mr)*1e6
  let imf = abs(mfk + mfl)*1e6
  let vpf = (vs - v(xdut.xcore.pf))*1e3
  let vbn = v(xdut.xcore.xclassab.vbn)
  let vbp = v(xdut.xcore.xclassab.vbp)
  let vg = v(xdut.xcore.xcomp.vg)
  let vpfn = v(xdut.xcore.pf)
  let mk1 = (vs - vbn - abs(@m.xdut.xcore.xclassab.xmtn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
  let mk2 = (vbp - abs(@m.xdut.xcore.xclassab.xmsp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
  let mk3 = (vs - vg - abs(@m.xdut.xcore.xcomp.xmr.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
  let mk4 = (vpfn - abs(@m.xdut.xcore.xclassab.xmfk.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
  let ml4 = (v(xdut.xcore.xclassab.fl) - abs(@m.xdut.xcore.xclassab.xmfl.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
  let sw4 = (vpfn - v(xdut.xcore.xclassab.fl))*1e3
  set pfv = "$&vpf"
  let lpv = v(lp)
  echo "OUT $vin V: VBN $&vbn V, VBP $&vbp V, VG $&vg V, PF $&vpfn V"
  echo "OUT $vin V: legs MTN $&itn uA, MSP $&isp uA, MR $&imr uA, PF's feed $&imf uA, MT $&imt uA, V_SG of PF $&vpf mV"
  echo "OUT $vin V: V_DS - V_DSAT: MTN $&mk1, MSP $&mk2, MR $&mk3, the feed's kept legs $&mk4 mV"
  let lw = min(min(mk1, mk2), min(mk3, mk4))
  if lpv < 0.9
    echo "OUT $vin V: cut legs' V_DS - V_DSAT: feed $&ml4 mV; switch drop $&sw4 mV"
    let lw = min(lw, ml4)
    let swm = abs(sw4)
    if swm > $swmax
      set swmax = "$&swm"
    end
  else
    let lk4 = abs(mfl)*1e9
    echo "OUT $vin V: cut legs pass $&lk4 nA"
  end
  if lw < $legw
    set legw = "$&lw"
  end
  echo "OUT $vin V: Iq $&iq uA, V(A) $&va V, V(GP) $&vgp V, gm_outN $&gmn mS, gm_outP $&gmp mS, floating N $&ifn uA, P $&ifp uA, top - twin $&iab nA, Rc $&rc ohm, k $&k, MTC margin $&mtcm mV, MT V_SD - V_DSAT $&mtm mV"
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
echo "iab_na = $iabw"
echo "legs_margin_mv = $legw"
echo "switch_drop_mv = $swmax"
echo "pf_vsg_mv = $pfv"
echo "gpa_min = $gpaw"
echo "k_min = $kmin"
echo "k_max = $kmax"
echo "nstack_margin_mv = $nworst"
echo "pstack_margin_mv = $pworst"
.endc
.end
