* noise: input-referred noise of the front end at 63 nA on R4, estimated from .noise,
* and the same in fine mode, where 63 nA is read on R4h (fine_* figures)
* The amplifier samples, so the estimate combines three .noise runs on static
* copies of the circuit, each integrated from 1 Hz to 10 GHz (all of it
* aliases into the sample):
*  run 1  phase 1 (S1, S3 closed) with the bank on R4 (sel4 = en = vdd) and
*         the source model 63 nA || 1 Mohm || 5 pF on iin. The charge left on
*         x when p1e opens, referred to V_IN, is
*           q1 = v(a) - v(x) + (Cf/Cs) (v(vout) - v(x)) - (Cp/Cs) v(x)
*         (charge conservation at x from phase 1 to phase 2; Cp = OTA input
*         capacitance, from the AC run below): the sampled kT/C of Cs with
*         the node (bank R4, 1 Mohm, S1) plus the OTA and S3 noise stored at
*         p1e.
*  run 1b the same with a noiseless input network (ideal 125 kohm || 1 Mohm,
*         noisy=0): the OTA and switch part alone (ota_uv); the input-node
*         part is ktc_uv = sqrt(q1^2 - q1b^2).
*  run 2  phase 2: the OTA with Cs (24 units, plate a on vss) and Cf, DC held
*         by a noiseless 1 Tohm across Cf: the noise at vout over the gain
*         (amp_uv), what the OTA adds while the result is read.
* The three parts are added as uncorrelated powers. The OTA's low-frequency
* (1/f) noise is stored in phase 1 and cancels in phase 2 (correlated double
* sampling); this estimate counts it in both runs, so it errs high.
* rms_pct = total rms / V_IN x 100, with V_IN = 63 nA x (R4 || 1 Mohm) read
* from the operating point of run 1.
* Runs 1 and 1b hold scamp itself, so they simulate its extraction once it is
* drawn; run 2 holds the OTA alone, which the flat extraction has no subcircuit
* for: it stays the schematic's scamp_ota, from spice/scamp.spice included
* below (signoff keeps that file's scamp_ota and drops its scamp).

*---- include ----
* models, .temp, the vdd parameter, spice/bank.spice and scamp (extracted
* once drawn) come from signoff; scamp_ota for run 2 from the schematic file
.include $ROOT/spice/scamp.spice

*---- options ----
.options reltol=1e-4

*---- parameters ----
.param vrst = 0.2
.param isig = 63n
* Cp/Cs, set in the control section from the AC run
.param cpr = 0

*---- force ----
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst vrst 0 dc {vrst} ac 1
Von on 0 {vdd}
Voff off 0 0
Iib1 ib1 0 10u
Iib1b ib1b 0 10u
Iib2 ib2 0 10u
Iib1f ib1f 0 10u
Iib1bf ib1bf 0 10u

*---- DUT ----
* run 1: phase 1 on the real bank, R4 selected
Isig1 0 iin1 {isig}
Rsrc1 iin1 0 1meg
Csrc1 iin1 0 5p
Xbank1 iin1 off off off off on off off off off off on vdd vss bank
Xs1 iin1 out1 vrst on on off ib1 vdd vss scamp
Cl1 out1 0 1.03p
Bq1 q1 0 V = v(xs1.a) - v(xs1.x) + (v(out1) - v(xs1.x)) / 24 - cpr * v(xs1.x)
* run 1b: phase 1 with a noiseless input network
Isig1b 0 iin1b {isig}
Rsrc1b iin1b 0 1meg noisy=0
Rr4b iin1b 0 125k noisy=0
Csrc1b iin1b 0 5p
Xs1b iin1b out1b vrst on on off ib1b vdd vss scamp
Cl1b out1b 0 1.03p
Bq1b q1b 0 V = v(xs1b.a) - v(xs1b.x) + (v(out1b) - v(xs1b.x)) / 24 - cpr * v(xs1b.x)
* runs 1f and 1bf: runs 1 and 1b in fine mode, where 63 nA is read on R4h
* (63 nA x (R4 || 1 Mohm) ~7.0 mV at tt is below VTHF's 7.9 mV; on R4h ~17.8
* mV): the real bank with sel4h, and the noiseless network with 395 kohm
Isig1f 0 iin1f {isig}
Rsrc1f iin1f 0 1meg
Csrc1f iin1f 0 5p
Xbank1f iin1f off off off off off off off off off on on vdd vss bank
Xs1f iin1f out1f vrst on on off ib1f vdd vss scamp
Cl1f out1f 0 1.03p
Bq1f q1f 0 V = v(xs1f.a) - v(xs1f.x) + (v(out1f) - v(xs1f.x)) / 24 - cpr * v(xs1f.x)
Isig1bf 0 iin1bf {isig}
Rsrc1bf iin1bf 0 1meg noisy=0
Rr4bf iin1bf 0 395k noisy=0
Csrc1bf iin1bf 0 5p
Xs1bf iin1bf out1bf vrst on on off ib1bf vdd vss scamp
Cl1bf out1bf 0 1.03p
Bq1bf q1bf 0 V = v(xs1bf.a) - v(xs1bf.x) + (v(out1bf) - v(xs1bf.x)) / 24 - cpr * v(xs1bf.x)
* run 2: phase 2, the OTA with Cs (plate a on vss) and Cf, load as in the system
Xota2 x2 vrst out2 ib2 vdd vss scamp_ota
XCs2 x2 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=24
XCf2 x2 out2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Rdc2 out2 x2 1T noisy=0
Cl2 out2 0 1.03p

*---- measures ----
* in the control section: Cp/Cs from the phase-2 closed-loop gain from vrst,
* |v(out2)/v(vrst)| = 1 + (Cs + Cp)/Cf at 10 kHz; then the three noise runs.

*---- probe ----
* (no .save: ngspice saves no noise data under a .save list; op, ac and
* noise vectors here are single points or short sweeps)

*---- control ----
.control
set num_threads=1
op
set sigv = $&v(iin1)
set sigfv = $&v(iin1f)
ac lin 1 10k 10k
let g2 = abs(v(out2))
let cprv = (g2 - 1) / 24 - 1
set cprs = $&cprv
alterparam cpr = $cprs
reset
* each noise run leaves its integrated totals in the second of its two plots
noise v(q1) Vrst dec 20 1 10G
setplot noise2
set n1s = $&onoise_total
noise v(q1b) Vrst dec 20 1 10G
setplot noise4
set n1bs = $&onoise_total
noise v(out2) Vrst dec 20 1 10G
setplot noise6
set n2s = $&onoise_total
noise v(q1f) Vrst dec 20 1 10G
setplot noise8
set n1fs = $&onoise_total
noise v(q1bf) Vrst dec 20 1 10G
setplot noise10
set n1bfs = $&onoise_total
let sig = $sigv
let cpr = $cprs
let n1 = $n1s
let n1b = $n1bs
let n2 = $n2s / 24
let nin = n1^2 - n1b^2
if nin < 0
  let nin = 0
end
let ktc = 1e6 * sqrt(nin)
let ota = 1e6 * n1b
let amp = 1e6 * n2
let tot = sqrt(n1^2 + n2^2)
let totuv = 1e6 * tot
let sigmv = 1000 * sig
let pct = 100 * tot / sig
let cpff = 1e15 * cpr * 24 * 5.15 * 5.15 * 2e-15
echo "cp_ff = $&cpff"
echo "ktc_uv = $&ktc"
echo "ota_uv = $&ota"
echo "amp_uv = $&amp"
echo "total_uv = $&totuv"
echo "sig_mv = $&sigmv"
echo "rms_pct = $&pct"
* fine mode at the same current, on R4h (run 2's part is the same)
let sigf = $sigfv
let n1f = $n1fs
let n1bf = $n1bfs
let ninf = n1f^2 - n1bf^2
if ninf < 0
  let ninf = 0
end
let ktcf = 1e6 * sqrt(ninf)
let otaf = 1e6 * n1bf
let totf = sqrt(n1f^2 + n2^2)
let totfuv = 1e6 * totf
let sigfmv = 1000 * sigf
let pctf = 100 * totf / sigf
echo "fine_ktc_uv = $&ktcf"
echo "fine_ota_uv = $&otaf"
echo "fine_total_uv = $&totfuv"
echo "fine_sig_mv = $&sigfmv"
echo "fine_rms_pct = $&pctf"
.endc
.end
