* scamp: the amplifier alone on ideal phases - gain, settling, pedestal, flatness, current
* The phases follow the architecture's timing (period 4 us, clk high = phase 1):
* clk rises at t0; p1e rises at t0+100 ns (reset, p2 still high); p2 falls at
* t0+250 ns; p1 rises at t0+260 ns (track); at t0+2 us p1e falls, p1 5 ns
* later, p2 10 ns after p1 (amplify until the next t0+100 ns). Edges 2 ns.
* iin is an ideal voltage source V_IN, changed in phase 2 (S1 open), so each
* cycle resets, tracks, stores and amplifies for real. Cycles (t0 at clk rise):
*   cycle 0  t0 = -0.1 us  V_IN = 0       warm-up (starts in reset)
*   cycle 1  t0 =  3.9 us  V_IN = 0       -> v0   at 7.9 us
*   cycle 2  t0 =  7.9 us  V_IN = 25 mV   -> v25  at 11.9 us
*   cycle 3  t0 = 11.9 us  V_IN = 0       (repeat of the zero)
*   cycle 4  t0 = 15.9 us  V_IN = 40 mV   -> v40  at 19.9 us
*   cycle 5  t0 = 19.9 us  V_IN = 2.5 mV  -> v2p5 at 23.9 us
*   cycle 6  t0 = 23.9 us  V_IN = 25 mV, 20 us amplify phase -> v25l at 45.9 us
*   cycle 7  t0 = 45.9 us  V_IN = 40 mV, 20 us amplify phase -> v40l at 67.9 us
* "End of a 2 us phase" is the next clk rising edge (t0 + 4 us, 1.985 us after
* p2 rises), when the comparators strobe and the host samples VOUT.
* Load: the ADC's 1 pF and both comparators themselves on vout (cmp against
* VTHR, cmpn against VOVR, on their own supply so that iq_ua stays the
* amplifier's), so that vout sees their real input over its swing: the
* preamplifier pairs (cmp lvt PMOS 10/4, cmpn NMOS 10/2) in whatever state
* vout puts them. Static: strb held low. In the system strb is high only for
* ~23 ns after clk rising, in the next phase 1, after VOUT has been read; the
* whole amplify phase, which gain and settle_pct judge, sees the comparators
* in reset, as here. Their strobe kick on vout is the cmp bench's figure
* (cmp.kick_both_mv).

*---- include ----
* models, .temp, the vdd parameter and spice/scamp.spice come from signoff

*---- options ----
.options method=gear vntol=1e-7 abstol=1e-13 reltol=1e-5

*---- parameters ----
.param vrst = 0.2

*---- force ----
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst vrst 0 {vrst}
Iib ib 0 10u
* phases: 0/1 PWL scaled to 0/vdd
Ep1e p1e 0 u1e 0 {vdd}
Ep1 p1 0 u1 0 {vdd}
Ep2 p2 0 u2 0 {vdd}
Vu1e u1e 0 PWL(
+ 0n 1  1900n 1  1902n 0  4000n 0  4002n 1  5900n 1
+ 5902n 0  8000n 0  8002n 1  9900n 1  9902n 0  12000n 0
+ 12002n 1  13900n 1  13902n 0  16000n 0  16002n 1  17900n 1
+ 17902n 0  20000n 0  20002n 1  21900n 1  21902n 0  24000n 0
+ 24002n 1  25900n 1  25902n 0  46000n 0  46002n 1  47900n 1
+ 47902n 0
+ )
Vu1 u1 0 PWL(
+ 0n 0  160n 0  162n 1  1905n 1  1907n 0  4160n 0
+ 4162n 1  5905n 1  5907n 0  8160n 0  8162n 1  9905n 1
+ 9907n 0  12160n 0  12162n 1  13905n 1  13907n 0  16160n 0
+ 16162n 1  17905n 1  17907n 0  20160n 0  20162n 1  21905n 1
+ 21907n 0  24160n 0  24162n 1  25905n 1  25907n 0  46160n 0
+ 46162n 1  47905n 1  47907n 0
+ )
Vu2 u2 0 PWL(
+ 0n 1  150n 1  152n 0  1915n 0  1917n 1  4150n 1
+ 4152n 0  5915n 0  5917n 1  8150n 1  8152n 0  9915n 0
+ 9917n 1  12150n 1  12152n 0  13915n 0  13917n 1  16150n 1
+ 16152n 0  17915n 0  17917n 1  20150n 1  20152n 0  21915n 0
+ 21917n 1  24150n 1  24152n 0  25915n 0  25917n 1  46150n 1
+ 46152n 0  47915n 0  47917n 1
+ )
* the comparators' references and supply (strb held low: reset)
Vthr vthr 0 0.26
Vovr vovr 0 1.15
Vcdd cvdd 0 {vdd}
Vstrb strb 0 0
Vin iin 0 PWL(
+ 0n 0  2900n 0  2901n 0  6900n 0  6901n 0.025  10900n 0.025
+ 10901n 0  14900n 0  14901n 0.04  18900n 0.04  18901n 0.0025  22900n 0.0025
+ 22901n 0.025  26900n 0.025  26901n 0.04
+ )


*---- DUT ----
Xdut iin vout vrst p1 p1e p2 ib vdd vss scamp
Cload vout 0 1p
Xcmp vout vthr strb qthr cvdd vss cmp
Xcmpn vout vovr strb qovr cvdd vss cmpn

*---- measures ----
* in .control after the transient: VOUT at the end of each cycle (above),
* VOUT at the end of a reset (just before p1e falls in cycle 1), vdd current
* averaged over cycle 1 (the 10 uA reference through the OTA's diode included).

*---- probe ----
.save v(vout) v(vrst) v(iin) v(p1e) v(p1) v(p2) v(xdut.x) v(xdut.a) i(Vdd)

*---- control ----
.control
set num_threads=1
tran 1n 68u 0 5n
* values are read on a 1 ns grid (linearize), index = time in ns; ngspice's
* meas would print extra "name = value" lines
linearize v(vout) v(vrst) i(Vdd)
let vo = v(vout)
let v0 = vo[7900]
let v0b = vo[15900]
let v25 = vo[11900]
let v40 = vo[19900]
let v2p5 = vo[23900]
let v25l = vo[45900]
let v40l = vo[67900]
let vres = vo[5890]
let vrv = v(vrst)
let vr = vrv[7900]
let idd = i(Vdd)
let ivdd = mean(idd[3900,7900])
if length(vo) < 67901
  echo "scamp: the transient did not reach 68 us"
else
  let g25 = (v25 - v0) / 25m
  let g40 = (v40 - v0) / 40m
  let g2p5 = (v2p5 - v0) / 2.5m
  let s25 = 100 * abs(v25 - v25l) / abs(v25l - v0)
  let s40 = 100 * abs(v40 - v40l) / abs(v40l - v0)
  let ped = 1000 * (v0 - vr)
  let resmv = 1000 * (vres - vr)
  let rep = 1000 * (v0b - v0)
  let f1 = abs(g40 / g25 - 1)
  let f2 = abs(g2p5 / g25 - 1)
  let f3 = abs(g2p5 / g40 - 1)
  let flat = 100 * f1
  if f2 > f1
    let flat = 100 * f2
  end
  if 100 * f3 > flat
    let flat = 100 * f3
  end
  let iq = -1e6 * ivdd
  echo "gain = $&g25"
  echo "gain = $&g40"
  echo "gain_2p5mv = $&g2p5"
  echo "settle_pct = $&s25"
  echo "settle_pct = $&s40"
  echo "ped_mv = $&ped"
  echo "reset_mv = $&resmv"
  echo "repeat_mv = $&rep"
  echo "flat_pct = $&flat"
  echo "iq_ua = $&iq"
end
.endc
.end
