* core_op: rv_core's own bench (class-AB control, output stage, compensation network). The whole
* buffer is its fixture, closed as a follower through the DAC's 10 kOhm, 10 kOhm on OUT, mid-code.
* Operating points at OUT = 0.1, 0.3 and 0.5 V; per level it prints the output stage's quiescent
* current, V(A) and V(GP), gm of both output devices, the floating pair's currents, and
* k = Rc * (gm_outN + gm_outP), with Rc the transmission gate's channel resistance at V_DS = 0
* (1 / (gds of its two halves)); the plan asks k >= 1.5 at every corner and a spread of at most 2 : 1 (R9, R13); and the DC
* current that the class-AB branch puts into node A (floating pair in, sink out): only mismatch
* should land there (R3), and the worst |i_ab| over the levels is printed as iab_na.
* Headroom of the translinear stacks (two V_GS and one V_DSAT within VDD - 70 mV), met when not negative:
*   nstack_margin_mv = VDD - V(VBN) - V_SDSAT(MTN) - 70 mV; pstack_margin_mv = V(VBP) - V_DSAT(MSP) - 70 mV.
* v(GP)/v(A): how far GP follows A, from a 1 mV step of INP around each level (R15; at least 0.8).
* MTC margin: V_SD(MTC) - V_DSAT(MTC) - 50 mV, and MT's V_SD - V_DSAT (R14): the top source and its
* cascode saturated. The top source's current less its twin's is what lands on A (R3, R14).
* Device quantities are read from the schematic (with an extracted core: signoff sim --schematic).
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
echo "gpa_min = $gpaw"
echo "k_min = $kmin"
echo "k_max = $kmax"
echo "nstack_margin_mv = $nworst"
echo "pstack_margin_mv = $pworst"
.endc
.end
