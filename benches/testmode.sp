* testmode: the whole circuit in test mode on the forced ranges R0 and R4
*
* One run goes through the tester's steps on both forced ranges, the sense
* current 0 throughout (the test current is the only input):
*   window 0  frc = 0, tm = 10: 1 mA to the itest pin, which the tester's
*             0 V source holds; R0 on
*   frame 1   frc = 0, tm = 01: 1 mA into iin for a whole frame; the host
*             reads VOUT and CODE at its DONE falling
*   frame 2   frc = 4, tm = 01: 100 nA into iin for a whole frame, read the
*             same way
*   window 3  frc = 4, tm = 10: 100 nA to the itest pin; iin, which carried
*             the 100 nA in frame 2, relaxes on R4 || 1 Mohm to what a stray
*             share of the test current would hold it at
* Figures, for k = 0 and 4 (rows testmode_*):
*   itest_rk_ua       current out of the itest pin into the tester's 0 V
*                     source, averaged over the last phase 2 of window 0 or 3
*   itest_rk_err_pct  100 x |itest_rk / (1 mA / 10^k) - 1|
*   iin_off_rk_uv     v(iin) averaged over the last clock cycle of the same
*                     window, the current on the pin
*   iin_off_rk_pct    iin_off_rk as a share of vin_sample_rk: the share of
*                     the test current that reaches iin with tm = 10
*   range_rk          index of the one-hot code read at DONE falling
*   code_rk_ok        1 when that code is one-hot and is R_k
*   vout_rk_v         v(vout) at DONE falling, where the host samples it
*   vin_sample_rk_mv  v(iin) at the last sample of the frame (p1 falling in
*                     cycle 8): the test current on R_k || 1 Mohm, which
*                     shows that it reached iin (VOUT with no input, VRST,
*                     is inside the output window too)
* and, over the whole run from en release:
*   vin_min_mv        the lowest v(iin): the forced step from R0 to R4 at
*                     frame 1's end (frc 0 -> 4 with tm = 01) releases R0's
*                     channel charge into a node that R4 alone holds (RV-5)

*---- include ----
.include $ROOT/spice/sukdecade.spice

*---- parameters ----
* {vdd} from the corner. Timing, from the logic (rtl/ctrl.sv): en rises
* just before the lclk edge of 12.09 us, and the first frame starts at
* 20.09 us; lclk rises 87 to 99 ns after each clk rising edge (the clkgen
* bench over the corners), at about 4 us x n + 0.09 us. tm and frc pass two lclk flops and the logic acts at the third
* lclk edge after a pin change: at once if the change differs from the
* running frame's mode (the frame restarts), or at the next frame's start
* if the synchronised value arrives at that very edge. Each pin change
* below sits 1 us or more from the lclk edges around it:
*   t0 = 0    frc = 0, tm = 10: window 0 from 20.09 us
*   ttm1      tm = 01: the frame restarts at 24.09 us as frame 1 (DONE
*             falls at 56 us)
*   tfrc      frc = 4: reaches the logic at 56.09 us, frame 1's end, so
*             frame 2 starts there (DONE falls at 88 us)
*   ttm2      tm = 10: reaches the logic at 88.09 us, frame 2's end, so
*             window 3 starts there
* A pin change one lclk cycle earlier would restart the running frame and
* cost its DONE; the control section checks each frame's mode over the
* whole frame. Window 3 runs 3 cycles: iin relaxes from the 100 nA of
* frame 2 on R4 || 1 Mohm (time constant 0.6 to 0.8 us at tt; the
* architecture gives 1.1 us at ss_hot), from 11 mV to 0.025% of it at
* ss_hot over the last cycle (iin_off_r4_pct; row limit 0.1%); 2 cycles
* would leave about 0.7% there (an estimate from that time constant).
.param tclk=4u ten=12.06u ttm1=15u tfrc=47u ttm2=79u
.csparam tstop=100.1u

*---- force ----
* as benches/conv.sp: vdd ramps up in 50 ns; en is held low for 3 cycles
* after that and rises just before the lclk edge of 12.09 us.
Vdd   vdd 0 PWL(0 0 50n {vdd})
Vss   vss 0 0
Vclk  clk 0 PULSE(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
Ven   en 0 PWL(0 0 {ten} 0 {ten+2n} {vdd})
* tm: 10, then 01 at ttm1, then 10 at ttm2
Vtm0  tm0 0 PWL(0 0 {ttm1} 0 {ttm1+2n} {vdd} {ttm2} {vdd} {ttm2+2n} 0)
Vtm1  tm1 0 PWL(0 {vdd} {ttm1} {vdd} {ttm1+2n} 0 {ttm2} 0 {ttm2+2n} {vdd})
* frc: 0, then 4 at tfrc
Vfrc0 frc0 0 0
Vfrc1 frc1 0 0
Vfrc2 frc2 0 PWL(0 0 {tfrc} 0 {tfrc+2n} {vdd})
Vfrc3 frc3 0 0
Vrst  vrst 0 0.20
Vthr  vthr 0 0.26
Vthf  vthf 0 0.39
Vovr  vovr 0 1.15
Ibias vdd ibias 10u
* sense-current bench model: ideal source || 1 Mohm || 5 pF, the sense
* current itself 0
Isns  0 iin 0
Rsns  iin 0 1Meg
Csns  iin 0 5p
* the supply, as a node the control section can read
Vpvdd pvdd 0 {vdd}
* the tester's ammeter on itest, and the ADC's load on vout
Vitst itest 0 0
Cout  vout 0 1p

*---- options ----
* The settings of benches/conv.sp (doc/design-notes.md, "Simulation
* settings"): the default trapezoidal rule, KLU, TSTEP 100 ns, but trtol 1
* (ngspice's for XSPICE decks): at trtol 2 iin_off_r4_uv, a few uV on
* iin, moved 9% at tt (-4.89 to -5.32 uV), so these four runs keep it.
.options klu

*---- DUT ----
Xdut iin itest vout code0 code1 code2 code3 code4 half done clk en
+    tm0 tm1 frc0 frc1 frc2 frc3 vrst vthr vthf vovr ibias vdd vss sukdecade

*---- probe ----
.save v(iin) v(vout) v(done) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4)
+     i(vitst) v(xdut.topin) v(xdut.toin) v(xdut.sel0) v(xdut.sel4)
+     v(xdut.p1) v(pvdd)

*---- control ----
* Measures are vector expressions over the saved samples (ngspice's meas
* would print lines that read as figures). An event that never happens
* leaves its time at 1 s, and the run stops with a message, no figure; so
* does a window or frame not in the mode it should be in.
.control
set num_threads=1
tran 100n $&tstop
let tclk = 4e-6
let vh = v(pvdd)[0]/2
let n = length(time)
let vi = v(iin)
let ii = i(vitst)
let vo = v(vout)
* the trapezoidal rule, as the simulator integrates: over each interval
* between samples the mean of its two ends, so that the step-to-step
* ringing of a capacitor's current averages out; tmid marks the intervals
let dt = time[1,n-1] - time[0,n-2]
let tmid = (time[1,n-1] + time[0,n-2]) / 2
let vim = (vi[1,n-1] + vi[0,n-2]) / 2
let iim = (ii[1,n-1] + ii[0,n-2]) / 2
* clk falling edges, at the sample after each
let tf = time[1,n-1]
let cl = v(clk) gt vh
let tfe = (cl[0,n-2] - cl[1,n-1]) gt 0.5
* ---- events ----
* DONE falling: frames 1 and 2
let c = v(done) gt vh
let tdr = vecmin(time*c + (1-c))
let c = (time gt tdr) * (v(done) lt vh)
let tdf1 = vecmin(time*c + (1-c))
let c = (time gt tdf1) * (v(done) gt vh)
let tdr = vecmin(time*c + (1-c))
let c = (time gt tdr) * (v(done) lt vh)
let tdf2 = vecmin(time*c + (1-c))
if tdf2 gt 0.5
  echo "testmode: DONE did not fall twice"
  quit 1
end
* window 0: topin high, from its rise to its fall, before frame 1
let c = v(xdut.topin) gt vh
let tw0r = vecmin(time*c + (1-c))
let c = (time gt tw0r) * (v(xdut.topin) lt vh)
let tw0f = vecmin(time*c + (1-c))
if tw0f gt tdf1 - 8*tclk + 0.2e-6
  echo "testmode: the current was not on the itest pin before frame 1"
  quit 1
end
* window 3: topin rising after frame 2; it is read to the end of its third
* phase 2, 0.1 us before its third cycle ends
let c = (time gt tdf2) * (v(xdut.topin) gt vh)
let tw3r = vecmin(time*c + (1-c))
if tw3r gt 0.5
  echo "testmode: the current never went to the itest pin after frame 2"
  quit 1
end
let tw3f = tw3r + 3*tclk - 0.1e-6
if tw3f gt time[n-1] + 1e-9
  echo "testmode: the run ends before window 3 does"
  quit 1
end
* ---- each frame in its mode over the whole frame (from its cycle 1 to
* its DONE falling): the range selected, the current into iin ----
let f = 1
foreach sl xdut.sel0 xdut.sel4
  if f eq 1
    let tdf = tdf1
  else
    let tdf = tdf2
  end
  let w = (time gt tdf - 8*tclk + 0.2e-6) * (time lt tdf)
  let ok = vecmin(v($sl)*w + 9*(1-w)) gt vh
  let ok = ok * (vecmin(v(xdut.toin)*w + 9*(1-w)) gt vh)
  let ok = ok * (vecmax(v(xdut.topin)*w) lt vh)
  if ok lt 0.5
    echo "testmode: frame $&f was not wholly on its forced range with the current into iin"
    quit 1
  end
  let f = f + 1
end
* ---- the windows on the pin: the range selected, the current on the pin,
* not into iin ----
let f = 0
foreach sl xdut.sel0 xdut.sel4
  if f eq 0
    let w = (time gt tw0r + 0.2e-6) * (time lt tw0f)
  else
    let w = (time gt tw3r + 0.2e-6) * (time le tw3f)
  end
  let ok = vecmin(v($sl)*w + 9*(1-w)) gt vh
  let ok = ok * (vecmin(v(xdut.topin)*w + 9*(1-w)) gt vh)
  let ok = ok * (vecmax(v(xdut.toin)*w) lt vh)
  if ok lt 0.5
    echo "testmode: window $&f was not on its forced range with the current on the pin"
    quit 1
  end
  let f = f + 3
end
* ---- frames 1 and 2: code and VOUT at DONE falling, and the last sample
* of the frame (p1 falling in cycle 8) ----
let f = 0
while f lt 2
  if f eq 0
    let tdf = tdf1
    let kx = 0
  else
    let tdf = tdf2
    let kx = 4
  end
  let idf = mean(time lt tdf) * n
  let rng = -1
  let nhot = 0
  let j = 0
  foreach cn code0 code1 code2 code3 code4
    let cv = v($cn)
    if cv[idf] gt vh
      let rng = j
      let nhot = nhot + 1
    end
    let j = j + 1
  end
  let c = (time gt tdf - tclk/2) * (v(xdut.p1) lt vh)
  let tp1f = vecmin(time*c + (1-c))
  if tp1f gt 0.5
    echo "testmode: p1 never fell in cycle 8 of the frame on R$&kx"
    quit 1
  end
  let ism = mean(time lt tp1f) * n - 1
  if f eq 0
    let range_r0 = rng
    let code_r0_ok = (nhot eq 1) * (rng eq kx)
    let vout_r0_v = vo[idf]
    let vs_r0 = vi[ism]
  else
    let range_r4 = rng
    let code_r4_ok = (nhot eq 1) * (rng eq kx)
    let vout_r4_v = vo[idf]
    let vs_r4 = vi[ism]
  end
  let f = f + 1
end
let vin_sample_r0_mv = vs_r0 * 1000
let vin_sample_r4_mv = vs_r4 * 1000
* ---- windows 0 and 3: the pin current averaged over the window's last
* phase 2 (the source long settled), and v(iin) over its last whole clock
* cycle: S1's charge injection moves iin by +-0.15 mV on R4 in each cycle
* (tt), and over a whole cycle it nets out, so that the cycle's mean
* is R4 || 1 Mohm times the steady current into iin, a stray share of the
* test current with it ----
let f = 0
while f lt 2
  if f eq 0
    let te = tw0f
    let kx = 0
  else
    let te = tw3f
    let kx = 4
  end
  * the last clk falling edge before the window's end
  let c = tfe * (tf lt te) * (tf gt te - tclk)
  let tcf = vecmax(tf*c)
  if tcf lt 1e-9
    echo "testmode: no clk falling edge in the last cycle of the window on R$&kx"
    quit 1
  end
  let m = (tmid gt tcf + 0.2e-6) * (tmid lt tcf + tclk/2 - 0.05e-6)
  let itest_a = mean(iim*dt*m) / mean(dt*m)
  let m = (tmid gt te - tclk) * (tmid lt te)
  let vioff = mean(vim*dt*m) / mean(dt*m)
  let inom = 1e-3 * 10^(-kx)
  if f eq 0
    let itest_r0_ua = itest_a * 1e6
    let itest_r0_err_pct = 100 * abs(itest_a / inom - 1)
    let iin_off_r0_uv = vioff * 1e6
    let iin_off_r0_pct = 100 * vioff / vs_r0
  else
    let itest_r4_ua = itest_a * 1e6
    let itest_r4_err_pct = 100 * abs(itest_a / inom - 1)
    let iin_off_r4_uv = vioff * 1e6
    let iin_off_r4_pct = 100 * vioff / vs_r4
  end
  let f = f + 1
end
* the lowest v(iin) from en release to the end (RV-5)
let ten = 12.06e-6
let w = time ge ten
let vin_min_mv = vecmin(vi*w + (1-w)) * 1000
* ---- figures ----
echo "vin_min_mv = $&vin_min_mv"
echo "itest_r0_ua = $&itest_r0_ua"
echo "itest_r0_err_pct = $&itest_r0_err_pct"
echo "iin_off_r0_uv = $&iin_off_r0_uv"
echo "iin_off_r0_pct = $&iin_off_r0_pct"
echo "range_r0 = $&range_r0"
echo "code_r0_ok = $&code_r0_ok"
echo "vout_r0_v = $&vout_r0_v"
echo "vin_sample_r0_mv = $&vin_sample_r0_mv"
echo "range_r4 = $&range_r4"
echo "code_r4_ok = $&code_r4_ok"
echo "vout_r4_v = $&vout_r4_v"
echo "vin_sample_r4_mv = $&vin_sample_r4_mv"
echo "itest_r4_ua = $&itest_r4_ua"
echo "itest_r4_err_pct = $&itest_r4_err_pct"
echo "iin_off_r4_uv = $&iin_off_r4_uv"
echo "iin_off_r4_pct = $&iin_off_r4_pct"
.endc
.end
