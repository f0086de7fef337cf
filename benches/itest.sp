itest: decade test currents, output flatness, toin/topin match and off leakage

* ---- include ----
* signoff supplies the corner's models, .temp, the param vdd and the cell itest.

* ---- options ----
.options reltol=1e-4

* ---- parameters ----
* vin: the iin level for the flatness and match checks (0, 12.5, 25 mV by alter)
.param vin=0

* ---- force ----
Vdd vdd 0 {vdd}
* per decade k: xp{k} sends to itest (held at 0 V by Vp{k}), xi{k} sends into iin
* (held at vin by Vi{k}); each has its own 10 uA reference sunk out of ib
Ibp0 ibp0 0 10u
Vp0 tp0 0 0
Vpi0 ip0 0 0
xp0 ip0 tp0 ibp0 vdd 0 0 0 0 0 vdd vdd vdd 0 itest
Ibi0 ibi0 0 10u
Vi0 ii0 0 {vin}
Vii0 ti0 0 0
xi0 ii0 ti0 ibi0 vdd 0 0 0 0 vdd 0 vdd vdd 0 itest
Ibp1 ibp1 0 10u
Vp1 tp1 0 0
Vpi1 ip1 0 0
xp1 ip1 tp1 ibp1 0 vdd 0 0 0 0 vdd vdd vdd 0 itest
Ibi1 ibi1 0 10u
Vi1 ii1 0 {vin}
Vii1 ti1 0 0
xi1 ii1 ti1 ibi1 0 vdd 0 0 0 vdd 0 vdd vdd 0 itest
Ibp2 ibp2 0 10u
Vp2 tp2 0 0
Vpi2 ip2 0 0
xp2 ip2 tp2 ibp2 0 0 vdd 0 0 0 vdd vdd vdd 0 itest
Ibi2 ibi2 0 10u
Vi2 ii2 0 {vin}
Vii2 ti2 0 0
xi2 ii2 ti2 ibi2 0 0 vdd 0 0 vdd 0 vdd vdd 0 itest
Ibp3 ibp3 0 10u
Vp3 tp3 0 0
Vpi3 ip3 0 0
xp3 ip3 tp3 ibp3 0 0 0 vdd 0 0 vdd vdd vdd 0 itest
Ibi3 ibi3 0 10u
Vi3 ii3 0 {vin}
Vii3 ti3 0 0
xi3 ii3 ti3 ibi3 0 0 0 vdd 0 vdd 0 vdd vdd 0 itest
Ibp4 ibp4 0 10u
Vp4 tp4 0 0
Vpi4 ip4 0 0
xp4 ip4 tp4 ibp4 0 0 0 0 vdd 0 vdd vdd vdd 0 itest
Ibi4 ibi4 0 10u
Vi4 ii4 0 {vin}
Vii4 ti4 0 0
xi4 ii4 ti4 ibi4 0 0 0 0 vdd vdd 0 vdd vdd 0 itest
* off cases, iin at 25 mV: (a) steering off (toin = topin = 0) with the 1 mA decade
* selected, (b) en = 0 with toin and dsel0 high, (c) no dsel with toin high
Ibo1 ibo1 0 10u
Vo1 io1 0 25m
xo1 io1 0 ibo1 vdd 0 0 0 0 0 0 vdd vdd 0 itest
Ibo2 ibo2 0 10u
Vo2 io2 0 25m
xo2 io2 0 ibo2 vdd 0 0 0 0 vdd 0 0 vdd 0 itest
Ibo3 ibo3 0 10u
Vo3 io3 0 25m
xo3 io3 0 ibo3 0 0 0 0 0 vdd 0 vdd vdd 0 itest

* ---- DUT ----
* (instances above, one per case)

* ---- measures ----
* in .control: three runs to a settled state (a 30 us transient; the DC
* operating point of the thirteen instances does not converge), at vin = 0,
* 12.5 mV and 25 mV; each figure from the last point

* ---- probe ----
.save i(vp0) i(vp1) i(vp2) i(vp3) i(vp4) i(vi0) i(vi1) i(vi2) i(vi3) i(vi4) i(vo1) i(vo2) i(vo3)

* ---- control ----
.control
set num_threads=1
let inom = vector(5)
let inom[0] = 1m
let inom[1] = 100u
let inom[2] = 10u
let inom[3] = 1u
let inom[4] = 100n
* current out of the itest pin into the 0 V tester: i(vp), positive from tp to 0
alter vi0 dc = 0
alter vi1 dc = 0
alter vi2 dc = 0
alter vi3 dc = 0
alter vi4 dc = 0
tran 20n 30u
let n = length(time) - 1
let ip = vector(5)
let ip[0] = i(vp0)[n]
let ip[1] = i(vp1)[n]
let ip[2] = i(vp2)[n]
let ip[3] = i(vp3)[n]
let ip[4] = i(vp4)[n]
let ia0 = vector(5)
let ia0[0] = i(vi0)[n]
let ia0[1] = i(vi1)[n]
let ia0[2] = i(vi2)[n]
let ia0[3] = i(vi3)[n]
let ia0[4] = i(vi4)[n]
let lk1 = abs(i(vo1)[n])
let lk2 = abs(i(vo2)[n])
let lk3 = abs(i(vo3)[n])
let leak = lk1
if lk2 > leak
  let leak = lk2
end
if lk3 > leak
  let leak = lk3
end
let leak_pa = leak * 1e12
set leak_s = "$&leak_pa"
let err = 100 * abs(ip / inom - 1)
let err_pct = vecmax(err)
let i0 = ip[0] * 1e6
let i1 = ip[1] * 1e6
let i2 = ip[2] * 1e6
let i3 = ip[3] * 1e6
let i4 = ip[4] * 1e6
echo "i0_ua = $&i0"
echo "i1_ua = $&i1"
echo "i2_ua = $&i2"
echo "i3_ua = $&i3"
echo "i4_ua = $&i4"
echo "err_pct = $&err_pct"
echo "leak_pa = $leak_s"
let tmp = ip[0]
set ip0 = "$&tmp"
let tmp = ip[1]
set ip1 = "$&tmp"
let tmp = ip[2]
set ip2 = "$&tmp"
let tmp = ip[3]
set ip3 = "$&tmp"
let tmp = ip[4]
set ip4 = "$&tmp"
let tmp = ia0[0]
set ia00 = "$&tmp"
let tmp = ia0[1]
set ia01 = "$&tmp"
let tmp = ia0[2]
set ia02 = "$&tmp"
let tmp = ia0[3]
set ia03 = "$&tmp"
let tmp = ia0[4]
set ia04 = "$&tmp"
* iin at 12.5 mV: match of the toin current to the topin current
alter vi0 dc = 12.5m
alter vi1 dc = 12.5m
alter vi2 dc = 12.5m
alter vi3 dc = 12.5m
alter vi4 dc = 12.5m
tran 20n 30u
let n = length(time) - 1
let im = vector(5)
let im[0] = i(vi0)[n] / $ip0 - 1
let im[1] = i(vi1)[n] / $ip1 - 1
let im[2] = i(vi2)[n] / $ip2 - 1
let im[3] = i(vi3)[n] / $ip3 - 1
let im[4] = i(vi4)[n] / $ip4 - 1
let match_pct = 100 * vecmax(abs(im))
echo "match_pct = $&match_pct"
* iin at 25 mV: change of the toin current from 0 mV
alter vi0 dc = 25m
alter vi1 dc = 25m
alter vi2 dc = 25m
alter vi3 dc = 25m
alter vi4 dc = 25m
tran 20n 30u
let n = length(time) - 1
let dv = vector(5)
let dv[0] = i(vi0)[n] / $ia00 - 1
let dv[1] = i(vi1)[n] / $ia01 - 1
let dv[2] = i(vi2)[n] / $ia02 - 1
let dv[3] = i(vi3)[n] / $ia03 - 1
let dv[4] = i(vi4)[n] / $ia04 - 1
let dv_pct = 100 * vecmax(abs(dv))
echo "dv_pct = $&dv_pct"
.endc

.end
