* bank: five NMOS triode decade resistors from iin to vss, with their gate drivers
* ports: iin   input node (drains of R0..R4)
*        sel0..sel4  one-hot range select from ctrl (0..vdd), change together at lclk
*        en    0: R0 forced on, R1..R4 off (sel0 high or no sel high: R0 on)
*        vdd vss
* R_k = 12.5 ohm x 10^k at tt (nfet_01v8, gate at vdd, |Vds| <= 25 mV). L >= 2.5 um
* on every resistor against velocity saturation (DR-6); W/L from the simulated
* triode resistance at Vgs = vdd: ~8.8 kohm x um at L = 2.5 um, tt.
* Turning a resistor on pulls the drain share of its channel charge out of iin
* (BSIM4 charge partition) while the node is held only by the old resistor: the
* kick is that charge rate times the node's resistance. R0 (~16 pF of gate) is
* 10 to 10^4 times wider than the resistor it follows. One gate, even on a
* 1 V/us ramp, gave +18 mV from R3 and +44 mV from R4 (scratch, ideal ramp,
* ff_hot); a cap from iin to R0's command cancelled it only where the old
* resistor held the cancel charge until R0 drew its own (from R4; FC-1). A
* shorter R0 (charge x R ~ L^2) fails the curvature row: L = 1.5 gives 1.53% at
* ss_cold; lvt at L = 1 meets it (1.35%) but leaks 2.4 nA at ff_hot.
* So R0 is five segments on their own gates, each ~3.5x wider than the one
* before (4, 16, 49, 171 and 512 um), turned on in sequence: each turns on
* against the segments before it (the first against the old resistor, with
* 1/190 of R0's charge), so every step is a small device joining a node held
* ~3.5x lower. Each gate rises on a limited current (~10 V/us at ff_hot, ~4 V/us
* at ss where it starts to conduct), the next once the last is past ~1 V. The
* bump each step adds is ~ (width ratio) x (slope) x L^2 / mobility; three
* segments at ~13x gave +17 mV (conv, ff_hot, 6.3 uA) and five at ~3.5x give
* ~2 mV. Nothing on iin has to match the device, so it holds from any range at
* any corner, and iin loses the cancel cap (0.65 pF). R0 is fully on ~0.3 us
* (ff_hot) to ~0.75 us (ss_hot) after its command. The old resistor is held on
* until g0 is up (make-before-break interlock). Other gates rise at once and
* fall ~50 ns late (tt). Gate pull-downs are current-limited so that released
* channel charge does not dip iin far below 0 V. CMOS only: no static current.

.subckt bank iin sel0 sel1 sel2 sel3 sel4 en vdd vss

* ---- resistors (drains on iin; ad/as/pd/ps for shared-drain fingers, 0.29 um per side) ----
* R0 W/L = 752/2.5 in five segments on their own gates, each ~3.5x wider than
* the one before: 4, 2 x 8, 4 x 12.2, 14 x 12.2 and 42 x 12.2 um
* (11.7 ohm tt, 17.2 ohm ss_hot, <= 18)
XR0A iin g0a vss vss sky130_fd_pr__nfet_01v8 w=4 l=2.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XR0B iin g0b vss vss sky130_fd_pr__nfet_01v8 w=16 l=2.5 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2
XR0C iin g0c vss vss sky130_fd_pr__nfet_01v8 w=48.8 l=2.5 nf=4 ad=14.2 as=14.2 pd=51 ps=51
XR0D iin g0d vss vss sky130_fd_pr__nfet_01v8 w=170.8 l=2.5 nf=14 ad=49.5 as=49.5 pd=179 ps=179
XR0  iin g0 vss vss sky130_fd_pr__nfet_01v8 w=512.4 l=2.5 nf=42 ad=149 as=149 pd=537 ps=537
* R1 W/L = 70/2.5 (6 fingers x 11.67 um): 125 ohm tt
XR1  iin g1 vss vss sky130_fd_pr__nfet_01v8 w=70 l=2.5 nf=6 ad=20.3 as=27 pd=72 ps=96
* R2 W/L = 7/2.5: 1.26 kohm tt
XR2  iin g2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2.5 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6
* R3 W/L = 1/3.2: 12.7 kohm tt (W = 1 um, clear of the narrowest bins)
XR3  iin g3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R4 W/L = 0.5/15.4: 125 kohm tt; narrow so that its channel charge (0.08 pC) is small
XR4  iin g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15.4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- R0 select: n0 = en & !sel0 & (sel1 | sel2 | sel3 | sel4); n0 low = R0 on ----
* (logic at W = 0.42..1.7 um, L = 0.15 um)
XPEN  enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNEN  enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* NOR4 of sel1..sel4 -> none (1 when no higher range is selected)
XPO1  po1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPO2  po2 sel2 po1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPO3  po3 sel3 po2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPO4  none sel4 po3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNO1  none sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNO2  none sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNO3  none sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNO4  none sel4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* NOR3(enb, sel0, none) -> n0
XPN1  pn1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPN2  pn2 sel0 pn1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPN3  n0 none pn2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNN1  n0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNN2  n0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNN3  n0 none vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* n0x = !n0 (R0 commanded on), n0b = n0 buffered
XPB1  n0x n0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNB1  n0x n0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPB2  n0b n0x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNB2  n0b n0x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* ---- R0's gates: five segments turned on in sequence, each by a limited
* current (~10 V/us at ff_hot, ~4 V/us at ss where it starts to conduct), the
* next one once the last is past ~1 V (xa..xd) ----
* seg a (g0a): 0.42/16 pull-up (~0.4 to 1.1 uA into ~0.1 pF), its gate on
* vss, switched at the vdd end by n0b (a long device switched by its own gate
* would dump its channel charge onto g0a, and kick g0a above vdd at the
* turn-off)
XPA0A g0ap n0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPA0B g0a vss g0ap vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16
* xa = !g0a with a high threshold (strong PMOS, weak NMOS); likewise xb..xd
XPXA  xa g0a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNXA  xa g0a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
* seg b (g0b): 0.42/4 pull-up (~1.5 to 4.4 uA into ~0.35 pF) once xa is low
XPB0A g0bp n0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
XPB0B g0b xa g0bp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPXB  xb g0b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNXB  xb g0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
* seg c (g0c): 0.42/1.5 pull-up (~3.5 to 10 uA into ~1.1 pF) once xb is low
XPC0A g0cp n0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5
XPC0B g0c xb g0cp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPXC  xc g0c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNXC  xc g0c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
* seg d (g0d): 1/1 pull-up (~12 to 34 uA into ~3.7 pF) once xc is low
XPD0A g0dp n0b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XPD0B g0d xc g0dp vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XPXD  xd g0d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNXD  xd g0d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
* seg e (g0): 3/1 pull-up (~33 to 95 uA into ~11 pF) once xd is low (both in
* two fingers, as tall as the row's other devices)
XPE0A g0p n0b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=2
XPE0B g0 xd g0p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
* xh = !g0 with a high threshold (~1.2 V at tt, ~0.8 V at ss_cold): g0 up
XPXH  xh g0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNXH  xh g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
* finish: once xh falls (R0 conducting), 2/0.5 completes g0 to vdd
XPF0A g0f n0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
XPF0B g0 xh g0f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
* late fall: d0 = n0b with its rising edge delayed; each segment's pull-down
* stack current-limited (released channel charge dips iin below 0 V)
XNA0A g0a n0b g0an vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNA0B g0an d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNB0A g0b n0b g0bn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNB0B g0bn d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNC0A g0c n0b g0cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNC0B g0cn d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XND0A g0d n0b g0dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XND0B g0dn d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNG0A g0 n0b g0n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XNG0B g0n d0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
* delay of R0's fall: a0 discharges through W/L = 0.5/16 into a MOS cap W/L = 5/5
* (~0.2 pF), ~50 ns at tt; the caps here and below in two fingers of 2.5 x 5 um
* (the drawn rows are as tall as their tallest device)
XPD0  a0 n0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XND0  a0 n0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16
XCD0  vss a0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=2
XPE0  d0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNE0  d0 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ---- hold for R1..R4: while R0 is commanded on but g0 is still low, the old
* resistor's delay node cannot discharge (make-before-break interlock) ----
* r0ok = NAND(n0x, xh): 0 only while R0 is commanded and g0 is not yet up.
* xh trips where g0's pull-up PMOS runs out of drive (~0.8 V at ss_cold, below
* 90% of vdd), so r0ok's rise on xh is slow: a 0.42/8 PMOS (~0.8 to 2.2 uA)
* into a 5/5 PMOS gate capacitor (~0.2 pF), ~40 to 200 ns to the hold
* devices' threshold while g0 finishes
XPK1  r0ok n0x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPK2  r0ok xh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
XCK   vdd r0ok vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 nf=2
XNK1  r0ok n0x r0m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNK2  r0m xh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ---- R1: n1 = NAND(sel1, en); d1 its late-rising copy; g1 = NAND(n1, d1) ----
XPS1A n1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPS1B n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS1A n1 sel1 n1m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNS1B n1m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPD1  a1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XND1  a1 n1 a1h vss sky130_fd_pr__nfet_01v8 w=0.5 l=16
XNH1  a1h r0ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCD1  vss a1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=2
XPE1  d1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNE1  d1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG1A g1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPG1B g1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNG1A g1 n1 g1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNG1B g1m d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* ---- R2: n2 = NAND(sel2, en); d2 its late-rising copy; g2 = NAND(n2, d2) ----
XPS2A n2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPS2B n2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS2A n2 sel2 n2m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNS2B n2m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPD2  a2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XND2  a2 n2 a2h vss sky130_fd_pr__nfet_01v8 w=0.5 l=16
XNH2  a2h r0ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCD2  vss a2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=2
XPE2  d2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNE2  d2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG2A g2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPG2B g2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNG2A g2 n2 g2m vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
XNG2B g2m d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2

* ---- R3: n3 = NAND(sel3, en); d3 its late-rising copy; g3 = NAND(n3, d3) ----
XPS3A n3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPS3B n3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS3A n3 sel3 n3m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNS3B n3m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPD3  a3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XND3  a3 n3 a3h vss sky130_fd_pr__nfet_01v8 w=0.5 l=16
XNH3  a3h r0ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCD3  vss a3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=2
XPE3  d3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNE3  d3 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG3A g3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPG3B g3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNG3A g3 n3 g3m vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
XNG3B g3m d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1

* ---- R4: n4 = NAND(sel4, en); d4 its late-rising copy; g4 = NAND(n4, d4) ----
XPS4A n4 sel4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPS4B n4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS4A n4 sel4 n4m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNS4B n4m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPD4  a4 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XND4  a4 n4 a4h vss sky130_fd_pr__nfet_01v8 w=0.5 l=16
XNH4  a4h r0ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCD4  vss a4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=2
XPE4  d4 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNE4  d4 a4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG4A g4 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPG4B g4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNG4A g4 n4 g4m vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
XNG4B g4m d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1

.ends bank
