* loadstep_frc: forced R4 (frc = 4, tm = {tm}) at 100 nA, a step to 2 mA in cycle {stepcyc} of frame 1
*
* PC-4, issue 13: the host refreshes R4's gain with the range forced and the
* sense current flowing, tm = 00 for V0'_4 and tm = 01 for V1'_4, and the
* load steps up during the refresh. OVR in a forced frame on a range above
* R0 must trip the logic (rtl/ctrl.sv): R0 at the lclk that reads it, the
* test source off, and no DONE until frc changes (frc stays at 4 here). The
* sense source carries the sense mirror's compliance, a diode from iin to
* vdd, as in benches/loadstep.sp: on R4 the bare 1 Mohm model would drive
* iin to hundreds of volts. The host keeps a result only at DONE falling
* with VOUT below VOVR (1.15 V) and CODE the forced range.
* Figures:
*   premise_ok       1 when, from 0.5 us into frame 1's cycle 1 to the step,
*                    R4 was on and toin as tm says (high for 01, low for 00),
*                    and no DONE came before the step (frame 1's comes in its
*                    cycle 8, after every step here)
*   vout_before_v    VOUT at the end of phase 2 of the cycle before the
*                    step's (for a step in cycle 3 that is cycle 2, the
*                    first frame after en still settling: 0.654 V at ss_hot
*                    against 0.573 V at cycle 8; a figure to read, judged by
*                    no row)
*   trip_cycles      clk rising edges from the step to R0's select rising:
*                    1 when OVR strobed at the first clk edge after the
*                    step's sample trips the logic at that cycle's lclk
*   r0_held          1 when, from the trip to the end of the run, R0's
*                    select stays high and R4's and toin stay low
*   dones_after_trip DONE rising edges from the trip to the end of the run
*   vin_r0_end_mv    v(iin) at the end of the cycle in which R0 is selected
*                    (the last time point before the next clk rising edge)
*   vin_peak_mv      the highest v(iin) after the step (the mirror's
*                    compliance while R4 carries 2 mA)
*   kept             results after the step that the host keeps by its rule
*                    (DONE falling with VOUT < 1.15 V and CODE = R4)
*   dropped          results after the step that the rule drops (a step in
*                    cycle 8: that frame's own DONE, with VOUT clipped)

*---- include ----
.include $ROOT/spice/sukdecade.spice

*---- parameters ----
* {stepcyc} (3, 6 or 8) and {tm} (00 or 01) from the rows' `at` lists.
* Timing, from the logic: en rises just before the lclk edge of 4.09 us and
* frame 1 starts at 12.09 us, forced R4 with tm from its cycle 1 (a forced
* frame is the same from its first cycle to any later one's: the host's
* refresh is a run of them). The step comes 0.5 us into phase 1 of cycle
* {stepcyc} of frame 1 (cycles from 12 us), so cycle {stepcyc}'s sample is at
* the rail and OVR is strobed at the next clk rising edge, 12 us + 4 us x
* {stepcyc} (frame 2's first for a step in cycle 8, whose own DONE, in cycle
* 8's phase 2, carries the clipped VOUT that the host drops). The run ends
* 0.5 us past the eighth cycle from there: past the cycle 8 of the frame
* that the trip starts, where a frame restarted by OVR would give its DONE,
* and for steps in cycles 3 and 6 past frame 1's own cycle 8 too. (The step
* was first put in frame 2, after a DONE on R4: a frame more of simulation
* in each of the 24 runs, about 30% of their time, for a premise that R4's
* select and toin over the cycles before the step show as well.)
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
* tm = 00 or 01 (tm1 low), frc = 4 (100)
Vtm0  tm0 0 {(tm > 0.5) ? vdd : 0}
Vtm1  tm1 0 0
Vfrc0 frc0 0 0
Vfrc1 frc1 0 0
Vfrc2 frc2 0 {vdd}
Vfrc3 frc3 0 0
Vrst  vrst 0 0.20
Vthr  vthr 0 0.26
Vthf  vthf 0 0.39
Vovr  vovr 0 1.15
Ibias vdd ibias 10u
* the sense current: 100 nA from 2 us, 2 mA from the step
Isns  0 iin PWL(0 0 2u 0 2.1u 100n {tstep} 100n {tstep+10n} 2m)
Rsns  iin 0 1Meg
Csns  iin 0 5p
Dsns  iin vdd dcomp
.model dcomp D(is=1e-14 n=1)
Vitst itest 0 0
Cout  vout 0 1p
* the supply, the step's time and cycle and tm, as nodes the control
* section can read
Vpvdd pvdd 0 {vdd}
Vptst ptst 0 {tstep}
Vpcyc pcyc 0 {stepcyc}
Vptm  ptm 0 {tm}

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
.save v(iin) v(vout) v(done) v(code4) v(tm0) v(xdut.sel0) v(xdut.sel4)
+     v(xdut.toin) v(pvdd) v(ptst)

*---- control ----
* Measures are vector expressions over the saved samples; an event search
* that finds nothing gives 1 s. A trip that never comes leaves no cycle to
* read v(iin) in: the run then prints no vin_r0_end_mv, and its row fails.
.control
set num_threads=1
set xtrtol=4
tran 100n $&tstop
let vh = v(pvdd)[0]/2
let ts = v(ptst)[0]
let n = length(time)
let tt = time[1,n-1]
let tmon = v(tm0)[0] gt vh
* edges of DONE and R0's select, as 0/1 over tt
let d = v(done) gt vh
let fdone = (d[0,n-2] - d[1,n-1]) gt 0.5
let rdone = (d[1,n-1] - d[0,n-2]) gt 0.5
let s0 = v(xdut.sel0) gt vh
let rsel0 = (s0[1,n-1] - s0[0,n-2]) gt 0.5
let vi = v(iin)
let vo = v(vout)
let c4 = v(code4)
* the premise: no DONE before the step; R4 and toin as tm says from 0.5 us
* into frame 1 to the step
let c = fdone * (tt lt ts)
let nbefore = mean(c) * (n - 1)
let idx = mean(time lt ts - 0.6e-6) * n
let vout_before_v = vo[idx]
let c = (time ge 12.6e-6) * (time le ts)
let s4min = vecmin(v(xdut.sel4) * c + 9 * (1 - c))
let tinmin = vecmin(v(xdut.toin) * c + 9 * (1 - c))
let tinmax = vecmax(v(xdut.toin) * c)
let toin_ok = tmon * (tinmin gt vh) + (1 - tmon) * (tinmax lt vh)
let premise_ok = (nbefore lt 0.5) * (s4min gt vh) * toin_ok
* the trip: R0's select rising after the step
let c = rsel0 * (tt gt ts)
let ttrip = vecmin(tt * c + (1 - c))
let trip_cycles = floor(ttrip / tper) - floor(ts / tper)
let c = time ge ttrip + 20e-9
let s0min = vecmin(v(xdut.sel0) * c + 9 * (1 - c))
let s4max = vecmax(v(xdut.sel4) * c)
let tinmax = vecmax(v(xdut.toin) * c)
let r0_held = (ttrip lt 0.5) * (s0min gt vh) * (s4max lt vh) * (tinmax lt vh)
let dones_after_trip = mean(rdone * (tt gt ttrip)) * (n - 1)
let vin_peak_mv = 1000 * vecmax(vi * (time gt ts))
* every DONE falling after the step is a result the host reads
let kept = 0
let dropped = 0
let tp = ts
let k = 0
while k lt 8
  let c = fdone * (tt gt tp)
  let tn = vecmin(tt*c + (1-c))
  if tn gt 0.5
    break
  end
  let idx = mean(time lt tn) * n
  if (vo[idx] lt 1.15) * (c4[idx] gt vh)
    let kept = kept + 1
  else
    let dropped = dropped + 1
  end
  let tp = tn
  let k = k + 1
end
echo "premise_ok = $&premise_ok"
echo "vout_before_v = $&vout_before_v"
echo "trip_cycles = $&trip_cycles"
echo "r0_held = $&r0_held"
echo "dones_after_trip = $&dones_after_trip"
echo "vin_peak_mv = $&vin_peak_mv"
echo "kept = $&kept"
echo "dropped = $&dropped"
if ttrip lt 0.5
  let tend = (floor(ttrip / tper) + 1) * tper
  let idx = mean(time lt tend) * n - 1
  let vin_r0_end_mv = 1000 * vi[idx]
  echo "vin_r0_end_mv = $&vin_r0_end_mv"
else
  echo "loadstep_frc: R0 is never selected after the step"
end
.endc
.end
