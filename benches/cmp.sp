sukdecade cmp/cmpn: 1 mV decisions, hold through reset, overrange at the rail, power, offset, kick on VOUT, wrong decisions over many strobes

* ---- include ----
* (models, .temp, param vdd and the cells cmp and cmpn are supplied by signoff)

* ---- options ----
.options savecurrents=0 method=gear
* 1 mV decisions under strobe kicks of hundreds of mV inside the cells: the
* default reltol (1e-3) is too coarse
.options reltol=1e-4

* ---- parameters ----
* strobe: 250 kHz, high 20 ns (as clkgen makes it); cycle k starts at tk = 1u + k*4u
.param tper=4u tw=20n
.param vthr=0.26 vovr=1.15
* cycle by cycle input of each comparator (k = 0..5):
*  k0 ref-1m (sets q = 0)   k1 ref+1m (q rises)   k2 ref-1m (q falls)
*  k3 ref+1m, stepped at t3+20n to the far low end (q must hold 1 until t4)
*  k4 ref-1m, stepped at t4+20n to the far high end (q must hold 0 until t5)
*  k5 (cmpn only matters) input at the rail: q must rise
.param t1={1u+tper} t2={1u+2*tper} t3={1u+3*tper} t4={1u+4*tper} t5={1u+5*tper}

* ---- force ----
VDDP vddp 0 {vdd}
VDDN vddn 0 {vdd}
VSS vss 0 0
VSTRB strb 0 pulse(0 {vdd} 1u 1n 1n {tw} {tper})
VINN innp 0 {vthr}
VINNN innn 0 {vovr}
VINP inpp 0 pwl(0 {vthr-1m} {t1-1u} {vthr-1m} {t1-1u+1n} {vthr+1m} {t2-1u} {vthr+1m} {t2-1u+1n} {vthr-1m}
+ {t3-1u} {vthr-1m} {t3-1u+1n} {vthr+1m} {t3+20n} {vthr+1m} {t3+21n} 0.15
+ {t4-1u} 0.15 {t4-1u+1n} {vthr-1m} {t4+20n} {vthr-1m} {t4+21n} 1.0 {t5+1u} 1.0)
VINPN inpn 0 pwl(0 {vovr-1m} {t1-1u} {vovr-1m} {t1-1u+1n} {vovr+1m} {t2-1u} {vovr+1m} {t2-1u+1n} {vovr-1m}
+ {t3-1u} {vovr-1m} {t3-1u+1n} {vovr+1m} {t3+20n} {vovr+1m} {t3+21n} 0.8
+ {t4-1u} 0.8 {t4-1u+1n} {vovr-1m} {t4+20n} {vovr-1m} {t4+21n} {vdd} {t5+1u} {vdd})

* VOUT as the comparators see it (scamp's output at nanosecond time scales):
* the ideal source behind 1 kohm into 1 pF. The reference (inn) is ideal.
RVP inpp vop 1k
CVP vop 0 1p
RVN inpn von 1k
CVN von 0 1p
* shared VOUT, as in the system: one 1 pF node carries the three comparators'
* inp (cmp on VTHR, cmpn on VOVR, and fine mode's cmpf, a cmp on VTHF).
* Its source visits both thresholds: k0 vthr-1m, k1 vthr+1m, k2 vovr-1m,
* k3 vovr+1m, k4 0.15 V, k5 the rail (steps 1 us before each strobe)
VSH insh 0 pwl(0 {vthr-1m} {t1-1u} {vthr-1m} {t1-1u+1n} {vthr+1m} {t2-1u} {vthr+1m} {t2-1u+1n} {vovr-1m}
+ {t3-1u} {vovr-1m} {t3-1u+1n} {vovr+1m} {t4-1u} {vovr+1m} {t4-1u+1n} 0.15
+ {t5-1u} 0.15 {t5-1u+1n} {vdd} {t5+1u} {vdd})
RVS insh vos 1k
CVS vos 0 1p
VDDS vdds 0 {vdd}

* ---- DUT ----
XCP vop innp strb qp vddp vss cmp
XCN von innn strb qn vddn vss cmpn
XCPS vos innp strb qps vdds vss cmp
XCNS vos innn strb qns vdds vss cmpn
XCFS vos innf strb qfs vdds vss cmp
VINNF innf 0 0.39
* load: a logic input and some wire
CQP qp 0 5f
CQN qn 0 5f
CQPS qps 0 5f
CQNS qns 0 5f
CQFS qfs 0 5f

* ---- control ----
.control
set num_threads=1
save strb qp qn qps qns inpp inpn vop von insh vos vddp vddn i(vddp) i(vddn)
tran 5n 22u
let half = v(vddp)[0]/2
let hi = 0.9*v(vddp)[0]
let lo = 0.1*v(vddp)[0]
let tw = 20e-9
let tk = vector(6)*4e-6 + 1e-6
* measures are vector expressions over windows (ngspice's meas would print
* lines that read as figures): w = 1 inside a window, else 0
let tim = time

* -- strobe-to-q time, 1 mV overdrive: q rises in k1, k3, falls in k2, k4;
* cmpn's q also rises in k5 (input at the rail). A q that does not switch
* in its window counts as 1 us.
let worstp = 0
let worstn = 0
foreach k 1 2 3 4 5
  let w = (tim ge tk[$k]) * (tim le tk[$k] + tw)
  let tsh = tk[$k] + 0.5e-9
  if $k = 1 or $k = 3 or $k = 5
    let cp = w * (v(qp) gt half)
    let cn = w * (v(qn) gt half)
  else
    let cp = w * (v(qp) lt half)
    let cn = w * (v(qn) lt half)
  end
  let dp = vecmin(tim*cp + 1*(1-cp)) - tsh
  let dn = vecmin(tim*cn + 1*(1-cn)) - tsh
  if dp > 1e-6
    let dp = 1e-6
  end
  if dn > 1e-6
    let dn = 1e-6
  end
  if $k < 5 and dp > worstp
    let worstp = dp
  end
  if dn > worstn
    let worstn = dn
  end
end
let cmp_tres = worstp*1e9
let cmpn_tres = worstn*1e9

* -- hold: q keeps the decision through the input step at +20 ns and through reset
let w3 = (tim ge tk[3] + 15e-9) * (tim le tk[4] - 1e-9)
let w4 = (tim ge tk[4] + 15e-9) * (tim le tk[5] - 1e-9)
let qp3min = vecmin(v(qp)*w3 + 9*(1-w3))
let qn3min = vecmin(v(qn)*w3 + 9*(1-w3))
let qp4max = vecmax(v(qp)*w4)
let qn4max = vecmax(v(qn)*w4)
let cmp_hold = 0
let cmpn_hold = 0
if qp3min > hi and qp4max < lo
  let cmp_hold = 1
end
if qn3min > hi and qn4max < lo
  let cmpn_hold = 1
end

* -- overrange: cmpn reads 1 at vovr + 1 mV (k1) and with the input at the rail (k5)
let w1 = (tim ge tk[1] + 15e-9) * (tim le tk[2] - 1e-9)
let w5 = (tim ge tk[5] + 15e-9) * (tim le tk[5] + 1e-6)
let qn1min = vecmin(v(qn)*w1 + 9*(1-w1))
let qn5min = vecmin(v(qn)*w5 + 9*(1-w5))
let ovr_ok = 0
if qn1min > hi and qn5min > hi
  let ovr_ok = 1
end

* -- power at 250 kHz: average over cycles 1 and 2 (a decision each), by
* integrating the supply current over exactly two periods
let wp = (tim ge tk[1] - 0.5e-6) * (tim le tk[3] - 0.5e-6)
let ep = integ(-i(vddp)*wp)
let en = integ(-i(vddn)*wp)
let np = length(ep) - 1
let cmp_p = ep[np]/8e-6*v(vddp)[0]*1e6
let cmpn_p = en[np]/8e-6*v(vddn)[0]*1e6


* -- kick on VOUT: peak |v(inp node) - source| from strb rising to 100 ns
* after strb falls, in the cycles whose source is still (k0, k1, k2, k5; the
* steps of k3, k4 are the hold test's), and in every cycle on the shared node
let kp = 0
let kn = 0
let kb = 0
foreach k 0 1 2 3 4 5
  let w = (tim ge tk[$k]) * (tim le tk[$k] + tw + 2e-9 + 100e-9)
  let ab = vecmax(abs(v(vos) - v(insh))*w)
  if ab > kb
    let kb = ab
  end
  if $k = 0 or $k = 1 or $k = 2 or $k = 5
    let ap = vecmax(abs(v(vop) - v(inpp))*w)
    let an = vecmax(abs(v(von) - v(inpn))*w)
    if ap > kp
      let kp = ap
    end
    if an > kn
      let kn = an
    end
  end
end
let cmp_kick = kp*1e3
let cmpn_kick = kn*1e3
let kick_vout = kb*1e3

* -- decisions on the shared node, 45 to 58 ns after each strb rises
* (expected cmp 0 1 1 1 0 1, cmpn 0 0 0 1 0 1): a text line, not a figure
let okb = 1
let expp = vector(6)
let expn = vector(6)
compose expp values 0 1 1 1 0 1
compose expn values 0 0 0 1 0 1
foreach k 0 1 2 3 4 5
  let w = (tim ge tk[$k] + 45e-9) * (tim le tk[$k] + 58e-9)
  let qpv = vecmin(v(qps)*w + 9*(1-w)) gt half
  let qnv = vecmin(v(qns)*w + 9*(1-w)) gt half
  if qpv ne expp[$k] or qnv ne expn[$k]
    let okb = 0
  end
end
if okb = 1
  echo "shared node: all twelve decisions right"
else
  echo "shared node: a decision is WRONG"
end

echo "cmp_tres_ns = $&cmp_tres"
echo "cmp_hold_ok = $&cmp_hold"
echo "cmp_p_uw = $&cmp_p"
echo "cmpn_tres_ns = $&cmpn_tres"
echo "cmpn_hold_ok = $&cmpn_hold"
echo "cmpn_ovr_rail_ok = $&ovr_ok"
echo "cmpn_p_uw = $&cmpn_p"
echo "cmp_kick_mv = $&cmp_kick"
echo "cmpn_kick_mv = $&cmpn_kick"
echo "kick_vout_mv = $&kick_vout"

* -- input offset (systematic here; its spread with mismatch samples): a
* 2 MHz strobe (the preamp outputs recover from each strobe's kick, ~60 ns,
* as they do at 250 kHz) while the input ramps from ref - 12 mV to ref + 12 mV
* in 24 us, 0.5 mV a decision; the offset is the input at q's first rise less
* the reference. The ramp moves < 0.1 mV within the preamp's time constant.
let vd = v(vddp)[0]
alter @vstrb[pulse] = [ 0 $&vd 1u 1n 1n 20n 500n ]
alter @vinp[pwl] = [ 0 0.248 1u 0.248 25u 0.272 ]
alter @vinpn[pwl] = [ 0 1.138 1u 1.138 25u 1.162 ]
tran 5n 25.2u
let tim = time
let w = tim ge 1.2e-6
let cp = w * (v(qp) gt v(vddp)/2)
let cn = w * (v(qn) gt v(vddn)/2)
let tp = vecmin(tim*cp + 1*(1-cp))
let tn = vecmin(tim*cn + 1*(1-cn))
let cmp_vos = (0.248 + 0.024*(tp - 1e-6)/24e-6 - 0.26)*1e3
let cmpn_vos = (1.138 + 0.024*(tn - 1e-6)/24e-6 - 1.15)*1e3

echo "cmp_vos_mv = $&cmp_vos"
echo "cmpn_vos_mv = $&cmpn_vos"

* -- wrong decisions under the whole-circuit decks' settings (FC-2): the
* trapezoidal rule, reltol 1e-3, trtol 1 (the value ngspice takes for
* benches/conv.sp, which holds XSPICE devices), KLU, TSTEP 100 ns, no step
* cap. 24 strobes 4 us apart, 24 ns high (clkgen's strb is 23 to 26 ns), at
* +/- 1, 10 and 100 mV about VTHR (cmp) and VOVR (cmpn), small and large in
* turn and both signs repeated; each input (1 kohm, 1 pF, as VOUT) steps
* 1 us before its strobe. A cycle is wrong when q, from 15 ns after strb
* rises until the next strobe, is ever on the wrong side of vdd/2.
option method=trap reltol=1e-3 trtol=1 klu
let vd = v(vddp)[0]
let nsq = 24
let sq = vector(24)
compose sq values (-1) (1) (-1) (10) (-10) (100) (-100) (1) (1) (-1) (-1) (10) (10) (-10) (-10) (100) (100) (-100) (-100) (1) (-100) (-1) (100) (10)
let pwp = vector(4*nsq)
let pwn = vector(4*nsq)
let k = 0
while k lt nsq
  let ta = k*4e-6
  let tb = k*4e-6 + 4e-6 - 1e-9
  if k gt 0
    let ta = k*4e-6 + 1e-9
  end
  let pwp[4*k] = ta
  let pwp[4*k+1] = 0.26 + sq[k]*1e-3
  let pwp[4*k+2] = tb
  let pwp[4*k+3] = 0.26 + sq[k]*1e-3
  let pwn[4*k] = ta
  let pwn[4*k+1] = 1.15 + sq[k]*1e-3
  let pwn[4*k+2] = tb
  let pwn[4*k+3] = 1.15 + sq[k]*1e-3
  let k = k + 1
end
alter @vstrb[pulse] = [ 0 $&vd 1u 0.3n 0.3n 24n 4u ]
alter @vinp[pwl] = pwp
alter @vinpn[pwl] = pwn
tran 100n 97u
* (a new plot: the sequence again, for the count)
let nsq = 24
let sq = vector(24)
compose sq values (-1) (1) (-1) (10) (-10) (100) (-100) (1) (1) (-1) (-1) (10) (10) (-10) (-10) (100) (100) (-100) (-100) (1) (-100) (-1) (100) (10)
let tim = time
let half = v(vddp)[0]/2
let cmp_wrong = 0
let cmpn_wrong = 0
let k = 0
while k lt nsq
  let tk = 1e-6 + k*4e-6
  let w = (tim ge tk + 15e-9) * (tim le tk + 4e-6 - 1e-9)
  let qpmin = vecmin(v(qp)*w + 9*(1-w))
  let qpmax = vecmax(v(qp)*w)
  let qnmin = vecmin(v(qn)*w + 9*(1-w))
  let qnmax = vecmax(v(qn)*w)
  if sq[k] gt 0
    if qpmin lt half
      let cmp_wrong = cmp_wrong + 1
    end
    if qnmin lt half
      let cmpn_wrong = cmpn_wrong + 1
    end
  else
    if qpmax gt half
      let cmp_wrong = cmp_wrong + 1
    end
    if qnmax gt half
      let cmpn_wrong = cmpn_wrong + 1
    end
  end
  let k = k + 1
end
echo "cmp_wrong = $&cmp_wrong"
echo "cmpn_wrong = $&cmpn_wrong"
.endc
.end
