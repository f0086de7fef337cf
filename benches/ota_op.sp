* ota_op: scamp's OTA in its phase-1 loop - operating point (DR-9), loop gain, GBW, phase margin, current
* The OTA (scamp_ota, in spice/scamp.spice) sits in the amplifier's phase-1
* loop, built of the same devices as spice/scamp.spice: out drives the load
* of vout (the ADC's 1 pF and the three comparators, static in reset as in
* the scamp bench) and S3, the real nfet at its phase-1 gate voltage (p1e = vdd),
* into x; x carries the whole Cs array (24 MIM units, plate a through S1, on
* at p1 = vdd, to iin held at 0 V by an ideal source; S2 off with its
* junction on a), Cf back to out, S3's dummy (W 0.42, gate p1eb = 0 in
* phase 1) and the OTA's inm gate. The + input sits at VRST = 0.2 V. The
* operating point is the closed phase-1 loop itself (x = out = VRST + Vos).
* The loop is broken at the OTA's inm pin, between x and the gate (node xi),
* by double injection (Middlebrook): run 1 a series voltage Vbrk (x to xi),
* Tv = -v(x)/v(xi); run 2 a current into x, Ti = -i_x/i_xi (i_xi: the current
* through Vbrk into the gate side, i_x = i_xi - injected); then
* T = (Tv Ti - 1)/(Tv + Ti + 2), exact for a single loop whatever the
* impedances on each side of the break (S3's on-resistance against x's
* capacitance included).
* Figures: tail_vsd_v (Vsd of the tail M5 at the operating point), a0_db
* (|T| at 1 Hz), gbw_mhz (|T| x f at 1 MHz, on the -20 dB/decade slope: the
* gain-bandwidth product that sets phase-2 settling), ugf_mhz (0 dB crossing
* of T), pm_deg (180 deg + phase of T at the crossing), iq_ua (all current
* from vdd, the 10 uA reference diode at ib included; the comparators and the
* dummy's p1eb have their own sources).
* The OTA and the loop's devices here are the schematic's: the extracted
* scamp is flat, with no scamp_ota inside to instance alone, so the deck
* includes spice/scamp.spice for scamp_ota (signoff keeps it; scamp itself is
* not instanced). These rows (ota_*) are judged on the schematic OTA.

*---- include ----
* models, .temp, the vdd parameter, spice/cmp.spice and spice/cmpn.spice come
* from signoff; scamp_ota from the schematic itself (see the header)
.include $ROOT/spice/scamp.spice

*---- options ----
.options reltol=1e-4

*---- parameters ----
.param vrst = 0.2

*---- force ----
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst inp 0 {vrst}
Iib ib 0 10u
* phase 1: p1 and p1e high, p2 low; p1eb (the dummy's gate) low
Vp1 p1 0 {vdd}
Vp1e p1e 0 {vdd}
Vp2 p2 0 0
Vp1eb p1eb 0 0
Viin iin 0 0
* the break (AC sources set in the control section)
Vbrk xi x dc 0 ac 0
Iinj 0 x dc 0 ac 0
* comparators on vout: references, own supply, strb low (reset)
Vthr vthr 0 0.26
Vovr vovr 0 1.15
Vthf vthf 0 0.39
Vcdd cvdd 0 {vdd}
Vstrb strb 0 0

*---- DUT ----
Xota xi inp out ib vdd vss scamp_ota
* the phase-1 network of spice/scamp.spice, device for device
XCs x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=24
XCf x out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XS1 iin p1 a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 a p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 out p1e x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3D x p1eb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vout's load, as in the scamp bench
Cload out 0 1p
Xcmp out vthr strb qthr cvdd vss cmp
Xcmpn out vovr strb qovr cvdd vss cmpn
Xcmpf out vthf strb qthf cvdd vss cmp
*---- measures ----
* in .control (no meas: it would print more "name = value" lines): the
* operating point, then T on the AC grid from the two runs, searched and
* interpolated.

*---- probe ----
.save v(out) v(x) v(xi) v(vdd) v(xota.tail) i(Vdd) i(Vbrk)

*---- control ----
.control
set num_threads=1
op
let vsd = v(vdd) - v(xota.tail)
let iq = -i(Vdd) * 1e6
echo "tail_vsd_v = $&vsd"
echo "iq_ua = $&iq"
* run 1: voltage injection
alter @vbrk[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 0.1 1G
let tv = -v(x)/v(xi)
* run 2: current injection into x
alter @vbrk[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 0.1 1G
let ib2 = -i(Vbrk)
let ia2 = ib2 - 1
let ti = -ia2/ib2
let tt = (ac1.tv * ti - 1)/(ac1.tv + ti + 2)
let fr = real(frequency)
let ag = db(tt)
let ph = 180/pi * cph(tt)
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
