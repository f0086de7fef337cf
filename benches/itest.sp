itest: decade test currents, output flatness, toin/topin match and off leakage

* One itest under test, fed from the real bias block as on the chip: the
* chip benches' ideal 10 uA into bias's ibias, bias's ib_it sink on itest's
* reference node ib through the 0 V ammeter Vib, bias's other two outputs
* held at vdd - 0.8 V (mid of the bias bench's range). An ideal 10 uA sink on
* ib hid that the sink ran out of headroom there (doc/design-notes.md, itest).
* Set up case by case between operating points:
*   source off   ib_v: the reference node; ib_ua: the current that the sink
*                draws from it
*   to the pin   decade k to itest (topin), itest held at 0 V by the tester's
*                ammeter: I_k, against 1 mA / 10^k (err_pct)
*   into iin     decade k into iin (toin), iin held at 0, 12.5 and 25 mV:
*                match to the pin current at 12.5 mV (match_pct) and the
*                change from 0 to 25 mV (dv_pct, row itest_compliance)
*   off          iin at 25 mV: (a) steering off (toin = topin = 0) with the
*                1 mA decade selected, (b) en = 0 with toin and dsel0 high,
*                (c) no dsel with toin high; the largest is leak_pa
*   drift (PC-2) each decade to the pin and into iin at 12.5 mV at the
*                corner's temperature and supply, at its temperature and the
*                supply ends 1.62 and 1.98 V, and at the trim's 27 C and
*                1.8 V; the post script scripts/itest_drift.py prints each
*                decade's drift against 27 C and 1.8 V at the same process
*                (it_drift_pct_K, it_pin_drift_pct_K) and what is left after
*                the design constant of model/itest_drift.txt (it_resid_pct_K,
*                it_resid_max_pct; it_resid_ends_max_pct over the supply
*                ends). The same lines at tt at -40, 27 and 85 C are the
*                data of that constant's fit (make itest-drift).
* Decades k = 0..5 (1 mA to 10 nA; decade 5 for fine mode's trim of R4h):
* every line above and each itd: line runs over all six.
* Each figure is a DC operating point of this one pair (13 instances in one
* operating point once fell back to a wrong transient one,
* doc/design-notes.md). CPU (user + sys of signoff sim with its post script,
* two corners at a time, the machine shared), six decades on 792adf9 against
* five on 091f9af: tt 5.0 / 3.8 s, ss_cold 4.2 / 9.7 s, ss_hot 10.3 / 4.4 s,
* ff_hot 5.7 / 4.4 s, the four 25.2 / 22.3 s (which operating points need
* gmin stepping moves from corner to corner).

* ---- include ----
* signoff supplies the corner's models, .temp, the param vdd and the cells
* itest and bias.

* ---- options ----
.options reltol=1e-4

* ---- force ----
Vdd vdd 0 {vdd}
* the 10 uA reference into bias, as the chip's benches give it; bias's OTA
* and clkgen outputs on PMOS-diode-like loads at vdd - 0.8 V
Iref vdd ibias 10u
Vota vdd ib_ota 0.8
Vclk vdd ib_clk 0.8
* iin held by Vi, itest held at 0 V by the tester's ammeter Vp
Vi iin 0 0
Vp tp 0 0
* controls (0 or vdd), set by alter in .control
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vtoin toin 0 0
Vtopin topin 0 0
Ven en 0 {vdd}

* ---- DUT: bias and itest, as in spice/sukdecade.spice ----
* Vib: a 0 V ammeter between itest's ib and the sink's pin
xbias ibias ib_ota ibt ib_clk vdd 0 bias
Vib ib ibt 0
xdut iin tp ib d0 d1 d2 d3 d4 d5 toin topin en vdd 0 itest
* the circuit's temperature, in C, as a node voltage (for the itd: lines)
Btk tk 0 V = temper

* ---- control ----
.control
set num_threads=1
op
let vh = v(vdd)
set vh = "$&vh"
let tc = v(tk)
set tc = "$&tc"
* the reference node and the sink's current, with the source off
let ibv = v(ib)
let ibu = i(vib) * 1e6
set ibv = "$&ibv"
set ibu = "$&ibu"
* the results live in the const plot: each op starts a plot of its own
setplot const
let inom = vector(6)
let inom[0] = 1m
let inom[1] = 100u
let inom[2] = 10u
let inom[3] = 1u
let inom[4] = 100n
let inom[5] = 10n
let ip = vector(6)
let i0 = vector(6)
let i12 = vector(6)
let i25 = vector(6)
let lk = vector(3)
let k = 0
foreach d vd0 vd1 vd2 vd3 vd4 vd5
  alter $d dc = $vh
  * to the pin: current out of itest into the 0 V ammeter
  alter vtoin dc = 0
  alter vtopin dc = $vh
  alter vi dc = 0
  op
  let ip[k] = i(vp)
  * into iin at 0, 12.5 and 25 mV: current out of iin's holding source
  alter vtopin dc = 0
  alter vtoin dc = $vh
  op
  let i0[k] = i(vi)
  alter vi dc = 12.5m
  op
  let i12[k] = i(vi)
  alter vi dc = 25m
  op
  let i25[k] = i(vi)
  alter vtoin dc = 0
  alter $d dc = 0
  let k = k + 1
end
* off cases, iin at 25 mV
alter vi dc = 25m
alter vd0 dc = $vh
op
let lk[0] = abs(i(vi))
alter ven dc = 0
alter vtoin dc = $vh
op
let lk[1] = abs(i(vi))
alter ven dc = $vh
alter vd0 dc = 0
op
let lk[2] = abs(i(vi))
* ---- drift (PC-2): each decade to the pin (itest at 0 V) and into iin at
* 12.5 mV, at the corner's temperature and supply (ip and i12 above: tag c),
* at the corner's temperature and the supply ends 1.62 and 1.98 V other than
* the corner's own (tag e), and at the trim's 27 C and 1.8 V (tag r; last,
* since the corner's temperature is not set again). One line a decade:
*   itd: TAG T VDD K I_PIN I_IIN     (C, V, A; T from Btk, the circuit's)
* scripts/itest_drift.py reads them (the post script, and the fit of
* model/itest_drift.txt at tt) ----
setplot const
let k = 0
while k < 6
  let pk = ip[k]
  let ik = i12[k]
  echo "itd: c $tc $vh $&k $&pk $&ik"
  let k = k + 1
end
set tag = e
let isr = 0
foreach vs 1.62 1.98 1.8
  if $vs = 1.8
    set tag = r
    let isr = 1
    option temp=27
  end
  if abs($vs - $vh) < 1m and isr = 0
    continue
  end
  alter vdd dc = $vs
  alter ven dc = $vs
  alter vi dc = 12.5m
  op
  let tx = v(tk)
  set tx = "$&tx"
  setplot const
  let k = 0
  foreach d vd0 vd1 vd2 vd3 vd4 vd5
    alter $d dc = $vs
    alter vtoin dc = 0
    alter vtopin dc = $vs
    op
    let pk = i(vp)
    alter vtopin dc = 0
    alter vtoin dc = $vs
    op
    let ik = i(vi)
    alter vtoin dc = 0
    alter $d dc = 0
    echo "itd: $tag $tx $vs $&k $&pk $&ik"
    let k = k + 1
  end
end
echo "itd: end"
setplot const
let leak_pa = vecmax(lk) * 1e12
let err = 100 * abs(ip / inom - 1)
let err_pct = vecmax(err)
let match_pct = 100 * vecmax(abs(i12 / ip - 1))
let dv_pct = 100 * vecmax(abs(i25 / i0 - 1))
let i0u = ip[0] * 1e6
let i1u = ip[1] * 1e6
let i2u = ip[2] * 1e6
let i3u = ip[3] * 1e6
let i4u = ip[4] * 1e6
let i5u = ip[5] * 1e6
echo "ib_v = $ibv"
echo "ib_ua = $ibu"
echo "i0_ua = $&i0u"
echo "i1_ua = $&i1u"
echo "i2_ua = $&i2u"
echo "i3_ua = $&i3u"
echo "i4_ua = $&i4u"
echo "i5_ua = $&i5u"
echo "err_pct = $&err_pct"
echo "leak_pa = $&leak_pa"
echo "match_pct = $&match_pct"
echo "dv_pct = $&dv_pct"
.endc

.end
