bank: decade resistances, curvature, leakage, make-before-break and the R4 -> R0 kick

* ---- include ----
* signoff supplies the corner's models, .temp, the param vdd and the cell bank.

* ---- options ----
.options method=gear reltol=1e-4

* ---- parameters ----
* isig: the 196 nA frame end on R4 (iin ~22 mV); ibig: full scale on R0
.param isig=196n ibig=2m

* ---- force ----
Vdd vdd 0 {vdd}
* transient DUT (xt): the specification's source model, ideal current || 1 Mohm || 5 pF
Isrc 0 iin PWL(0 {isig} 22u {isig} 22.1u {ibig} 30u {ibig})
Rsrc iin 0 1Meg
Csrc iin 0 5p
* select sequence (one-hot, old falls and new rises at the same instant, 100 ps edges):
*  0..10u R4 at 196 nA (settled) | 10u R4->R0 (the kick case) | 12u R0->R1 | 13u R1->R2
*  14u R2->R3 | 15u R3->R4 | 20u en falls (R4->R0 by en) | 20.5u sel4->sel0 | 21u en rises
*  22u..22.1u current to 2 mA on R0
Vs0 s0 0 PWL(0 0 10u 0 10.0001u {vdd} 12u {vdd} 12.0001u 0 20.5u 0 20.5001u {vdd})
Vs1 s1 0 PWL(0 0 12u 0 12.0001u {vdd} 13u {vdd} 13.0001u 0)
Vs2 s2 0 PWL(0 0 13u 0 13.0001u {vdd} 14u {vdd} 14.0001u 0)
Vs3 s3 0 PWL(0 0 14u 0 14.0001u {vdd} 15u {vdd} 15.0001u 0)
Vs4 s4 0 PWL(0 {vdd} 10u {vdd} 10.0001u 0 15u 0 15.0001u {vdd} 20.5u {vdd} 20.5001u 0)
Ven en 0 PWL(0 {vdd} 20u {vdd} 20.0001u 0 21u 0 21.0001u {vdd})
* DC DUTs (xd0..xd4): one per range, range k selected, iin forced by Vd through
* an ammeter each
Vd id 0 dc 12m
Va0 id id0 0
Va1 id id1 0
Va2 id id2 0
Va3 id id3 0
Va4 id id4 0
* leakage DUT (xl): supply off, every gate at vss, iin at 25 mV (the four off
* resistors of an R4 selection plus R4 itself off: at least the leakage asked for)
Vl il 0 dc 25m

* ---- DUT ----
xt  iin s0 s1 s2 s3 s4 en vdd 0 bank
xd0 id0 vdd 0 0 0 0 vdd vdd 0 bank
xd1 id1 0 vdd 0 0 0 vdd vdd 0 bank
xd2 id2 0 0 vdd 0 0 vdd vdd 0 bank
xd3 id3 0 0 0 vdd 0 vdd vdd 0 bank
xd4 id4 0 0 0 0 vdd vdd vdd 0 bank
xl  il 0 0 0 0 0 0 0 0 bank

* ---- measures ----
* in .control: .op and .dc per range, then the transient

* ---- probe ----
.save v(iin) v(vdd) v(xt.g0) v(xt.g1) v(xt.g2) v(xt.g3) v(xt.g4) i(vl) i(va0) i(va1) i(va2) i(va3) i(va4)

* ---- control ----
.control
set num_threads=1
* leakage of the unpowered bank at 25 mV on iin, and the supply value
op
let leak = -i(vl)*1e9
let vdd_v = v(vdd)
set leak_s = "$&leak"
set vdd_s = "$&vdd_v"
* resistance at 12 mV and curvature R(25 mV)/R(2.5 mV) - 1 of each range
dc vd 2.5m 25m 0.5m
let rr = vector(5)
let cc = vector(5)
let k = 0
while k < 5
  let ik = i(va0)
  if k = 1
    let ik = i(va1)
  end
  if k = 2
    let ik = i(va2)
  end
  if k = 3
    let ik = i(va3)
  end
  if k = 4
    let ik = i(va4)
  end
  let i12 = 0
  let i25 = 0
  let i2p5 = 0
  meas dc i12 find ik at=12m > /dev/null
  meas dc i25 find ik at=25m > /dev/null
  meas dc i2p5 find ik at=2.5m > /dev/null
  let rr[k] = 12m / i12
  let cc[k] = 100 * ((25m / i25) / (2.5m / i2p5) - 1)
  let k = k + 1
end
let rat = vector(4)
let rat[0] = rr[1] / rr[0]
let rat[1] = rr[2] / rr[1]
let rat[2] = rr[3] / rr[2]
let rat[3] = rr[4] / rr[3]
let ratio_min = vecmin(rat)
let ratio_max = vecmax(rat)
let curv = vecmax(cc)
let r0 = rr[0]
let r1 = rr[1]
let r2 = rr[2]
let r3 = rr[3]
let r4 = rr[4]
echo "r0_ohm = $&r0"
echo "r1_ohm = $&r1"
echo "r2_ohm = $&r2"
echo "r3_ohm = $&r3"
echo "r4_ohm = $&r4"
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "curv_pct = $&curv"
echo "leak_na = $leak_s"
* transient: edges, kick, 2 mA
tran 0.2n 24u 0 2n
let vth = 0.9 * $vdd_s
meas tran vpre find v(iin) at=9.99u > /dev/null
meas tran vpk1 max v(iin) from=10u to=11u > /dev/null
meas tran vpre2 find v(iin) at=19.99u > /dev/null
meas tran vpk2 max v(iin) from=20u to=21u > /dev/null
meas tran vmax max v(iin) from=0 to=24u > /dev/null
meas tran vmin min v(iin) from=0 to=24u > /dev/null
meas tran v2m avg v(iin) from=23.5u to=24u > /dev/null
* make-before-break: new gate above 90% vdd to old gate below 90% vdd
meas tran ta_on  when v(xt.g0)=$&vth rise=1 from=10u > /dev/null
meas tran ta_off when v(xt.g4)=$&vth fall=1 from=10u > /dev/null
meas tran tb_on  when v(xt.g1)=$&vth rise=1 from=12u > /dev/null
meas tran tb_off when v(xt.g0)=$&vth fall=1 from=12u > /dev/null
meas tran tc_on  when v(xt.g2)=$&vth rise=1 from=13u > /dev/null
meas tran tc_off when v(xt.g1)=$&vth fall=1 from=13u > /dev/null
meas tran td_on  when v(xt.g3)=$&vth rise=1 from=14u > /dev/null
meas tran td_off when v(xt.g2)=$&vth fall=1 from=14u > /dev/null
meas tran te_on  when v(xt.g4)=$&vth rise=1 from=15u > /dev/null
meas tran te_off when v(xt.g3)=$&vth fall=1 from=15u > /dev/null
meas tran tf_on  when v(xt.g0)=$&vth rise=1 from=20u > /dev/null
meas tran tf_off when v(xt.g4)=$&vth fall=1 from=20u > /dev/null
let ov = vector(6)
let ov[0] = ta_off - ta_on
let ov[1] = tb_off - tb_on
let ov[2] = tc_off - tc_on
let ov[3] = td_off - td_on
let ov[4] = te_off - te_on
let ov[5] = tf_off - tf_on
let overlap = vecmin(ov) * 1e9
let kick1 = (vpk1 - vpre) * 1e3
let kick2 = (vpk2 - vpre2) * 1e3
let kick = kick1
if kick2 > kick1
  let kick = kick2
end
echo "overlap_ns = $&overlap"
let vpre_mv = vpre * 1e3
let vmax_mv = vmax * 1e3
let v2m_mv = v2m * 1e3
echo "vpre_mv = $&vpre_mv"
echo "kick_mv = $&kick"
echo "vin_max_mv = $&vmax_mv"
let vmin_mv = vmin * 1e3
echo "vin_min_mv = $&vmin_mv"
echo "vin2m_mv = $&v2m_mv"
.endc

.end
