bank: decade and half-decade resistances, curvature, leakage, make-before-break and R0's turn-on kick from every range, R0h's from R0

* One bank under test (xt). Its DC figures come from the same instance:
* between analyses the bench alters the sources' DC values (selects, en,
* supply) and closes a forcing path onto iin; the transient then runs on the
* sources' PWL waves with the forcing path open.

* ---- include ----
* signoff supplies the corner's models, .temp, the param vdd and the cell bank.

* ---- options ----
.options method=gear reltol=1e-4

* ---- parameters ----
* top of each range (~30 mV on R_k || 1 Mohm at tt): R1 240 uA, R2 24 uA,
* R3 2.4 uA, R4 240 nA; ibig: full scale on R0; i0h: R0 <-> R0h (fine mode:
* 7.5 mV on R0, below the 7.9 mV threshold, and ~24 mV on R0h at tt)
.param i1=240u i2=24u i3=2.4u i4=240n ibig=2m i0h=640u
* ---- force ----
Vdd vdd 0 dc {vdd}
* the supply's value as a node the control section reads
Vpv pvdd 0 {vdd}
* the specification's source model, ideal current || 1 Mohm || 5 pF (its DC
* value is 0: the DC analyses force iin through Rf instead)
Isrc 0 iin dc 0 PWL(0 {i4} 3.5u {i4} 3.6u {ibig} 4.5u {ibig} 4.6u {i1}
+ 8u {i1} 8.1u {i2} 12u {i2} 12.1u {i3} 16.5u {i3} 16.6u {i4} 25u {i4} 25.1u {i0h} 30u {i0h})
Rsrc iin 0 1Meg
Csrc iin 0 5p
* selects, one-hot, old falls and new rises at the same instant (100 ps edges).
* Step-ups are the search's own (R0 -> R1 -> ... one range at a time); each
* Rk -> R0 edge starts from Rk settled at the top of its range, and has 2 us
* to itself (R0's segments take up to ~1 us to come up, at ss_hot):
*  0      R4 at 240 nA (settled by the operating point), en high
*  1u     en falls: R4 -> R0 by en      | 2.5u sel4 -> sel0 | 3u en rises
*  3.5u   2 mA on R0 (vin2m_mv)         | 4.5u 240 uA
*  5u     R0 -> R1 | 6u R1 -> R0 (kick_r1)                           | 8u 24 uA
*  8.5u   R0 -> R1 | 9u R1 -> R2 | 10u R2 -> R0 (kick_r2)            | 12u 2.4 uA
*  12.5u  R0 -> R1 | 13u R1 -> R2 | 13.5u R2 -> R3 | 14.5u R3 -> R0 (kick_r3) | 16.5u 240 nA
*  17u    R0 -> R1 | 17.5u R1 -> R2 | 18u R2 -> R3 | 18.5u R3 -> R4 | 23u R4 -> R0 (kick_r4)
*  25u    640 uA on R0 | 26u R0 -> R0h (kick_r0h: R0h's turn-on while R0 holds)
*  28u    R0h -> R0 (kick_from_r0h: R0's turn-on from R0h at ~24 mV)
* sel1h..sel4h stay low in the transient (their drivers are R1..R4's); the DC
* analyses select each of the ten resistors in turn
Vs0 s0 0 dc 0 PWL(0 0 2.5u 0 2.5001u {vdd} 5u {vdd} 5.0001u 0 6u 0 6.0001u {vdd}
+ 8.5u {vdd} 8.5001u 0 10u 0 10.0001u {vdd} 12.5u {vdd} 12.5001u 0 14.5u 0 14.5001u {vdd}
+ 17u {vdd} 17.0001u 0 23u 0 23.0001u {vdd} 26u {vdd} 26.0001u 0 28u 0 28.0001u {vdd})
Vs1 s1 0 dc 0 PWL(0 0 5u 0 5.0001u {vdd} 6u {vdd} 6.0001u 0 8.5u 0 8.5001u {vdd}
+ 9u {vdd} 9.0001u 0 12.5u 0 12.5001u {vdd} 13u {vdd} 13.0001u 0
+ 17u 0 17.0001u {vdd} 17.5u {vdd} 17.5001u 0)
Vs2 s2 0 dc 0 PWL(0 0 9u 0 9.0001u {vdd} 10u {vdd} 10.0001u 0 13u 0 13.0001u {vdd}
+ 13.5u {vdd} 13.5001u 0 17.5u 0 17.5001u {vdd} 18u {vdd} 18.0001u 0)
Vs3 s3 0 dc 0 PWL(0 0 13.5u 0 13.5001u {vdd} 14.5u {vdd} 14.5001u 0 18u 0 18.0001u {vdd}
+ 18.5u {vdd} 18.5001u 0)
Vs4 s4 0 dc 0 PWL(0 {vdd} 2.5u {vdd} 2.5001u 0 18.5u 0 18.5001u {vdd} 23u {vdd} 23.0001u 0)
Vs0h s0h 0 dc 0 PWL(0 0 26u 0 26.0001u {vdd} 28u {vdd} 28.0001u 0)
Vs1h s1h 0 dc 0
Vs2h s2h 0 dc 0
Vs3h s3h 0 dc 0
Vs4h s4h 0 dc 0
Ven en 0 dc 0 PWL(0 {vdd} 1u {vdd} 1.0001u 0 3u 0 3.0001u {vdd})
* DC forcing path: Vd onto iin through Rf, 1 Tohm (open) in the transient and
* 1 mohm (closed) in the DC analyses; Vam measures the bank's own current
Vd fd 0 dc 0
Rf fd iin 1T
Vam iin iinb 0

* ---- DUT ----
xt iinb s0 s1 s2 s3 s4 s0h s1h s2h s3h s4h en vdd 0 bank

* ---- measures ----
* in .control: leakage (.op), resistance and curvature per range (.dc), then
* the transient

* ---- probe ----
.save v(iin) v(pvdd) v(xt.g0) v(xt.g1) v(xt.g2) v(xt.g3) v(xt.g4) v(xt.g0h) i(vam)

* ---- control ----
* A measure that fails leaves its vector unset or stale: each one's result is
* checked and the run stops (quit 1) with a message and no figure.
.control
set num_threads=1
alter rf resistance = 1m
* leakage of the unpowered bank (supply, en and every select at 0, so every
* gate is at vss) with iin at 25 mV
alter vdd dc = 0
alter vd dc = 25m
op
let vdv = v(pvdd)
set vdv = "$&vdv"
let leak = i(vam)*1e9
echo "leak_na = $&leak"
alter vdd dc = $vdv
alter ven dc = $vdv
* resistance at 12 mV and curvature R(25 mV)/R(2.5 mV) - 1, range k selected
* (the five decades, then the five half-decades); each .dc makes a new plot,
* so the results travel in shell variables
foreach k 0 1 2 3 4 0h 1h 2h 3h 4h
  alter vs0 dc = 0
  alter vs1 dc = 0
  alter vs2 dc = 0
  alter vs3 dc = 0
  alter vs4 dc = 0
  alter vs0h dc = 0
  alter vs1h dc = 0
  alter vs2h dc = 0
  alter vs3h dc = 0
  alter vs4h dc = 0
  alter vs$k dc = $vdv
  * only the three points that the figures read: 12 mV, then 2.5 and 25 mV
  dc vd 12m 12m 1m
  let vi = v(iin)
  let ib = i(vam)
  if length(vi) < 1
    echo "bank: the DC point of range $k at 12 mV failed"
    quit 1
  end
  let r12 = vi / ib
  set r$k = "$&r12"
  dc vd 2.5m 25m 22.5m
  let vi = v(iin)
  let ib = i(vam)
  if length(vi) < 2
    echo "bank: the DC sweep of range $k stopped early"
    quit 1
  end
  let cv = 100 * ((vi[1] / ib[1]) / (vi[0] / ib[0]) - 1)
  set c$k = "$&cv"
end
* the half-decade selects have no wave of their own but sel0h's: back to 0
* for the transient
alter vs1h dc = 0
alter vs2h dc = 0
alter vs3h dc = 0
alter vs4h dc = 0
let rr = vector(5)
let cc = vector(5)
let rr[0] = $r0
let rr[1] = $r1
let rr[2] = $r2
let rr[3] = $r3
let rr[4] = $r4
let cc[0] = $c0
let cc[1] = $c1
let cc[2] = $c2
let cc[3] = $c3
let cc[4] = $c4
let rat = vector(4)
let rat[0] = rr[1] / rr[0]
let rat[1] = rr[2] / rr[1]
let rat[2] = rr[3] / rr[2]
let rat[3] = rr[4] / rr[3]
let ratio_min = vecmin(rat)
let ratio_max = vecmax(rat)
let curv = vecmax(cc)
echo "r0_ohm = $r0"
echo "r1_ohm = $r1"
echo "r2_ohm = $r2"
echo "r3_ohm = $r3"
echo "r4_ohm = $r4"
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "curv_pct = $&curv"
* the half-decades: R_kh, R_kh / R_k, their curvature
let rh = vector(5)
let ch = vector(5)
let rh[0] = $r0h
let rh[1] = $r1h
let rh[2] = $r2h
let rh[3] = $r3h
let rh[4] = $r4h
let ch[0] = $c0h
let ch[1] = $c1h
let ch[2] = $c2h
let ch[3] = $c3h
let ch[4] = $c4h
let rath = rh / rr
let rath0 = rath[0]
let rath1 = rath[1]
let rath2 = rath[2]
let rath3 = rath[3]
let rath4 = rath[4]
let ratioh_min = vecmin(rath)
let ratioh_max = vecmax(rath)
let curvh = vecmax(ch)
echo "r0h_ohm = $r0h"
echo "r1h_ohm = $r1h"
echo "r2h_ohm = $r2h"
echo "r3h_ohm = $r3h"
echo "r4h_ohm = $r4h"
echo "ratioh0 = $&rath0"
echo "ratioh1 = $&rath1"
echo "ratioh2 = $&rath2"
echo "ratioh3 = $&rath3"
echo "ratioh4 = $&rath4"
echo "ratioh_min = $&ratioh_min"
echo "ratioh_max = $&ratioh_max"
echo "curvh_pct = $&curvh"
echo "curvh_r0h_pct = $c0h"
echo "curvh_r1h_pct = $c1h"
echo "curvh_r2h_pct = $c2h"
echo "curvh_r3h_pct = $c3h"
echo "curvh_r4h_pct = $c4h"
* transient on the PWL waves, forcing path open
alter rf resistance = 1T
tran 0.2n 30u 0 2n
let vh = 0.9 * v(pvdd)[0]
let tt = time
let vi = v(iin)
* kick: the largest rise of v(iin) above the lowest value it has had since
* the edge (each segment of R0 can lift iin above a
* level that the segments before it have lowered; a rise above the level at
* the edge alone would hide that)
let te = vector(5)
let te[0] = 1u
let te[1] = 6u
let te[2] = 10u
let te[3] = 14.5u
let te[4] = 23u
let kk = vector(5)
let vb = vector(5)
let n = length(tt)
let j = 0
while j < 5
  let tj = te[j]
  let i = mean(tt le tj) * n - 1
  let ie = mean(tt le tj + 1.95u) * n
  if ie - i < 10
    echo "bank: no samples after the edge at $&tj s"
    quit 1
  end
  let vb[j] = vi[i]
  let lo = vi[i]
  let rise = 0
  while i < ie
    let x = vi[i]
    if x < lo
      let lo = x
    end
    if x - lo > rise
      let rise = x - lo
    end
    let i = i + 1
  end
  let kk[j] = rise * 1e3
  let j = j + 1
end
let kick_en = kk[0]
let kick_r1 = kk[1]
let kick_r2 = kk[2]
let kick_r3 = kk[3]
let kick_r4 = kk[4]
let kick = vecmax(kk)
* R0's turn-on from R0h at 28 us: as the five above (rise above the lowest
* value since the edge, 1.95 us)
let i = mean(tt le 28u) * n - 1
let ie = mean(tt le 29.95u) * n
if ie - i < 10
  echo "bank: no samples after the edge at 28 us"
  quit 1
end
let lo = vi[i]
let rise = 0
while i < ie
  let x = vi[i]
  if x < lo
    let lo = x
  end
  if x - lo > rise
    let rise = x - lo
  end
  let i = i + 1
end
let kick_from_r0h = rise * 1e3
* R0h's turn-on from R0 at 26 us: iin then steps up to ~3.2x as R0 turns off,
* so the kick is the rise above the lowest value since the edge while R0 still
* holds iin, up to the first sample with g0 below 90% of vdd
let g0 = v(xt.g0)
let w = (tt ge 26u) * (tt le 27.95u)
let c = w * (g0 lt vh)
let tend = vecmin(tt * c + (1 - c))
if tend > 0.5
  echo "bank: R0 never turned off after the edge at 26 us"
  quit 1
end
let i = mean(tt le 26u) * n - 1
let ie = mean(tt le tend) * n
if ie - i < 10
  echo "bank: no samples after the edge at 26 us"
  quit 1
end
let lo = vi[i]
let rise = 0
while i < ie
  let x = vi[i]
  if x < lo
    let lo = x
  end
  if x - lo > rise
    let rise = x - lo
  end
  let i = i + 1
end
let kick_r0h = rise * 1e3
let kh = vector(2)
let kh[0] = kick_r0h
let kh[1] = kick_from_r0h
let kickh = vecmax(kh)
* make-before-break: the new gate above 90% of vdd to the old gate below 90%,
* each edge; a crossing that never happens leaves 1 s and fails the row
* make-before-break on each of the 15 edges at time ea: the first sample in
* the edge's window with the new gate (en) above 90% of vdd, and the first with
* the old gate (eo) below it; windows end before the next edge (0.45 us on
* step-ups, 1.95 us on R0 turn-on). A crossing that never happens fails the row.
* edges: en R4->R0, R0->R1, R1->R0, R0->R1, R1->R2, R2->R0, R0->R1, R1->R2,
* R2->R3, R3->R0, R0->R1, R1->R2, R2->R3, R3->R4, R4->R0
compose ea values 1u 5u 6u 8.5u 9u 10u 12.5u 13u 13.5u 14.5u 17u 17.5u 18u 18.5u 23u
compose en values 0 1 0 1 2 0 1 2 3 0 1 2 3 4 0
compose eo values 4 0 1 0 1 2 0 1 2 3 0 1 2 3 4
let g1 = v(xt.g1)
let g2 = v(xt.g2)
let g3 = v(xt.g3)
let g4 = v(xt.g4)
let ov = vector(15)
let m = 0
while m < 15
  let ta = ea[m]
  let kn = en[m]
  let ko = eo[m]
  let gn = g0*(kn eq 0) + g1*(kn eq 1) + g2*(kn eq 2) + g3*(kn eq 3) + g4*(kn eq 4)
  let go = g0*(ko eq 0) + g1*(ko eq 1) + g2*(ko eq 2) + g3*(ko eq 3) + g4*(ko eq 4)
  let tw = 0.45u + 1.5u*(kn eq 0)
  let w = (tt ge ta) * (tt le ta + tw)
  let c = w * (gn gt vh)
  let ton = vecmin(tt * c + (1 - c))
  let c = w * (go lt vh)
  let toff = vecmin(tt * c + (1 - c))
  let ov[m] = (toff - ton) * 1e9
  if ton > 0.5
    let ov[m] = -1e9
  end
  if toff > 0.5
    let ov[m] = -1e9
  end
  let m = m + 1
end
let overlap = vecmin(ov)
let overlap_max = vecmax(ov)
* both ends printed under one name, so the row judges every edge
echo "overlap_ns = $&overlap"
echo "overlap_ns = $&overlap_max"
* the same on the two half-decade edges, R0 -> R0h (26 us) and R0h -> R0
* (28 us), 1.95 us windows
let g0h = v(xt.g0h)
let ovh = vector(2)
let m = 0
while m < 2
  let ta = 26u + 2u*m
  let gn = g0h*(m eq 0) + g0*(m eq 1)
  let go = g0*(m eq 0) + g0h*(m eq 1)
  let w = (tt ge ta) * (tt le ta + 1.95u)
  let c = w * (gn gt vh)
  let ton = vecmin(tt * c + (1 - c))
  let c = w * (go lt vh)
  let toff = vecmin(tt * c + (1 - c))
  let ovh[m] = (toff - ton) * 1e9
  if ton > 0.5
    let ovh[m] = -1e9
  end
  if toff > 0.5
    let ovh[m] = -1e9
  end
  let m = m + 1
end
let overlaph = vecmin(ovh)
let overlaph_max = vecmax(ovh)
echo "overlaph_ns = $&overlaph"
echo "overlaph_ns = $&overlaph_max"
let vpre_mv = vb[4] * 1e3
* (R0..R4's part of the run, before the half-decade edges)
let w = tt lt 25u
let vmax_mv = vecmax(vi * w - (1 - w)) * 1e3
let vmin_mv = vecmin(vi * w + (1 - w)) * 1e3
let w = (tt ge 4.3u) * (tt le 4.5u)
let v2m_mv = mean(vi * w) / mean(w) * 1e3
echo "vpre_mv = $&vpre_mv"
echo "kick_en_mv = $&kick_en"
echo "kick_r1_mv = $&kick_r1"
echo "kick_r2_mv = $&kick_r2"
echo "kick_r3_mv = $&kick_r3"
echo "kick_r4_mv = $&kick_r4"
echo "kick_mv = $&kick"
echo "kick_r0h_mv = $&kick_r0h"
echo "kick_from_r0h_mv = $&kick_from_r0h"
echo "kickh_mv = $&kickh"
echo "vin_max_mv = $&vmax_mv"
echo "vin_min_mv = $&vmin_mv"
echo "vin2m_mv = $&v2m_mv"
.endc

.end
