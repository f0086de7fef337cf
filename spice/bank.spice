* bank: five NMOS triode decade resistors R0..R4 and five half-decade resistors
* R0h..R4h (fine mode, R_kh = sqrt(10) R_k) from iin to vss, with their gate drivers
* ports: iin   input node (drains of R0..R4, R0h..R4h)
*        sel0..sel4, sel0h..sel4h  one-hot range select from ctrl (0..vdd), ten
*              lines, change together at lclk
*        en    0: R0 forced on, every other resistor off (sel0 high or none of
*              the nine other lines high: R0 on)
*        vdd vss
* R_k = 12.5 ohm x 10^k at tt (nfet_01v8, gate at vdd, |Vds| <= 25 mV). L >= 2.5 um
* on every resistor against velocity saturation (DR-6); W/L from the simulated
* triode resistance at Vgs = vdd: ~8.8 kohm x um at L = 2.5 um, tt.
* Turning a resistor on pulls the drain share of its channel charge out of iin
* (BSIM4 charge partition) while the node is held only by the old resistor: the
* kick is that charge rate times the node's resistance. R0 (~17 pF of gate) is
* 10 to 10^4 times wider than the resistor it follows. One gate, even on a
* 1 V/us ramp, gave +18 mV from R3 and +44 mV from R4 (scratch, ideal ramp,
* ff_hot); a cap from iin to R0's command cancelled it only where the old
* resistor held the cancel charge until R0 drew its own (from R4; FC-1). A
* shorter R0 (charge x R ~ L^2) fails the curvature row: L = 1.5 gives 1.53% at
* ss_cold; lvt at L = 1 meets it (1.35%) but leaks 2.4 nA at ff_hot.
* So R0 is five segments on their own gates, each ~3.5x wider than the one
* before (4, 16, 49, 171 and 573 um), turned on in sequence: each turns on
* against the segments before it (the first against the old resistor, with
* 1/203 of R0's charge), so every step is a small device joining a node held
* ~3.5x lower. Each gate rises on a limited current (~10 V/us at ff_hot, ~4 V/us
* at ss where it starts to conduct), the next once the last is past ~1 V. The
* bump each step adds is ~ (width ratio) x (slope) x L^2 / mobility; three
* segments at ~13x gave +17 mV (conv, ff_hot, 6.3 uA) and five at ~3.5x give
* ~2 mV. Nothing on iin has to match the device, so it holds from any range at
* any corner, and iin loses the cancel cap (0.65 pF). R0 is fully on ~0.3 us
* (ff_hot) to ~0.75 us (ss_hot) after its command. The old resistor is held on
* until g0 is up (make-before-break interlock). R0h (~5 pF of gate) turns on
* against R0 (10.8 ohm) alone, so one gate on a limited current keeps its kick
* small; R0 is held on until g0h is up by the same interlock. Other gates rise
* at once and fall ~50 ns late (tt). Gate pull-downs are current-limited so that released
* channel charge does not dip iin far below 0 V. CMOS only: no static current.

.subckt bank iin sel0 sel1 sel2 sel3 sel4 sel0h sel1h sel2h sel3h sel4h en vdd vss

* ---- resistors (drains on iin; ad/as/pd/ps for shared-drain fingers, 0.29 um per side) ----
* R0 W/L = 813/2.5 in five segments on their own gates, each ~3.4x wider than
* the one before: 4, 2 x 8, 4 x 12.2, 14 x 12.2 and 47 x 12.2 um
* (~10.8 ohm tt, ~16 ohm ss_hot: 2 mA x R0 at the pins keeps fine mode's
* VOUT under 1.0 V at ss_hot; <= 18)
XR0A iin g0a vss vss sky130_fd_pr__nfet_01v8 w=4 l=2.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XR0B iin g0b vss vss sky130_fd_pr__nfet_01v8 w=16 l=2.5 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2
XR0C iin g0c vss vss sky130_fd_pr__nfet_01v8 w=48.8 l=2.5 nf=4 ad=14.2 as=14.2 pd=51 ps=51
XR0D iin g0d vss vss sky130_fd_pr__nfet_01v8 w=170.8 l=2.5 nf=14 ad=49.5 as=49.5 pd=179 ps=179
XR0  iin g0 vss vss sky130_fd_pr__nfet_01v8 w=573.4 l=2.5 nf=47 ad=166 as=166 pd=601 ps=601
* R1 W/L = 70/2.5 (6 fingers x 11.67 um): 125 ohm tt
XR1  iin g1 vss vss sky130_fd_pr__nfet_01v8 w=70 l=2.5 nf=6 ad=20.3 as=27 pd=72 ps=96
* R2 W/L = 7/2.5: 1.26 kohm tt
XR2  iin g2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=2.5 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6
* R3 W/L = 1/3.2: 12.7 kohm tt (W = 1 um, clear of the narrowest bins)
XR3  iin g3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=3.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R4 W/L = 0.5/15.4: 125 kohm tt; narrow so that its channel charge (0.08 pC) is small
XR4  iin g4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15.4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* half-decade resistors R_kh = sqrt(10) R_k (fine mode; ratio budget 3.16 +/- 0.6
* at every corner). W/L from the same single-device runs (scratch, tt): the
* ratios are 3.09 to 3.20 over the four corners. Curvature follows L as the
* decades' do (L >= 2.5 um).
* R0h W/L = 238/2.5 (20 fingers x 11.9 um): 37 ohm tt; ~5 pF of gate, so its
* gate rises on a limited current (its kick into R0 ~ C/2 x slope x R0)
XR0H iin g0h vss vss sky130_fd_pr__nfet_01v8 w=238 l=2.5 nf=20 ad=69 as=69 pd=250 ps=250
* R1h W/L = 22.2/2.5 (2 fingers x 11.1 um): 397 ohm tt
XR1H iin g1h vss vss sky130_fd_pr__nfet_01v8 w=22.2 l=2.5 nf=2 ad=3.22 as=6.44 pd=11.7 ps=23.4
* R2h W/L = 2.75/3: 3.99 kohm tt; L = 3 keeps its curvature under R2's (a
* 2.2/2.5 device gave 1.48% at ss_cold)
XR2H iin g2h vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=3 nf=1 ad=0.8 as=0.8 pd=6.3 ps=6.3
* R3h W/L = 1/10.4: 40.2 kohm tt
XR3H iin g3h vss vss sky130_fd_pr__nfet_01v8 w=1 l=10.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R4h: three W/L = 0.42/13.6 in series (L 40.8 um in all): 395 kohm tt. One
* device cannot be that long (no bin past L = 20.2 um; L >= 19 um fails the
* operating point at ss), and W = 0.42 is the least: its channel (17 um2 of
* gate, ~0.15 pF) holds ~0.2 pC at vdd, 2.2x R4's. About half of it is drawn
* from iin as R4h turns on while R4 (~10 pF node, tau ~1.2 us) holds it: a few
* mV that settle with the node, in the direction of the step up
XR4HA iin g4h r4h1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=13.6 nf=1 ad=0.12 as=0.12 pd=1.41 ps=1.41
XR4HB r4h1 g4h r4h2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=13.6 nf=1 ad=0.12 as=0.12 pd=1.41 ps=1.41
XR4HC r4h2 g4h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=13.6 nf=1 ad=0.12 as=0.12 pd=1.41 ps=1.41

* ---- R0 select: n0 = en & !sel0 & (sel1 | .. | sel4 | sel0h | .. | sel4h);
* n0 low = R0 on ----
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
* NOR5 of sel0h..sel4h -> noneh (1 when no half-decade resistor is selected)
XPQ1  pq1 sel0h vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPQ2  pq2 sel1h pq1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPQ3  pq3 sel2h pq2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPQ4  pq4 sel3h pq3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPQ5  noneh sel4h pq4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNQ1  noneh sel0h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNQ2  noneh sel1h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNQ3  noneh sel2h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNQ4  noneh sel3h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNQ5  noneh sel4h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* n0 = !(enb | sel0 | none & noneh): NOR3 with its third input none & noneh
XPN1  pn1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPN2  pn2 sel0 pn1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPN3  n0 none pn2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPN4  n0 noneh pn2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNN1  n0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNN2  n0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNN3  n0 none nn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNN4  nn3 noneh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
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
* seg e (g0): 3.36/1 pull-up (~37 to 106 uA into ~12.3 pF; W in step with
* the segment's 573 um, so g0's slope is as at 512 um) once xd is low (both in
* two fingers, as tall as the row's other devices)
XPE0A g0p n0b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=1 nf=2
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
XND0  a0 n0b a0s vss sky130_fd_pr__nfet_01v8 w=0.5 l=16
* held by r0ok too: from R0 to R0h, R0 stays on until g0h is up
XNH0  a0s r0ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCD0  vss a0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=2
XPE0  d0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNE0  d0 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ---- hold of the old resistor: while R0 (or R0h) is commanded on but its gate
* is still low, every other resistor's delay node cannot discharge
* (make-before-break interlock: R0 and R0h are the two slow gates) ----
* r0ok = !(n0x & xh | n0hx & xhh): 0 only while R0 is commanded and g0 is not
* yet up, or R0h is commanded and g0h is not yet up.
* xh trips where g0's pull-up PMOS runs out of drive (~0.8 V at ss_cold, below
* 90% of vdd), so r0ok's rise on xh is slow: a 0.42/8 PMOS (~0.8 to 2.2 uA)
* into a 5/5 PMOS gate capacitor (~0.2 pF), ~40 to 200 ns to the hold
* devices' threshold while g0 finishes
XPK1  rk1 n0x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPK2  rk1 xh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
XPK3  r0ok n0hx rk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPK4  r0ok xhh rk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
XCK   vdd r0ok vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 nf=2
XNK1  r0ok n0x r0m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNK2  r0m xh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNK3  r0ok n0hx r0q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNK4  r0q xhh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ---- R0h: n0h = NAND(sel0h, en); d0h its late-rising copy. Its ~5 pF gate
* rises on a limited current, as R0's segments do (3/1 PMOS, ~33 to 95 uA: ~6
* to 18 V/us; kick ~ 2.5 pF x slope x R0, under 1 mV), so g0h has no fast
* pull-up; xhh = !g0h with a high threshold releases R0 (r0ok) and a 1/0.5
* finisher completes g0h; g0h falls late on a current-limited pull-down ----
XPS0HA n0h sel0h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPS0HB n0h en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS0HA n0h sel0h n0hm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNS0HB n0hm en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* n0hx = !n0h (R0h commanded on)
XPB0H n0hx n0h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNB0H n0hx n0h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPD0H a0hd n0h vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XND0H a0hd n0h a0hh vss sky130_fd_pr__nfet_01v8 w=0.5 l=16
XNH0H a0hh r0ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCD0H vss a0hd vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=2
XPE0H d0h a0hd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNE0H d0h a0hd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG0HA g0h n0h vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=2
XPXHH xhh g0h vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNXHH xhh g0h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
XPF0HA g0hf n0h vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
XPF0HB g0h xhh g0hf vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
XNG0HA g0h n0h g0hm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNG0HB g0hm d0h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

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

* ---- R1h: as R1's, on sel1h ----
XPS1HA n1h sel1h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPS1HB n1h en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS1HA n1h sel1h n1hm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNS1HB n1hm en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPD1H  a1hd n1h vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XND1H  a1hd n1h a1hs vss sky130_fd_pr__nfet_01v8 w=0.5 l=16
XNH1H  a1hs r0ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCD1H  vss a1hd vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=2
XPE1H  d1h a1hd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNE1H  d1h a1hd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG1HA g1h n1h vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPG1HB g1h d1h vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNG1HA g1h n1h g1hm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNG1HB g1hm d1h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* ---- R2h: as R2's, on sel2h ----
XPS2HA n2h sel2h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPS2HB n2h en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS2HA n2h sel2h n2hm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNS2HB n2hm en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPD2H  a2hd n2h vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XND2H  a2hd n2h a2hs vss sky130_fd_pr__nfet_01v8 w=0.5 l=16
XNH2H  a2hs r0ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCD2H  vss a2hd vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=2
XPE2H  d2h a2hd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNE2H  d2h a2hd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG2HA g2h n2h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPG2HB g2h d2h vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNG2HA g2h n2h g2hm vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
XNG2HB g2hm d2h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2

* ---- R3h: as R3's, on sel3h ----
XPS3HA n3h sel3h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPS3HB n3h en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS3HA n3h sel3h n3hm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNS3HB n3hm en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPD3H  a3hd n3h vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XND3H  a3hd n3h a3hs vss sky130_fd_pr__nfet_01v8 w=0.5 l=16
XNH3H  a3hs r0ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCD3H  vss a3hd vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=2
XPE3H  d3h a3hd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNE3H  d3h a3hd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG3HA g3h n3h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPG3HB g3h d3h vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNG3HA g3h n3h g3hm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
XNG3HB g3hm d3h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1

* ---- R4h: as R4's, on sel4h ----
XPS4HA n4h sel4h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPS4HB n4h en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS4HA n4h sel4h n4hm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNS4HB n4hm en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPD4H  a4hd n4h vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XND4H  a4hd n4h a4hs vss sky130_fd_pr__nfet_01v8 w=0.5 l=16
XNH4H  a4hs r0ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCD4H  vss a4hd vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=2
XPE4H  d4h a4hd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNE4H  d4h a4hd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG4HA g4h n4h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPG4HB g4h d4h vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNG4HA g4h n4h g4hm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
XNG4HB g4hm d4h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1

.ends bank
