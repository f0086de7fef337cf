* loadstep: 20 nA, frozen on R4, then a step to 2 mA in cycle {stepcyc} of the first frame
*
* DR-7 and the second review's case 3. The sense source here carries the
* sense mirror's compliance, a diode from iin to vdd, since the bare 1 Mohm
* model would drive iin to hundreds of volts on R4. The host reads each
* result at DONE falling and applies the pin table's rule: a result with CODE
* above R0 and VOUT above VOVR is an overrange and is discarded.
* Figures:
*   ovr_restarts  frames restarted by OVR after the step: sel0 rising before
*                 the frame's cycle 8 (at least one is expected in cycle 6)
*   kept_wrong    results after the step that the host keeps (rule passed)
*                 with a code other than R0: must be 0
*   discarded     results after the step discarded by the rule
*   final_ok      1 when the last result of the run is R0 with VOUT in
*                 0.15 V to 1.35 V

*---- include ----
* The top level with the test source's idle view (normal mode: tm = 00
* here); benches/sukdecade_idle.spice is spice/sukdecade.spice with its
* Xitest on itest_idle (scripts/idle_top.py); the control section fails the
* run if the logic ever selects the source.
.include $ROOT/benches/sukdecade_idle.spice
.include $ROOT/benches/itest_idle.spice

*---- parameters ----
* {stepcyc} (6 or 8) from the row's `at` list: the step comes 0.5 us into
* phase 1 of that cycle of the first frame (cycles from 12 us). At 20 nA the
* range steps up at the starts of cycles 2 to 5 and the decision that starts
* cycle 6 freezes it on R4, so the step meets a frozen R4, as in any later
* frame. The run ends 0.5 us after the DONE of the frame that follows the
* step's: the restarted frame (cycle 6: OVR at the start of cycle 7) or the
* next one (cycle 8).
.param tclk=4u ten=4.06u
.param tstep={12u + (stepcyc-1)*tclk + 0.5u}
.csparam tstop={12u + (stepcyc+8)*tclk + 0.5u}
.csparam tper={tclk}

*---- force ----
* as benches/conv.sp: vdd ramps up in 50 ns; en is held low for one cycle
* after that and rises just before the lclk edge of 4.09 us (three cycles,
* to 12.09 us, ran 8 us more in each run for the same first frame: conv's
* figures agreed to 0.1% at tt, 196 nA, doc/design-notes.md).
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
Isns  0 iin PWL(0 0 2u 0 2.1u 20n {tstep} 20n {tstep+10n} 2m)
Rsns  iin 0 1Meg
Csns  iin 0 5p
Dsns  iin vdd dcomp
.model dcomp D(is=1e-14 n=1)
Vitst itest 0 0
Cout  vout 0 1p
Vpvdd pvdd 0 {vdd}
Vptst ptst 0 {tstep}
Vpcyc pcyc 0 {stepcyc}

*---- options ----
* The settings of benches/conv.sp (doc/design-notes.md, "Simulation
* settings") but the truncation tolerance: the trapezoidal rule at trtol 4
* (xtrtol, in the control section), KLU, TSTEP 100 ns. This bench's figures
* are events (trips, restarts, DONEs, codes) and VOUT or the input node
* against bounds with margins of tens of mV. trtol 4 took 23 to 29% fewer
* iterations than 2 in conv (tt 196 nA, ss_hot 2 mA), where VOUT on R4
* moved by 7 to 8 mV. Here it gave the same events in loadstep (ss_cold,
* stepcyc 8), loadstep_fine (ss_hot, stepcyc 3) and loadstep_frc (ss_cold,
* stepcyc 8, and ff_hot, stepcyc 3, both tm 01), whose iin at the end of
* the R0 cycle moved by at most 0.001 mV and VOUT before the step by 0.24
* mV (ss_cold) and 12 mV (ff_hot: 0.766 against 0.778 V, forced R4 with the
* test current; no row reads it) (doc/design-notes.md, "The test source's
* idle view in the chip benches").
.options klu

*---- DUT ----
Xdut iin itest vout code0 code1 code2 code3 code4 half done clk en
+    tm0 tm1 frc0 frc1 frc2 frc3 vrst vthr vthf vovr ibias vdd vss sukdecade

*---- probe ----
.save v(iin) v(vout) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
+     v(xdut.sel0) v(xdut.sel4) v(pvdd) v(ptst)
+     v(xdut.dsel0) v(xdut.dsel1) v(xdut.dsel2) v(xdut.dsel3) v(xdut.dsel4) v(xdut.dsel5) v(xdut.toin) v(xdut.topin)

*---- control ----
* Measures are vector expressions over the saved samples; an event search
* that finds nothing gives 1 s.
.control
set num_threads=1
set xtrtol=4
tran 100n $&tstop
let vh = v(pvdd)[0]/2
* the idle view stands for the test source only while the logic holds it
* off: a select of the source high at any point leaves the run with no figure
let tsel = 0
foreach s xdut.dsel0 xdut.dsel1 xdut.dsel2 xdut.dsel3 xdut.dsel4 xdut.dsel5 xdut.toin xdut.topin
  let tsel = tsel + (vecmax(v($s)) gt vh)
end
if tsel gt 0
  echo "loadstep: the logic selected the test source, which this bench's idle view does not simulate"
  quit 1
end
let ts = v(ptst)[0]
let n = length(time)
* the premise: the range is frozen on R4 when the step comes (sel4 high
* over the cycle before it); else the run proves nothing and gives no figure
let c = (time ge ts - tper) * (time le ts)
let s4min = vecmin(v(xdut.sel4)*c + 9*(1-c))
if s4min lt vh
  echo "loadstep: the range is not R4 in the cycle before the step"
  quit 1
end
let tt = time[1,n-1]
* falling edges of DONE and rising edges of sel0, as 0/1 over tt
let d = v(done) gt vh
let fdone = (d[0,n-2] - d[1,n-1]) gt 0.5
let s0 = v(xdut.sel0) gt vh
let rsel0 = (s0[1,n-1] - s0[0,n-2]) gt 0.5
let vo = v(vout)
let c0 = v(code0)
let kept_wrong = 0
let discarded = 0
let final_ok = 0
let nres = 0
* every DONE falling after the step is a result the host reads
let tp = ts
let k = 0
while k lt 8
  let c = fdone * (tt gt tp)
  let tn = vecmin(tt*c + (1-c))
  if tn gt 0.5
    break
  end
  let idx = mean(time lt tn) * n
  let nres = nres + 1
  let above_r0 = c0[idx] lt vh
  if above_r0 * (vo[idx] gt 1.15)
    let discarded = discarded + 1
  else
    if above_r0
      let kept_wrong = kept_wrong + 1
    end
  end
  let final_ok = (c0[idx] gt vh) * (vo[idx] ge 0.15) * (vo[idx] le 1.35)
  let tp = tn
  let k = k + 1
end
if nres eq 0
  echo "loadstep: no result after the step"
  quit 1
end
* OVR restarts: sel0 rising after the step that no DONE falling preceded
* within 200 ns (a frame's own start follows DONE falling by ~90 ns)
let ovr_restarts = 0
let tp = ts
let k = 0
while k lt 12
  let c = rsel0 * (tt gt tp)
  let tn = vecmin(tt*c + (1-c))
  if tn gt 0.5
    break
  end
  let c = fdone * (tt ge tn - 200e-9) * (tt le tn)
  if vecmax(c) lt 0.5
    let ovr_restarts = ovr_restarts + 1
  end
  let tp = tn
  let k = k + 1
end
echo "ovr_restarts = $&ovr_restarts"
echo "kept_wrong = $&kept_wrong"
echo "discarded = $&discarded"
echo "final_ok = $&final_ok"
.endc
.end
