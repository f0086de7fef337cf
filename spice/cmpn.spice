* cmpn: overrange comparator of sukdecade (VOUT against VOVR = 1.15 V)
* Ports: inp (VOUT), inn (reference), strb (high = evaluate, low = reset),
* q (1 when inp > inn, held until the next decision), vdd, vss.
* A continuous-time NMOS preamplifier (0.6..1 uA, gain ~3..5) in front of an
* NMOS-input StrongARM (a PMOS pair at 1.15 V with vdd = 1.62 V has almost no
* Vsg; at the rail inp must still read 1). The StrongARM's tail edge kicks its
* pair's gate charge onto the preamp outputs, which are equal (poly loads,
* 100 fF each), so the kick is common mode there and reaches inp only through
* XN1's Cgd.
* Self-timed, as cmp: the StrongARM evaluates from strb rising until its
* decision is in the hold latch, then resets (every inner node to vdd)
* while strb is still high; it never holds a regenerated state (FC-2).
* ev = strb and not dn; dn rises once the hold latch agrees with the
* StrongARM's outputs and is discharged by strb low. The hold latch alone
* holds q.
* Junction areas: W x 0.29 um, as a single-finger device drawn with its own
* contacted diffusion, so every latch node carries its capacitance.
.subckt cmpn inp inn strb q vdd vss
* preamplifier: NMOS pair on VOUT and VOVR, equal poly loads to vdd
* tail: three long NMOS in series, gates on vdd (no ib pin: self-set,
* ~0.6 to 1 uA over the corners, within the 5 uW at 1.98 V)
XNT1 ns vdd nt1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ 3 x 0.42/15 in series: L = 45; (0.42 or 0.5)/20 has no valid ss model bin
XNT2 nt1 vdd nt2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as XNT1
XNT3 nt2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as XNT1
XN1 nm inp ns vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58          $ W x L = 20 um2: 0.76 mV a device; source ~0.5 V at 1.15 V leaves the tail room; at the rail inp takes all the tail current (reads 1)
XN2 np inn ns vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58          $ as XN1, separate instance (own mismatch draw)
XRL1 vdd nm vss sky130_fd_pr__res_high_po w=0.35 l=600           $ ~560 kohm: ~0.4 uA x R ~ 0.2 V, gain gm R ~ 4..6
XRL2 vdd np vss sky130_fd_pr__res_high_po w=0.35 l=600           $ as XRL1: equal loads, the SA kick is common mode
XK1 vdd vdd nm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ clamp: at the rail the tail current (a triode tail) nearly doubles and all of it drops on XRL1; this diode keeps nm >= ~0.15 V above ns, XN1 saturated, so XN1's channel does not couple nm's kick into inp; < 0.1 nA at balance
XK2 vdd vdd np vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ as XK1: equal loads on both sides
XCL1 nm vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7                   $ ~100 fF: holds nm against the SA pair's gate charge at the strobe edges
XCL2 np vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7                   $ as XCL1
* evaluation gate: ev = NOR(strbb, dn) drives the tail and the 4 reset gates
XSP strbb strb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strbb = NOT strb
XSN strbb strb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEP1 ep strbb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ series pair 2/0.15 each: ev rises ~0.3 ns after strbb falls
XEP2 ev dn ep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEN1 ev strbb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XEN2 ev dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58       $ dn rising ends the evaluation
* tail switch
XMT t ev vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ W/L = 1/2: limits the tail current, so t rises until the pair runs at low overdrive (high gm/I: gain over the latch's offset)
* SA input pair on the preamp outputs (np plays inp, nm plays inn): small,
* its gate charge lands on two equal, capacitively held preamp outputs
XM1 a1 np t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ W x L = 2 um2: its offset (~2.4 mV a device) is divided by the preamp gain
XM2 a2 nm t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ as XM1
* regenerative latch: cross-coupled NMOS on the pair drains, cross-coupled PMOS to vdd
XM3 oa ob a1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ latch NMOS: L = 0.5 for Vt matching (3.4 mV), speed to spare
XM4 ob oa a2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ as XM3
XM5 oa ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ latch PMOS: L = 0.5 for Vt matching (5.9 mV)
XM6 ob oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ as XM5
* reset: all four inner nodes to vdd while ev is low (strb low, or the decision taken)
XR1 a1 ev vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ clears a1 in a few ns
XR2 a2 ev vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 oa ev vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4 ob ev vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output buffers: two inverters on each side, equal loads on oa and ob. A
* latch gate hung on oa/ob (or behind one inverter) loads them by the latch's
* state, and the first inverter's Miller kick must not come before oa/ob have
* split (their common fall before the latch splits them): its threshold is
* skewed low (long weak PMOS, small NMOS) and its devices are small.
XIAP oai oa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ oai = NOT oa
XIAN oai oa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIBP obi ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ obi = NOT ob
XIBN obi ob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XJAP oad oai vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ oad = oa, restored
XJAN oad oai vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XJBP obd obi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ obd = ob, restored
XJBN obd obi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold latch: qi, qb on 50 fF each, written by strong devices from the
* buffered StrongARM outputs (oad low: qi high and qb low; obd low: the
* reverse), held between decisions by weak long inverters (as in cmp: a
* latch of minimum gates flips under the trapezoidal rule's long steps).
XWA qi oad vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94     $ write 1 into qi: ~0.3 ns into 50 fF, over the keeper's ~2 uA
XWB qb obd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94     $ write 1 into qb
XWC qb oai vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ write 0 into qb (oai high while oa is low)
XWD qi obi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ write 0 into qi
XKAP qi qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ keeper: qi = NOT qb, weak (L = 4) so the writes win at once
XKAN qi qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKBP qb qi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ keeper: qb = NOT qi
XKBN qb qi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCQI qi vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5                    $ ~50 fF: the held state's time constant
XCQB qb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5                    $ as XCQI
* output buffer: q = NOT qb keeps the load off the latch
XBP q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBN q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* completion, dynamic (as cmp): dn is discharged while strb is low and
* pulled high once oad and qb are both low (oad has written the hold latch;
* qb is the node it writes low), or obd and qi; it then stays high on its own
* capacitance until strb falls. No feedback loop.
XDN0 dn strbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ discharge while strb is low
XDP1 dn oad d1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94    $ three in series, 1.68 each: dn rises in ~0.4 ns
XDP2 d1 qb d0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDP3 dn obd d2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDP4 d2 qi d0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDP0 d0 strbb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ foot: carries either branch
XCDN dn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3                   $ ~20 fF: charge sharing with d1 or d2 costs < 0.1 V
.ends cmpn
