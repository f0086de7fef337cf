* ota_op: scamp's OTA alone - operating point (DR-9), open-loop gain, GBW, phase margin, current
* The OTA (scamp_ota, in spice/scamp.spice) runs open loop for AC with a
* DC-stabilising feedback: 1 GH from out to inm closes the loop at DC, 1 F
* from the AC source to inm opens it above a fraction of a hertz. The + input
* sits at VRST = 0.2 V, so the input common mode is 0.2 V as in the amplifier.
* Load as in phase 1 (S3 closed, out = x): Cs = 1.2 pF (plate a held by iin)
* and 1 pF on the output. T = -v(out)/v(inm) is then the phase-1
* unity-feedback loop gain.
* Figures: tail_vsd_v (Vsd of the tail M5 at the operating point), a0_db
* (|T| at 1 Hz), gbw_mhz (|T| x f at 1 MHz, on the -20 dB/decade slope: the
* gain-bandwidth product that sets phase-2 settling), ugf_mhz (0 dB crossing
* of T), pm_deg (180 deg + phase of T at the crossing), iq_ua (all current
* from vdd, the 10 uA reference diode at ib included).
* signoff includes a cell's file only for a deck that instances the cell, so a
* parked scamp (static reset, its own supply, not measured) brings
* spice/scamp.spice in with scamp_ota.

*---- include ----
* models, .temp, the vdd parameter and spice/scamp.spice come from signoff

*---- options ----
.options reltol=1e-4

*---- parameters ----
.param vrst = 0.2

*---- force ----
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst inp 0 {vrst}
Iib ib 0 10u
Lfb out inm 1G
Cin inm src 1
Vsrc src 0 dc 0 ac 1

*---- DUT ----
Xota inm inp out ib vdd vss scamp_ota
Ccs out 0 1.2p
Cload out 0 1p
* parked scamp (see the header): phase 1 held, own supply
Vpkdd pkvdd 0 {vdd}
Vpkr pkvrst 0 {vrst}
Vpk1 pkp1 0 {vdd}
Vpk1e pkp1e 0 {vdd}
Vpk2 pkp2 0 0
Vpkin pkiin 0 0
Ipkib pkib 0 10u
Xpark pkiin pkout pkvrst pkp1 pkp1e pkp2 pkib pkvdd 0 scamp

*---- measures ----
* in .control (no meas: it would print more "name = value" lines): the
* operating point, then T on the AC grid, searched and interpolated.

*---- probe ----
.save v(out) v(inm) v(vdd) v(xota.tail) i(Vdd)

*---- control ----
.control
set num_threads=1
op
let vsd = v(vdd) - v(xota.tail)
let iq = -i(Vdd) * 1e6
echo "tail_vsd_v = $&vsd"
echo "iq_ua = $&iq"
ac dec 40 0.1 1G
let fr = real(frequency)
let ag = vdb(out) - vdb(inm)
let ph = 180/pi * cph(-v(out)/v(inm))
let n = length(fr)
let k = 0
let i1 = -1
let i1m = -1
let iu = -1
while k < n
  if fr[k] < 1.0001
    let i1 = k
  end
  if fr[k] < 1.0001e6
    let i1m = k
  end
  if iu < 0
    if ag[k] < 0
      let iu = k
    end
  end
  let k = k + 1
end
if i1 < 0 or iu < 1
  echo "ota_op: no 1 Hz point or no unity-gain crossing"
else
  let a0 = ag[i1]
  let gbw = 10^(ag[i1m]/20) * fr[i1m] / 1e6
  * linear interpolation in log f between the points around 0 dB
  let ka = iu - 1
  let t = ag[ka] / (ag[ka] - ag[iu])
  let fu = 10^(log10(fr[ka]) + t * (log10(fr[iu]) - log10(fr[ka])))
  let phu = ph[ka] + t * (ph[iu] - ph[ka])
  let ugf = fu / 1e6
  let pm = 180 + phu
  echo "a0_db = $&a0"
  echo "gbw_mhz = $&gbw"
  echo "ugf_mhz = $&ugf"
  echo "pm_deg = $&pm"
end
.endc
.end
