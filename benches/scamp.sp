* scamp: the amplifier on clkgen's phases - gain, settling, pedestal, flatness, current
* clkgen (its schematic, on its own supply, ib an ideal 10 uA sink) makes p1,
* p1e, p2 and strb from clk (period 4 us, clk high = phase 1, 2 ns edges),
* with the chip's timing and edges: p1e rises ~150 ns after clk rising (reset,
* p2 still high), p2 falls ~400 ns and p1 rises ~430 ns after it (track); at
* clk falling p1e falls ~4 ns later, in 60 to 90 ps (10-90%), p1 ~13 ns after
* p1e, p2 ~20 ns after p1 (amplify until the next clk rising). The pedestal
* follows p1e's fall time: the ideal 2 ns edges this bench had before read it
* 3.3 mV high at tt (doc/design-notes.md, scamp).
* iin is an ideal voltage source V_IN, changed in phase 2 (S1 open), so each
* cycle resets, tracks, stores and amplifies for real. Cycles (t0 at clk rise):
*   cycle 0  t0 = -0.1 us  V_IN = 0       warm-up (clk high at t = 0: the
*                                          operating point is phase 1)
*   cycle 1  t0 =  3.9 us  V_IN = 0       -> v0   at 7.9 us
*   cycle 2  t0 =  7.9 us  V_IN = 25 mV   -> v25  at 11.9 us
*   cycle 3  t0 = 11.9 us  V_IN = 0       (repeat of the zero)
*   cycle 4  t0 = 15.9 us  V_IN = 40 mV   -> v40  at 19.9 us
*   cycle 5  t0 = 19.9 us  V_IN = 2.5 mV  -> v2p5 at 23.9 us
*   cycle 6  t0 = 23.9 us  V_IN = 25 mV, 20 us amplify phase -> v25l at 45.9 us
*   cycle 7  t0 = 45.9 us  V_IN = 40 mV, 20 us amplify phase -> v40l at 67.9 us
* "End of a 2 us phase" is 1 ns before the next clk rising edge (t0 + 4 us),
* when the host samples VOUT, just before the comparators strobe; p2 rises
* ~37 ns after clk falls, so the amplify phase is ~1.96 us.
* Load: the ADC's 1 pF and the three comparators themselves on vout (cmp
* against VTHR, cmpn against VOVR, fine mode's cmpf, a cmp, against VTHF;
* on their own supply so that iq_ua stays the
* amplifier's), so that vout sees their real input over its swing: the
* preamplifier pairs (cmp lvt PMOS 10/4, cmpn NMOS 10/2) in whatever state
* vout puts them. clkgen's strb strobes them for ~23 ns after each clk rising,
* after VOUT has been read and before p1e resets it, as on the chip; the
* whole amplify phase, which gain and settle_pct judge, sees them in reset.
* Their strobe kick on vout is the cmp bench's figure (cmp.kick_vout_mv).

*---- include ----
* models, .temp, the vdd parameter, scamp (extracted), clkgen, cmp and cmpn
* come from signoff

*---- options ----
.options method=gear vntol=1e-7 abstol=1e-13 reltol=1e-5

*---- parameters ----
.param vrst = 0.2

*---- force ----
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst vrst 0 {vrst}
Iib ib 0 10u
* clk: 0/1 PWL scaled to 0/vdd, high at t = 0; rises at each t0 above
Eclk clk 0 uclk 0 {vdd}
Vuclk uclk 0 PWL(
+ 0n 1  1900n 1  1902n 0  3900n 0  3902n 1  5900n 1  5902n 0  7900n 0
+ 7902n 1  9900n 1  9902n 0  11900n 0  11902n 1  13900n 1  13902n 0  15900n 0
+ 15902n 1  17900n 1  17902n 0  19900n 0  19902n 1  21900n 1  21902n 0  23900n 0
+ 23902n 1  25900n 1  25902n 0  45900n 0  45902n 1  47900n 1  47902n 0  67900n 0
+ 67902n 1
+ )
* clkgen's supply and reference (the bias block's 10 uA)
Vkdd kvdd 0 {vdd}
Iik ibk 0 10u
Xclkg clk ibk p1 p1e p2 strb lclk kvdd vss clkgen
* the comparators' references and supply (strb from clkgen)
Vthr vthr 0 0.26
Vovr vovr 0 1.15
Vthf vthf 0 0.39
Vcdd cvdd 0 {vdd}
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
Xcmpf vout vthf strb qthf cvdd vss cmp

*---- measures ----
* in .control after the transient: VOUT at the end of each cycle (above, 1 ns
* before clk rises), VOUT at the end of a reset (14 ns before p1e falls in
* cycle 1), vdd current averaged over cycle 1 (the 10 uA reference through
* the OTA's diode included; clkgen and the comparators have their own).

*---- probe ----
.save v(vout) v(vrst) v(iin) v(clk) v(p1e) v(p1) v(p2) v(strb) v(xdut.x) v(xdut.a) i(Vdd)

*---- control ----
.control
set num_threads=1
* steps of at most 20 ns: against 5 ns, at ff_hot, gain, ped_mv and
* settle_pct agree to 1e-4 of their value and flat_pct to 2% of its 0.048%,
* in 56 s of CPU against 80 (signoff sim on 29ec6ee)
tran 1n 68u 0 20n
* values are read on a 1 ns grid (linearize), index = time in ns; ngspice's
* meas would print extra "name = value" lines
linearize v(vout) v(vrst) i(Vdd)
let vo = v(vout)
let v0 = vo[7899]
let v0b = vo[15899]
let v25 = vo[11899]
let v40 = vo[19899]
let v2p5 = vo[23899]
let v25l = vo[45899]
let v40l = vo[67899]
let vres = vo[5890]
let vrv = v(vrst)
let vr = vrv[7899]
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
