* scamp: offset-storing switched-capacitor amplifier, gain 24 (sukdecade)
*
* Ports: iin (input node), vout (VRST + 24 V_IN in phase 2), vrst (0.20 V
* reset level, OTA + input), p1 (S1: iin to Cs), p1e (S3: reset, opens first),
* p2 (S2: Cs plate a to vss), ib (10 uA sunk by the bias block), vdd, vss.
* Phase 1 (p1e, p1): the OTA is in unity feedback through S3, x = vout =
* VRST + Vos, Cs holds V_IN - x, Cf holds 0. Phase 2 (p2): a goes to vss and
* Cs's charge moves onto Cf: vout = VRST + Vos + (Cs/Cf) V_IN; the OTA offset
* is stored, not amplified. Gain = Cs/Cf = 24 unit MIM capacitors over one.
* Switches are NMOS: a swings 0..50 mV, x sits at 0.2 V.
* Key sizes: Cu = MIM 5 x 5 um (53 fF) sets kT/C noise and the 1.27 pF that
* iin shares; S3 = 1/0.15 um keeps its pedestal small against Cf, its
* dummy (driven by p1e inverted) takes its channel charge back: the pedestal
* is centred on zero over the corners on the drawn cell (FC-3). Drawn by
* layout/scamp.tcl.

.subckt scamp iin vout vrst p1 p1e p2 ib vdd vss
* ---- OTA: + input at vrst, - input at x ----
Xota x vrst vout ib vdd vss scamp_ota

* ---- capacitors (MIM c0 = top plate on x, c1 = bottom plate driven) ----
* Cs = 24 separate units so layout (5 x 5 common centroid) and mismatch see units
XCs01 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs02 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs03 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs04 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs05 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs06 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs07 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs08 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs09 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs10 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs11 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs12 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs13 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs14 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs15 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs16 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs17 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs18 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs19 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs20 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs21 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs22 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs23 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCs24 x a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* Cf = one unit, the centre of the array
XCf x vout sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---- switches ----
* S1 (p1): iin to a. W/L = 1/0.15: Ron a few kohm at most, a few ns with Cs
* against a 1.7 us track; small junction on iin (leakage budget at ff_hot).
XS1 iin p1 a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* S2 (p2): a to vss. Same size; a at 0 V gives full Vgs.
XS2 a p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* S3 (p1e): vout to x. W/L = 1/0.15: its Ron with Cs stays well above the
* phase-1 loop's crossover; channel charge ~1 fC (hand estimate), half on x.
XS3 vout p1e x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* S3 dummy: drain and source on x, gate p1e inverted: absorbs the charge S3
* leaves on x (pedestal <= 3 mV against Cf = 53 fF, DR-5). clkgen's p1e falls
* in 60 to 90 ps (10-90%): S3 is off before p1e's kick on vout reaches x
* through it, and p1eb rises after it is off, so the dummy's whole channel
* comes from x. W = 0.42 (the kit's least) centres the pedestal on clkgen's
* phases with both comparators on vout (scamp bench, extracted). The 0.54 of
* the first drawn cut was centred on the benches' 2 ns p1e edge, on which S3
* still conducts while p1e's kick on vout reaches x: -4.1 mV at tt on
* clkgen's edge (doc/design-notes.md, scamp).
XS3D x p1eb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* p1e inverter for the dummy: minimum devices, off all but at edges.
XI1P p1eb p1e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XI1N p1eb p1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
.ends scamp

* scamp_ota: two-stage Miller OTA, PMOS (lvt) input for a 0.2 V common mode.
* Stage 1 is a folded cascode: the pair folds into NMOS sinks at 0.3 to 0.4 V,
* so the pair keeps its Vsd and the cascodes give the gain (A0 90 to 97 dB with
* the output at 0.2 V); stage 2 is an NMOS common source with a PMOS source
* load. Ports: inm, inp, out, ib (10 uA sunk by the bias block), vdd, vss.
* Currents from vdd (ota_op, tt): 10 uA reference, ~5 uA cascode bias, ~63 uA
* tail, 2 x ~8 uA folded branches, ~30 uA second stage: 122 uA in all, the
* reference included (115 to 127 uA over the four corners).
* gm1 ~0.5 mS (31 uA a side) over Cc = 3.0 pF: GBW 24.6 MHz at tt, 19.2 MHz
* at ss_hot; Rz moves the Miller zero into the left half plane (PM 58 to 82
* deg in the real phase-1 loop: S3, x's capacitance, vout's load).
.subckt scamp_ota inm inp out ib vdd vss
* ---- bias ----
* MB: the 10 uA reference diode; W/L = 10/1 a 10 uA unit keeps the mirrors'
* overdrive low so M7 still sources at VOUT = 1.2 V, 1.62 V. RB (~25 kohm,
* 10 uA) drops ib ~0.25 V below the diode: ib is the PMOS cascode gate.
XMB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2
XRB vbp ib vss sky130_fd_pr__res_high_po w=0.69 l=50
* MBN: half a unit (~5 uA) into RA (~46 kohm) and the sink replica MNB (one
* sink finger, L = 4 as the sinks): vbn = Vgs of the sinks at their density,
* vcn = vbn + ~0.25 V.
XMBN vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1
XRA vcn vbn vss sky130_fd_pr__res_high_po w=0.35 l=50
XMNB vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.725 l=4 nf=1
* ---- input pair: lvt for the tail's Vsd at ss_cold 1.62 V (DR-9) ----
* M5 tail: 6 units, ~63 uA. Pair W/L = 240/0.8 at ~31 uA a side: moderate
* inversion, gm ~0.5 mS (gm1 >= 0.38 mS, DR-10); n-well on vdd: the body
* effect lifts the source, so the pair keeps its Vsd over the fold while the
* tail keeps 0.62 V at ss_cold (ota_op).
XM5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=12
XM1 fa inm tail vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.8 nf=24
XM2 fb inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.8 nf=24
* ---- folded cascode ----
* sinks: 8 fingers of MNB's each (drawn as one 16-finger ABBA array, fingers
* of MNB's width: a wider finger moved the ratio, +6 uA of OTA current at tt),
* ~39 uA = pair + ~8 uA branch. L = 4 (was 2):
* half the gm/I at the same current, so their thermal noise against gm1 drops
* and their 1/f with the doubled area (noise, tt: rms_pct 1.72 -> 1.55%); the
* fold nodes rise with their Vgs, the pair keeps 0.26 V of Vsd at ff_hot
* (0.09 V Vdsat) and the sinks 0.46 V (0.32 V Vdsat).
XM11 fa vbn vss vss sky130_fd_pr__nfet_01v8 w=13.8 l=4 nf=8
XM12 fb vbn vss vss sky130_fd_pr__nfet_01v8 w=13.8 l=4 nf=8
* NMOS cascodes, wide for gm against the pair's output conductance at the
* fold (less signal current lost): fold nodes 0.3 to 0.4 V.
XM13 c1 vcn fa vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4
XM14 n1 vcn fb vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4
* PMOS low-voltage cascode mirror load: M15/M16 near MB's density, cascodes
* M17/M18 gated by ib leave M15/M16 ~0.3 V.
XM15 p1 c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2
XM16 p2 c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2
XM17 c1 ib p1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4
XM18 n1 ib p2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4
* ---- second stage ----
* M6: regular nfet, its Vgs (~0.65 to 0.75 V) holds n1 above the cascode's
* need. M7: 2.5 units, ~30 uA: enough gm2 for the phase-1 load (2.2 pF).
XM6 out n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4
XM7 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=5
* ---- compensation: Cc = 3.0 pF MIM (DR-10), Rz ~4.6 kohm poly ----
* Cc is four 19.3 um MIMs in parallel: the kit's MIM generator stops at 30 um.
* Rz at 2.9 kohm gave PM 55.0 deg at ff_hot (res low); 3.6 kohm (L = 7): 66
* deg, but with fine mode's third comparator on vout 51.1 deg at the crossing
* ss, 1.62 V, 85 C, passives low, and 55.3 at ff, 1.62 V, 85 C, low. L = 9
* (~4.6 kohm) gives 62.2 and 66.2 there, 68.9 at ff_hot, GBW unchanged
* (ota_op; L = 8 gave 56.9 and 61.0); the noise at 63 nA rises 1.55 -> 1.59%
* at tt (doc/design-notes.md, "Fine mode's third comparator").
XCc cz out sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3 m=4
XRz n1 cz vss sky130_fd_pr__res_high_po w=0.69 l=9
.ends scamp_ota
