* conv_fine: one whole conversion of sukdecade in fine mode (frc = 6), from
* power-up, at the current {iin}
*
* Fine mode: the decade search, and the decision that freezes decade k (or
* the last one on R4) also reads cmpf; VOUT below VTHF (0.39 V, V_IN 7.9 mV)
* selects the half-decade resistor R_kh = sqrt(10) R_k for the rest of the
* frame. The frame is {ncyc} cycles (rtl/ctrl.sv, FINE_CYCLES), DONE in phase
* 2 of the last one.
*
* Figures (rows fine_*):
*   vin_max_mv  highest v(iin) from en release to 2 us after DONE falls (the
*               whole first conversion, then R0's turn-on from the final
*               range at the start of the next frame)
*   decisions   comparator decisions before the range is final: the decade
*               changes (rising edges of sel0..sel4) from cycle 1 to DONE,
*               plus one (the freezing decision, which also makes the half
*               move to R_kh)
*   range       index of the final one-hot code read at DONE falling
*   half        the half output read at DONE falling (1: R_kh)
*   step_ok     1 when range and half are those of {iin} by the nominal
*               resistors: k the first of 0..4 with I (R_k || 1 Mohm) >= 2.5
*               mV (else 4), half when I (R_k || 1 Mohm) < 7.9 mV
*   vout_v      v(vout) at DONE falling, where the host samples it
*   vin_sample_mv  v(iin) at the last sample (p1 falling in the last cycle)
*   settle_pct  (decade 4 only) what is left of the input node's settling
*               at the last sample, in % of it: from s1, s2, s3, VOUT - VRST
*               at the end of phase 2 of the cycle m in which the final
*               range came on and the two after it (VOUT = VRST + 24 x each
*               cycle's sample), the error shrinks by r = (s3 - s2)/(s2 -
*               s1) a cycle, so s3 is short of its limit by (s3 - s2) r/(1 -
*               r), and the last cycle's sample by that times r^(N - m - 2).
*               With r outside 0..0.95, or s2 - s1 under 0.1% of s3, r is
*               taken as 0.95.

*---- include ----
* The top level with the test source's idle view (normal mode: tm = 00
* here); benches/sukdecade_idle.spice is spice/sukdecade.spice with its
* Xitest on itest_idle (scripts/idle_top.py); the control section fails the
* run if the logic ever selects the source.
.include $ROOT/benches/sukdecade_idle.spice
.include $ROOT/benches/itest_idle.spice

*---- parameters ----
* {iin} comes from the row's `at` list; {vdd} from the corner.
.param tclk=4u ten=4.06u ncyc=11
* the run: DONE falls at the end of cycle ncyc of the first frame, whose
* cycle 1 starts at 12 us; 2 us after it, and one step
.csparam tstop={12u + ncyc*tclk + 2.1u}
* the truncation tolerance (see the options below): 1 for the currents that
* end on decade 4 (R4, R4h; under 200 nA), where settle_pct reads VOUT's
* differences of ~0.1 mV between cycles, 2 on decade 3 (under 2 uA), 3 for
* the rest
.csparam xtr={iin < 200n ? 1 : (iin < 2u ? 2 : 3)}

*---- force ----
* vdd ramps up in 50 ns; en is held low for one cycle after that and rises
* just before the lclk edge of 4.09 us (three cycles, to 12.09 us, gave the
* same figures to 0.1% at tt, 196 nA, in 16% more CPU time; run time of
* issue 14's fine mode). The sense current starts at 2 us,
* once R0 (on while en = 0) can take it.
Vdd   vdd 0 PWL(0 0 50n {vdd})
Vss   vss 0 0
Vclk  clk 0 PULSE(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
Ven   en 0 PWL(0 0 {ten} 0 {ten+2n} {vdd})
Vtm0  tm0 0 0
Vtm1  tm1 0 0
Vfrc0 frc0 0 0
Vfrc1 frc1 0 {vdd}
Vfrc2 frc2 0 {vdd}
Vfrc3 frc3 0 0
Vrst  vrst 0 0.20
Vthr  vthr 0 0.26
Vthf  vthf 0 0.39
Vovr  vovr 0 1.15
Ibias vdd ibias 10u
* sense-current bench model: ideal source || 1 Mohm || 5 pF
Isns  0 iin PWL(0 0 2u 0 2.1u {iin})
Rsns  iin 0 1Meg
Csns  iin 0 5p
* the row's current and the supply, as nodes the control section can read
Vpiin piin 0 {iin}
Vpvdd pvdd 0 {vdd}
Vpcyc pcyc 0 {ncyc}
* the tester's ammeter on itest, and the ADC's load on vout
Vitst itest 0 0
Cout  vout 0 1p

*---- options ----
* Settings (doc/design-notes.md, "Simulation settings", has the runs):
* - ngspice's default integration, the trapezoidal rule, with the truncation
*   tolerance xtr above (`set xtrtol` in the control section: ngspice sets
*   trtol to 1 for decks with XSPICE devices unless xtrtol is given); the
*   comparators hold no regenerated state, so no step cap. trtol 3 took 14%
*   fewer iterations than 2 at ss_hot, 2 mA, VOUT 0.05 mV off, and moved
*   VOUT by 0.52 mV on R2h (ss_cold, 3.56 uA); on decade 3 by 0.54 mV
*   (ss_cold, 356 nA) and conv's R4 by up to 3 mV (both with the test
*   source's idle view), so decades 3 and 4 keep 2 or 1
*   (doc/design-notes.md, "Run time of the chip benches on this tree", "The
*   test source's idle view in the chip benches"). Under 200 nA this deck
*   keeps trtol 1 (xtr above): at trtol 2 settle_pct read 0.048%
*   at ss_cold, 35.6 nA, against 5.6e-5% at trtol 1, the step control's
*   error in VOUT's ~0.1 mV differences from cycle to cycle, not the node's.
*   Gear with steps of at most 10 ns, which this deck had against a held
*   StrongARM that flipped, gives the same figures in twice the time.
* - KLU, ngspice's sparse solver for large circuits: the same figures, the
*   matrix factored in ~60% of the time.
* - TSTEP 100 ns, which also bounds the step (ngspice takes min(TSTEP,
*   span/50)): no figure moves against 20 ns, and 1 us moved VOUT at 196 nA.
* - Not taken: reltol 2e-3 (VOUT 0.6 mV off at 196 nA), 3e-3 and 5e-3 (1.3
*   and 3 to 4.5 mV), and device bypass (196 nA froze on R3, VOUT 1.7% off
*   at 630 nA).
.options klu

*---- DUT ----
Xdut iin itest vout code0 code1 code2 code3 code4 half done clk en
+    tm0 tm1 frc0 frc1 frc2 frc3 vrst vthr vthf vovr ibias vdd vss sukdecade

*---- probe ----
.save v(iin) v(vout) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
+     v(half) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel4h)
+     v(xdut.p1) v(piin) v(pvdd) v(pcyc)
+     v(xdut.dsel0) v(xdut.dsel1) v(xdut.dsel2) v(xdut.dsel3) v(xdut.dsel4) v(xdut.dsel5) v(xdut.toin) v(xdut.topin)

*---- control ----
* Measures are vector expressions over the saved samples (ngspice's meas
* would print lines that read as figures). An event that never happens
* leaves its time at 1 s, and the run stops with a message, no figure.
.control
set num_threads=1
set xtrtol=$&xtr
tran 100n $&tstop
let tclk = 4e-6
let ten = 4.06e-6
let vh = v(pvdd)[0]/2
* the idle view stands for the test source only while the logic holds it
* off: a select of the source high at any point leaves the run with no figure
let tsel = 0
foreach s xdut.dsel0 xdut.dsel1 xdut.dsel2 xdut.dsel3 xdut.dsel4 xdut.dsel5 xdut.toin xdut.topin
  let tsel = tsel + (vecmax(v($s)) gt vh)
end
if tsel gt 0
  echo "conv_fine: the logic selected the test source, which this bench's idle view does not simulate"
  quit 1
end
let ival = v(piin)[0]
let ncyc = v(pcyc)[0]
let n = length(time)
* DONE falling ends the first conversion; the frame began ncyc cycles before.
let c = v(done) gt vh
let tdr = vecmin(time*c + (1-c))
let c = (time gt tdr) * (v(done) lt vh)
let tdf = vecmin(time*c + (1-c))
if tdf gt 0.5
  echo "conv_fine: DONE never fell"
  quit 1
end
let idf = mean(time lt tdf) * n
let tc1 = tdf - ncyc*tclk
let tend = tdf + tclk/2
if tend gt time[n-1] + 1e-9
  echo "conv_fine: the run ends before 2 us after DONE falls"
  quit 1
end
* the highest v(iin) from en release to 2 us after DONE falls
let w = (time ge ten) * (time le tend)
let vin_max_mv = vecmax(v(iin)*w - (1-w)) * 1000
echo "vin_max_mv = $&vin_max_mv"
* range changes from cycle 1 to DONE: rising edges of the five sel lines
let nch = 0
let win = (time gt tc1) * (time lt tdf)
foreach s xdut.sel0 xdut.sel1 xdut.sel2 xdut.sel3 xdut.sel4
  let hi = v($s) gt vh
  let up = (hi[1,n-1] - hi[0,n-2]) * win[1,n-1]
  let nch = nch + mean(up gt 0.5) * (n-1)
end
let decisions = nch + 1
echo "decisions = $&decisions"
* the code and VOUT that the host reads at DONE falling
let rng = -1
let nhot = 0
let k = 0
foreach cn code0 code1 code2 code3 code4
  let cv = v($cn)
  if cv[idf] gt vh
    let rng = k
    let nhot = nhot + 1
  end
  let k = k + 1
end
* the expected step by the nominal resistors (R_k || 1 Mohm)
let rexp = 4
let hexp = 0
let k = 4
while k ge 0
  let rk = 12.5 * 10^k
  let rp = rk * 1e6 / (rk + 1e6)
  if ival * rp ge 2.5e-3
    let rexp = k
  end
  let k = k - 1
end
let rk = 12.5 * 10^rexp
let rp = rk * 1e6 / (rk + 1e6)
if ival * rp lt 7.9e-3
  let hexp = 1
end
let hv = v(half)
let hlf = hv[idf] gt vh
let step_ok = (nhot eq 1) * (rng eq rexp) * (hlf eq hexp)
echo "range = $&rng"
echo "half = $&hlf"
echo "step_ok = $&step_ok"
let vo = v(vout)
let vout_v = vo[idf]
echo "vout_v = $&vout_v"
* the last sample of the frame (p1 falling in the last cycle)
let c = (time gt tdf - tclk/2) * (v(xdut.p1) lt vh)
let tp1f = vecmin(time*c + (1-c))
if tp1f gt 0.5
  echo "conv_fine: p1 never fell in the last cycle"
  quit 1
end
let ism = mean(time lt tp1f) * n - 1
let vi = v(iin)
let vin_sample_mv = vi[ism] * 1000
echo "vin_sample_mv = $&vin_sample_mv"
* the settling on decade 4: VOUT - VRST at the end of phase 2 (the
* amplifier's reading of each cycle's sample, flat there) of the cycle in
* which the final range came on (m) and the two after it. Their differences
* are large there, where the solver's tolerance (reltol 1e-3, ~5 uV on a 5
* mV node) does not reach them, as it reaches the last cycles' samples.
let sf = v(xdut.sel4)
if hlf
  let sf = v(xdut.sel4h)
end
let up = ((sf[1,n-1] gt vh) - (sf[0,n-2] gt vh)) * (time[1,n-1] lt tdf)
let c = up gt 0.5
let tm = vecmax(time[1,n-1]*c)
let te = (floor(tm/tclk) + 1) * tclk
let mcyc = floor((te - tc1)/tclk + 0.5)
let i1 = mean(time lt te) * n - 1
let i2 = mean(time lt te + tclk) * n - 1
let i3 = mean(time lt te + 2*tclk) * n - 1
let s1 = vo[i1] - 0.2
let s2 = vo[i2] - 0.2
let s3 = vo[i3] - 0.2
let d2 = s3 - s2
let d1 = s2 - s1
let r = 0.95
if abs(d1) ge 1e-3 * abs(s3)
  let r = d2 / d1
end
if r lt 0 or r gt 0.95
  let r = 0.95
end
* the error left at cycle m+2 is d2 r/(1 - r); it shrinks by r a cycle to
* the last one
let settle_pct = 100 * abs(d2) * r / (1 - r) * r^(ncyc - mcyc - 2) / abs(s3)
* printed on decade 4 only (R4, R4h: time constants of 0.5 to 4 us); on
* R0..R3h the node settles within a few hundred ns and the differences
* are the solver's tolerance, not a settling
if rng eq 4
  echo "settle_pct = $&settle_pct"
  echo "settle_r = $&r"
end
.endc
.end
