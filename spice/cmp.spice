* cmp: threshold comparator of sukdecade (VOUT against VTHR = 0.26 V)
* Ports: inp (VOUT), inn (reference), strb (high = evaluate, low = reset),
* q (1 when inp > inn, held through reset), vdd, vss.
* A continuous-time PMOS preamplifier (lvt pair, 0.5..1.5 uA, gain ~2.3..4.5) in front of a
* PMOS-input StrongARM. The StrongARM's tail edge kicks its pair's gate charge
* onto the preamp outputs, which are equal (poly loads, 100 fF each), so the
* kick is common mode there and reaches inp only through XP1's Cgd.
* The StrongARM evaluates while strb is high (tail gate = NOT strb); in reset
* every inner node goes to vss; equal two-inverter buffers drive a NOR SR latch
* that holds q through reset (DR-1).
.subckt cmp inp inn strb q vdd vss
* preamplifier: PMOS pair on VOUT and VTHR, equal poly loads to vss
* tail: three long lvt PMOS in series, gates on vss (no ib pin: self-set,
* ~0.5 uA at ss, ~1.5 uA at ff_hot, within the 5 uW at 1.98 V)
XPT1 ps vss pt1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1  $ 3 x 0.42/8 in series: L = 24, ~1 uA at tt
XPT2 pt1 vss pt2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 $ as XPT1
XPT3 pt2 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 $ as XPT1
XP1 pm inp ps vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1      $ lvt: source ~1.07 V at 0.26 V, ss_cold, tail |Vds| 0.55 V (cmp_op; pfet_01v8 needs ~1.4 V, DR-9); W x L = 40 um2: 1.7 mV a device; W small: Cgd ~2.5 fF, the path from the SA kick to VOUT; well on vdd, not ps: when inp is far above inn XP1 is off and its ~0.3 pF gate-to-well capacitance would tie inp to ps, which the SA kick moves (7.4 mV kick at ff_hot with the well on ps); the body effect also lifts ps, keeping XP2 saturated
XP2 pp inn ps vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1       $ as XP1, separate instance (own mismatch draw)
XRL1 pm vss vss sky130_fd_pr__res_high_po w=0.35 l=450      $ ~420 kohm: 0.5 uA x R ~ 0.2 V, gain gm R ~ 3..4, output low enough to keep XP1 saturated at ff_hot
XRL2 pp vss vss sky130_fd_pr__res_high_po w=0.35 l=450      $ as XRL1: equal loads, the SA kick is common mode
XCL1 pm vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7                   $ ~100 fF: holds pm against the SA pair's gate charge at the strobe edges
XCL2 pp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7                   $ as XCL1
* strobe inverter: tail and reset gates want NOT strb
XMSP strbb strb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1  $ minimum-length inverter, drives tail and 4 reset gates
XMSN strbb strb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
* tail switch
XMT t strbb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1      $ strong switch: the StrongARM pair starts at once; its edge is what kicks pp and pm
* SA input pair on the preamp outputs (pp plays inp, pm plays inn): small,
* its gate charge lands on two equal, capacitively held preamp outputs
XM1 a1 pp t t sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1          $ W x L = 8 um2: its offset (~2 mV a device) is divided by the preamp gain (~2.3 at ss_hot); 2 um2 gave 5 mV sigma at ss_hot
XM2 a2 pm t t sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1        $ as XM1; well on source: no body effect at 0.1..0.3 V inputs
* regenerative latch: cross-coupled PMOS on the pair drains, cross-coupled NMOS to vss
XM3 oa ob a1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1          $ latch PMOS: L = 0.3 for Vt matching (5.3 mV); L = 0.5 was too slow at ss_cold
XM4 ob oa a2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1          $ as XM3
XM5 oa ob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1         $ latch NMOS: L = 0.3 for Vt matching (4.3 mV); splits oa/ob before their common rise reaches the inverters
XM6 ob oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1         $ as XM5
* reset: all four inner nodes to vss while strb is low
XR1 a1 strbb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1   $ small: clears a1 in a few ns, little coupling of strbb's edge
XR2 a2 strbb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
XR3 oa strbb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
XR4 ob strbb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
* output buffers: two inverters on each side, equal loads on oa and ob. A
* latch gate hung on oa/ob (or behind one inverter) loads them by the latch's
* state, and in the common rise of oa/ob (~0.4 vdd before they split) that
* reads as a memory of the last decision, larger than 1 mV at ff_hot.
* First inverter: threshold skewed high (long weak NMOS) and small devices,
* so its Miller kick comes only after oa/ob have split.
XIAP oab oa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1     $ oab = NOT oa
XIAN oab oa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XIBP obb ob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1     $ obb = NOT ob
XIBN obb ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XJAP oad oab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ oad = oa, restored
XJAN oad oab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XJBP obd obb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ obd = ob, restored
XJBN obd obb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
* NOR SR latch (inputs rest low): qi = NOR(oad, qb), qb = NOR(obd, qi)
XL1P1 l1 oad vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
XL1P2 qi qb l1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
XL1N1 qi oad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XL1N2 qi qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XL2P1 l2 obd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
XL2P2 qb qi l2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
XL2N1 qb obd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XL2N2 qb qi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
* output buffer: q = NOT qb keeps the load off the latch
XBP q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XBN q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
.ends cmp
