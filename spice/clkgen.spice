* clkgen: phase generator of sukdecade
* Ports: clk (250 kHz, phase 1 = clk high), ib (the bias block sinks 10 uA
* here), p1, p1e, p2, strb, lclk (0..vdd), vdd, vss.
* Every delay is a MIM capacitor charged from 0 by a PMOS mirror of the 10 uA
* (1 uA or 2 uA) until a detector inverter flips: t = C x Vm / I, with Vm
* ~vdd/2. Slow-corner capacitance is high where vdd (so Vm) is low, and
* fast-corner low where vdd is high, so the delays move little over corners.
* A ramp draws current only while it charges (switch PMOS in series, reset
* NMOS to vss), so the block has no static current besides the reference.
* Edges (t0 = clk rising): strb t0..t0+20 ns; lclk t0+90 ns..~15 ns after
* clk falls (after p1e has fallen);
* p1e t0+150 ns..clk falling; p2 falls t0+400 ns; p1 rises 30 ns later;
* at clk falling p1e falls at once, p1 15 ns later (ramp F), and p2 rises
* 20 ns after p1 (ramp G, enabled only when p1 is low: no overlap).
.subckt clkgen clk ib p1 p1e p2 strb lclk vdd vss
* reference: the bias block sinks 10 uA from ib
XPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=1  $ diode, W/L = 20/4: Vsg ~0.9..1.1 V, leaves the sources >= 0.5 V of Vsd
* clock input
XPCK1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XNCK1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XPCK2 clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XNCK2 clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
* ramp S: strb falls ~20 ns after clk rises. The comparators decide in under
* 5 ns (cmp, ss_cold); a short strobe resets their StrongARMs before the
* simulator's step has grown to several ns: with 62 ns, a regenerated
* StrongARM flipped under a 4.4 ns step (conv, tt, 630 uA; not with a 2 ns
* step), and its SR latch took the flip.
XPCS ss ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1  $ 1 uA source
XPSS rs clkb ss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1  $ switch: charges while clkb is low
XNRS rs clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  $ reset to vss while clkb is high
XCS rs vss sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1  $ C x V / I sets the delay: ~17 fF per ns at 1 uA
XPDS dsb rs vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=1 nf=1  $ detector: long L keeps the crossbar current small on the slow ramp
XNDS dsb rs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XPDS2 ds dsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XNDS2 ds dsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
* ramp L: lclk rises ~90 ns after clk rises
XPCL sl ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1  $ 1 uA source
XPSL rl clkb sl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1  $ switch: charges while clkb is low
XNRL rl clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  $ reset to vss while clkb is high
XCL rl vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6  $ C x V / I sets the delay
XPDL dlb rl vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=1 nf=1  $ detector: long L keeps the crossbar current small on the slow ramp
XNDL dlb rl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XPDL2 dl dlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XNDL2 dl dlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
* ramp E: p1e rises ~150 ns after clk rises
XPCE se ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1  $ 1 uA source
XPSE re clkb se vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1  $ switch: charges while clkb is low
XNRE re clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  $ reset to vss while clkb is high
XCE re vss sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3  $ C x V / I sets the delay
XPDE deb re vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=1 nf=1  $ detector: long L keeps the crossbar current small on the slow ramp
XNDE deb re vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XPDE2 de deb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XNDE2 de deb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
* ramp T: p2 falls ~400 ns after clk rises
XPCT st ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1  $ 1 uA source
XPST rt clkb st vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1  $ switch: charges while clkb is low
XNRT rt clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  $ reset to vss while clkb is high
XCT rt vss sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8  $ C x V / I sets the delay
XPDT dtb rt vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=1 nf=1  $ detector: long L keeps the crossbar current small on the slow ramp
XNDT dtb rt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XPDT2 dt dtb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XNDT2 dt dtb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
* ramp A: p1 rises ~30 ns after p2 falls
XPCA sa ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1  $ 2 uA source
XPSA ra p2x sa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1  $ switch: charges while p2x is low
XNRA ra p2x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  $ reset to vss while p2x is high
XCA ra vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5  $ C x V / I sets the delay
XPDA dab ra vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=1 nf=1  $ detector: long L keeps the crossbar current small on the slow ramp
XNDA dab ra vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XPDA2 da dab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XNDA2 da dab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
* ramp F: p1 falls ~15 ns after clk falls
XPCF sf ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1  $ 2 uA source
XPSF rf clkd sf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1  $ switch: charges while clkd is low
XNRF rf clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  $ reset to vss while clkd is high
XCF rf vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5  $ C x V / I sets the delay
XPDF dfb rf vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=1 nf=1  $ detector: long L keeps the crossbar current small on the slow ramp
XNDF dfb rf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XPDF2 df dfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XNDF2 df dfb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
* ramp G: p2 rises ~20 ns after p1 falls
XPCG sg ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1  $ 2 uA source
XPSG rg gb sg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1  $ switch: charges while gb is low
XNRG rg gb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1  $ reset to vss while gb is high
XCG rg vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4  $ C x V / I sets the delay
XPDG dgb rg vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=1 nf=1  $ detector: long L keeps the crossbar current small on the slow ramp
XNDG dgb rg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XPDG2 dg dgb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XNDG2 dg dgb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
* ---- logic gates and buffers below: L = 0.15 um; NMOS 0.42 um, PMOS 0.84 um
* (about twice, for equal rise and fall), series stacks 1.68..2.5 um wide so a
* stack switches like one device; each phase output ends in a 3.4/1.7 um
* inverter that drives the scamp's switch gates or both comparators' strobe
* inputs in about 1 ns. The delays come from the ramps, not from these gates.
* strb = clk and not ds
XPSNa snm clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
XPSNb strbx ds snm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
XNSNa strbx clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XNSNb strbx ds vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XPSB1 strbb strbx vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
XNSB1 strbb strbx vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
XPSB2 strb strbb vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=1
XNSB2 strb strbb vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1
* lclk = dl or (clk low and F not fired): rises with ramp L, and falls only
* when ramp F fires, ~12 ns after p1e has fallen, so that the logic's
* DONE (done_q and not clk and not lclk) never overlaps p1e (DR-3).
XPLXa lxm clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1  $ x = NOR(clkd, df): high from clk falling until F fires
XPLXb lx df lxm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XNLXa lx clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XNLXb lx df vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XPLB1a lbm dl vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1  $ lclkb = NOR(dl, x); x rises (clkd falls) before dl falls, so no glitch
XPLB1b lclkb lx lbm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
XNLB1a lclkb dl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XNLB1b lclkb lx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
* p1e: buffered detector
XPLB2 lclk lclkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
XNLB2 lclk lclkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
XPEB1 p1eb de vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XNEB1 p1eb de vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XPEB2 p1e p1eb vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=1
XNEB2 p1e p1eb vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1
* p2: NOR latch, set by G (clk low, p1 low), reset by T
XPP2Aa p2am dt vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
XPP2Ab p2x p2y p2am vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
XNP2Aa p2x dt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XNP2Ab p2x p2y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XPP2Ba p2bm dg vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
XPP2Bb p2y p2x p2bm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
XNP2Ba p2y dg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XNP2Bb p2y p2x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XPP2B1 p2b p2x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XNP2B1 p2b p2x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XPP2B2 p2 p2b vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=1
XNP2B2 p2 p2b vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1
* p1 = A fired and not F fired and not p2
XPP1a p1m1 dab vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1
XPP1b p1m2 df p1m1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1
XPP1c p1x p2x p1m2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1
XNP1a p1x dab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XNP1b p1x df vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XNP1c p1x p2x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XPP1B1 p1b p1x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XNP1B1 p1b p1x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XPP1B2 p1 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=1
XNP1B2 p1 p1b vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=1
* enable of ramp G: clk low and p1 low
XPGNa gb clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XPGNb gb p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XNGNa gb clkb gnm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
XNGNb gnm p1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
.ends clkgen
