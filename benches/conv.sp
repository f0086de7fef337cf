* conv: one whole conversion of sukdecade, from power-up, at the current {iin}
*
* Figures (rows input_node, decisions, mid_code, mid_window, mismatch_*):
*   vin_max_mv  highest v(iin) from en release to 2 us after DONE falls:
*               the whole first conversion, then the edge that turns R0 on
*               again from the final range at the start of the second frame
*               (second review, case 1; its peak comes ~150 ns after DONE
*               falls and is over within 0.6 us) and phase 1 of that cycle
*   decisions   comparator decisions before the range is final: the range
*               changes from cycle 1 to DONE, plus one
*   range       index of the final one-hot code read at DONE falling
*   code_ok     1 when that code is the range of {iin} by the nominal decades
*   vout_v      v(vout) at DONE falling, where the host samples it
*   vin_sample_mv  v(iin) at the last sample (p1 falling in cycle 8), to
*                  set against I x (R_k || 1 Mohm) with R_k from the bank
*                  bench at the same corner (DR-5: the sample sits below it)

*---- include ----
* The top level with the test source's idle view (normal mode: tm = 00
* here); benches/sukdecade_idle.spice is spice/sukdecade.spice with its
* Xitest on itest_idle (scripts/idle_top.py); the control section fails the
* run if the logic ever selects the source.
.include $ROOT/benches/sukdecade_idle.spice
.include $ROOT/benches/itest_idle.spice

*---- parameters ----
* {iin} comes from the row's `at` list; {vdd} from the corner.
.param tclk=4u ten=4.06u
* the truncation tolerance (see the options below): 2 for the currents that
* end on R3 or R4 (under 2 uA), 3 for the rest
.csparam xtr={iin < 2u ? 2 : 3}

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
Vfrc0 frc0 0 {vdd}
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
* the tester's ammeter on itest, and the ADC's load on vout
Vitst itest 0 0
Cout  vout 0 1p

*---- options ----
* Settings (doc/design-notes.md, "Simulation settings", has the runs):
* - ngspice's default integration, the trapezoidal rule, with a truncation
*   tolerance of 2 on R3 and R4 and 3 on R0 to R2 (xtr above; `set xtrtol`
*   in the control section: ngspice sets trtol to 1 for decks with XSPICE
*   devices unless xtrtol is given); the comparators hold no regenerated
*   state, so no step cap. Against trtol 1, trtol 2 took 24 to 28% fewer
*   iterations and moved VOUT by 0.02 to 0.11 mV at 20 nA, 196 nA, 630 nA
*   and 2 mA (tt; a run at reltol 1e-4 reads 0.08 mV under trtol 1's at 196
*   nA). trtol 3 takes another 13 to 14% off: on R0 it moved VOUT by 0.05 mV
*   (ss_hot, 2 mA), on R4 by 0.65 mV (tt, 196 nA) and 3.0 mV (ss_hot, 63
*   nA); trtol 4 moved R4 by 7.3 to 7.8 mV, trtol 2 with reltol 2e-3 by 8.4
*   mV (doc/design-notes.md, "Run time of the chip benches on this tree",
*   "The test source's idle view in the chip benches").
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
+     v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4)
+     v(xdut.p1) v(piin) v(pvdd)
+     v(xdut.dsel0) v(xdut.dsel1) v(xdut.dsel2) v(xdut.dsel3) v(xdut.dsel4) v(xdut.dsel5) v(xdut.toin) v(xdut.topin)

*---- control ----
* Measures are vector expressions over the saved samples (ngspice's meas
* would print lines that read as figures). An event that never happens
* leaves its time at 1 s, and the run stops with a message, no figure.
.control
set num_threads=1
set xtrtol=$&xtr
tran 100n 46.1u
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
  echo "conv: the logic selected the test source, which this bench's idle view does not simulate"
  quit 1
end
let ival = v(piin)[0]
let n = length(time)
* DONE falling ends the first conversion; the frame began 8 cycles before.
let c = v(done) gt vh
let tdr = vecmin(time*c + (1-c))
let c = (time gt tdr) * (v(done) lt vh)
let tdf = vecmin(time*c + (1-c))
if tdf gt 0.5
  echo "conv: DONE never fell"
  quit 1
end
let idf = mean(time lt tdf) * n
let tc1 = tdf - 8*tclk
let tend = tdf + tclk/2
if tend gt time[n-1] + 1e-9
  echo "conv: the run ends before 2 us after DONE falls"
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
let rexp = 0
if ival lt 200e-6
  let rexp = 1
end
if ival lt 20e-6
  let rexp = 2
end
if ival lt 2e-6
  let rexp = 3
end
if ival lt 200e-9
  let rexp = 4
end
let code_ok = (nhot eq 1) * (rng eq rexp)
echo "range = $&rng"
echo "code_ok = $&code_ok"
let vo = v(vout)
let vout_v = vo[idf]
echo "vout_v = $&vout_v"
* DR-5: the last sample of the frame (p1 falling in cycle 8) against I x R
let c = (time gt tdf - tclk/2) * (v(xdut.p1) lt vh)
let tp1f = vecmin(time*c + (1-c))
if tp1f gt 0.5
  echo "conv: p1 never fell in cycle 8"
  quit 1
end
let ism = mean(time lt tp1f) * n - 1
let vi = v(iin)
let vin_sample_mv = vi[ism] * 1000
echo "vin_sample_mv = $&vin_sample_mv"
.endc
.end
