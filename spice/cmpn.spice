* cmpn: overrange comparator of sukdecade (VOUT against VOVR = 1.15 V)
* Ports: inp (VOUT), inn (reference), strb (high = evaluate, low = reset),
* q (1 when inp > inn, held through reset), vdd, vss.
* A continuous-time NMOS preamplifier (0.6..1 uA, gain ~3..5) in front of an
* NMOS-input StrongARM (a PMOS pair at 1.15 V with vdd = 1.62 V has almost no
* Vsg; at the rail inp must still read 1). The StrongARM's tail edge kicks its
* pair's gate charge onto the preamp outputs, which are equal (poly loads,
* 100 fF each), so the kick is common mode there and reaches inp only through
* XN1's Cgd. The StrongARM evaluates while strb is high; in reset every inner
* node goes to vdd; equal two-inverter buffers drive a NAND SR latch that
* holds q through reset.
.subckt cmpn inp inn strb q vdd vss
* preamplifier: NMOS pair on VOUT and VOVR, equal poly loads to vdd
* tail: three long NMOS in series, gates on vdd (no ib pin: self-set,
* ~0.6 to 1 uA over the corners, within the 5 uW at 1.98 V)
XNT1 ns vdd nt1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1     $ 3 x 0.42/15 in series: L = 45; (0.42 or 0.5)/20 has no valid ss model bin
XNT2 nt1 vdd nt2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1    $ as XNT1
XNT3 nt2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1    $ as XNT1
XN1 nm inp ns vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1          $ W x L = 20 um2: 0.76 mV a device; source ~0.5 V at 1.15 V leaves the tail room; at the rail inp takes all the tail current (reads 1)
XN2 np inn ns vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1          $ as XN1, separate instance (own mismatch draw)
XRL1 vdd nm vss sky130_fd_pr__res_high_po w=0.35 l=600           $ ~560 kohm: ~0.4 uA x R ~ 0.2 V, gain gm R ~ 4..6
XRL2 vdd np vss sky130_fd_pr__res_high_po w=0.35 l=600           $ as XRL1: equal loads, the SA kick is common mode
XK1 vdd vdd nm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1    $ clamp: at the rail the tail current (a triode tail) nearly doubles and all of it drops on XRL1; this diode keeps nm >= ~0.15 V above ns, XN1 saturated, so XN1's channel does not couple nm's kick into inp; < 0.1 nA at balance
XK2 vdd vdd np vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1    $ as XK1: equal loads on both sides
XCL1 nm vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7                   $ ~100 fF: holds nm against the SA pair's gate charge at the strobe edges
XCL2 np vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7                   $ as XCL1
* tail switch
XMT t strb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1         $ W/L = 1/2: limits the tail current, so t rises until the pair runs at low overdrive (high gm/I: gain over the latch's offset)
* SA input pair on the preamp outputs (np plays inp, nm plays inn): small,
* its gate charge lands on two equal, capacitively held preamp outputs
XM1 a1 np t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1          $ W x L = 2 um2: its offset (~2.4 mV a device) is divided by the preamp gain
XM2 a2 nm t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1          $ as XM1
* regenerative latch: cross-coupled NMOS on the pair drains, cross-coupled PMOS to vdd
XM3 oa ob a1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1          $ latch NMOS: L = 0.5 for Vt matching (3.4 mV), speed to spare
XM4 ob oa a2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1          $ as XM3
XM5 oa ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1         $ latch PMOS: L = 0.5 for Vt matching (5.9 mV)
XM6 ob oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1         $ as XM5
* reset: all four inner nodes to vdd while strb is low
XR1 a1 strb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1      $ clears a1 in a few ns
XR2 a2 strb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XR3 oa strb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XR4 ob strb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
* output buffers: two inverters on each side, equal loads on oa and ob. A
* latch gate hung on oa/ob (or behind one inverter) loads them by the latch's
* state, and the first inverter's Miller kick must not come before oa/ob have
* split (their common fall before the latch splits them): its threshold is
* skewed low (long weak PMOS, small NMOS) and its devices are small.
XIAP oai oa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1     $ oai = NOT oa
XIAN oai oa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
XIBP obi ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1     $ obi = NOT ob
XIBN obi ob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
XJAP oad oai vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ oad = oa, restored
XJAN oad oai vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XJBP obd obi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ obd = ob, restored
XJBN obd obi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
* NAND SR latch (inputs rest high): qi = NAND(oad, qb), qb = NAND(obd, qi)
XL1P1 qi oad vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XL1P2 qi qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XL1N1 qi oad l1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
XL1N2 l1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
XL2P1 qb obd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XL2P2 qb qi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XL2N1 qb obd l2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
XL2N2 l2 qi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
* output buffer: q = NOT qb keeps the load off the latch
XBP q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XBN q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
.ends cmpn
