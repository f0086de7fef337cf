* cmp: threshold comparator of sukdecade (VOUT against VTHR = 0.26 V)
* Ports: inp (VOUT), inn (reference), strb (high = evaluate, low = reset),
* q (1 when inp > inn, held until the next decision), vdd, vss.
* A continuous-time PMOS preamplifier (lvt pair, 0.5..1.5 uA, gain ~2.3..4.5) in front of a
* PMOS-input StrongARM. The StrongARM's tail edge kicks its pair's gate charge
* onto the preamp outputs, which are equal (poly loads, 100 fF each), so the
* kick is common mode there and reaches inp only through XP1's Cgd.
* Self-timed: the StrongARM evaluates from strb rising until its decision is
* in the hold latch, then resets (every inner node to vss) while strb is
* still high; it never holds a regenerated state (FC-2). evb = NAND(strb,
* dnb); dnb falls once the hold latch agrees with the StrongARM's outputs and
* is precharged by strb low. The hold latch alone holds q, its writes at
* rest (DR-1).
* Junction areas: W x 0.29 um, as a single-finger device drawn with its own
* contacted diffusion, so every latch node carries its capacitance.
.subckt cmp inp inn strb q vdd vss
* preamplifier: PMOS pair on VOUT and VTHR, equal poly loads to vss
* tail: three long lvt PMOS in series, gates on vss (no ib pin: self-set,
* ~0.5 uA at ss, ~1.5 uA at ff_hot, within the 5 uW at 1.98 V)
XPT1 ps vss pt1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 3 x 0.42/8 in series: L = 24, ~1 uA at tt
XPT2 pt1 vss pt2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPT1
XPT3 pt2 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPT1
XP1 pm inp ps vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58      $ lvt: source ~1.07 V at 0.26 V, ss_cold, tail |Vds| 0.55 V (cmp_op; pfet_01v8 needs ~1.4 V, DR-9); W x L = 40 um2: 1.7 mV a device; W small: Cgd ~2.5 fF, the path from the SA kick to VOUT; well on vdd, not ps: when inp is far above inn XP1 is off and its ~0.3 pF gate-to-well capacitance would tie inp to ps, which the SA kick moves (7.4 mV kick at ff_hot with the well on ps); the body effect also lifts ps, keeping XP2 saturated
XP2 pp inn ps vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ as XP1, separate instance (own mismatch draw)
XRL1 pm vss vss sky130_fd_pr__res_high_po w=0.35 l=450      $ ~420 kohm: 0.5 uA x R ~ 0.2 V, gain gm R ~ 3..4, output low enough to keep XP1 saturated at ff_hot
XRL2 pp vss vss sky130_fd_pr__res_high_po w=0.35 l=450      $ as XRL1: equal loads, the SA kick is common mode
XCL1 pm vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7                   $ ~100 fF: holds pm against the SA pair's gate charge at the strobe edges
XCL2 pp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7                   $ as XCL1
* evaluation gate: evb = NAND(strb, dnb) drives the tail and the 4 reset gates
XEP1 evb strb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum length: evb falls ~0.2 ns after strb rises
XEP2 evb dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ dnb falling ends the evaluation
XEN1 evb strb en1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ series pair 1/0.15 each: pulls down like the old 0.5/0.15 inverter
XEN2 en1 dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail switch
XMT t evb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ strong switch: the StrongARM pair starts at once; its edge is what kicks pp and pm
* SA input pair on the preamp outputs (pp plays inp, pm plays inn): small,
* its gate charge lands on two equal, capacitively held preamp outputs
XM1 a1 pp t t sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ W x L = 8 um2: its offset (~2 mV a device) is divided by the preamp gain (~2.3 at ss_hot); 2 um2 gave 5 mV sigma at ss_hot
XM2 a2 pm t t sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ as XM1; well on source: no body effect at 0.1..0.3 V inputs
* regenerative latch: cross-coupled PMOS on the pair drains, cross-coupled NMOS to vss
XM3 oa ob a1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ latch PMOS: L = 0.3 for Vt matching (5.3 mV); L = 0.5 was too slow at ss_cold
XM4 ob oa a2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ as XM3
XM5 oa ob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ latch NMOS: L = 0.3 for Vt matching (4.3 mV); splits oa/ob before their common rise reaches the inverters
XM6 ob oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ as XM5
* reset: all four inner nodes to vss while ev is low (strb low, or the decision taken)
XR1 a1 evb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ small: clears a1 in a few ns, little coupling of evb's edge
XR2 a2 evb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR3 oa evb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR4 ob evb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output buffers: two inverters on each side, equal loads on oa and ob. A
* latch gate hung on oa/ob (or behind one inverter) loads them by the latch's
* state, and in the common rise of oa/ob (~0.4 vdd before they split) that
* reads as a memory of the last decision, larger than 1 mV at ff_hot.
* First inverter: threshold skewed high (long weak NMOS) and small devices,
* so its Miller kick comes only after oa/ob have split.
XIAP oab oa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ oab = NOT oa
XIAN oab oa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIBP obb ob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ obb = NOT ob
XIBN obb ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJAP oad oab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ oad = oa, restored
XJAN oad oab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJBP obd obb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ obd = ob, restored
XJBN obd obb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold latch: qi, qb on 50 fF each, written by strong devices from the
* buffered StrongARM outputs (oad high: qi low and qb high; obd high: the
* reverse), held between decisions by weak long inverters. Time constant
* C / g of the keepers 1 to 3 ns, against ~50 ps for a latch of minimum
* gates: a NOR SR latch of 0.42/0.15 devices (a few fF a node) flipped
* with both inputs at rest in conv under the trapezoidal rule, in a step
* of ~1.4 ns where clkgen's strobe ramp switches (doc/design-notes.md).
XWA qi oad vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ write 0 into qi: ~0.3 ns into 50 fF, over the keeper's ~5 uA
XWB qb obd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ write 0 into qb
XWC qb oab vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94     $ write 1 into qb (oab low while oa is high)
XWD qi obb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94     $ write 1 into qi
XKAP qi qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ keeper: qi = NOT qb, weak (L = 4) so the writes win at once
XKAN qi qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKBP qb qi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ keeper: qb = NOT qi
XKBN qb qi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCQI qi vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5                    $ ~50 fF: the held state's time constant
XCQB qb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5                    $ as XCQI
* output buffer: q = NOT qb keeps the load off the latch
XBP q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBN q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* completion, dynamic: dnb is precharged high while strb is low and pulled
* low once oad and qb are both high (oad has written the hold latch; qb is
* the node it writes high), or obd and qi; it then stays low on its own
* capacitance until strb falls. No feedback loop: a keeper latch here lost
* its state under long steps (doc/design-notes.md), a dynamic node cannot
* take a wrong state. Decision devices at the top, the foot at the bottom:
* at rest oad and obd are low, so dnb shares no charge with the stack.
XDP0 dnb strb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharge while strb is low
XDN1 dnb oad d1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ three in series, 0.84 each: dnb falls in ~0.3 ns
XDN2 d1 qb d0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDN3 dnb obd d2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDN4 d2 qi d0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDN0 d0 strb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ foot: carries either branch
XCDN dnb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3                  $ ~20 fF: charge sharing with d1 or d2 (~1 fF) costs < 0.1 V
.ends cmp
