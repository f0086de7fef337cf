* bank: five NMOS triode decade resistors from iin to vss, with their gate drivers
* ports: iin   input node (drains of R0..R4)
*        sel0..sel4  one-hot range select from ctrl (0..vdd), change together at lclk
*        en    0: R0 forced on, R1..R4 off (sel0 high or no sel high: R0 on)
*        vdd vss
* R_k = 12.5 ohm x 10^k at tt (nfet_01v8, gate at vdd, |Vds| <= 25 mV). L >= 2.5 um
* on every resistor against velocity saturation (DR-6); W/L from the simulated
* triode resistance at Vgs = vdd: ~8.8 kohm x um at L = 2.5 um, tt.
* Turning R0 on pulls the drain share of its channel charge out of iin (BSIM4
* charge partition): with a 1 ns gate edge iin jumped by > 100 mV (tt). So R0's
* gate rises in three steps (fast to near its threshold, a slow current through
* it, a self-timed finish once g0 passes ~0.8 V), a MIM cap driven by the
* complement of R0's command over-cancels the charge taken before R0 conducts,
* and the old resistor is held on until g0 is nearly up (make-before-break
* interlock). Other gates rise at once and fall ~50 ns late (tt). Gate
* pull-downs are current-limited so that released channel charge does not dip
* iin far below 0 V. CMOS only: no static current.

.subckt bank iin sel0 sel1 sel2 sel3 sel4 en vdd vss

* ---- resistors (drains on iin; ad/as/pd/ps for shared-drain fingers, 0.29 um per side) ----
* R0 W/L = 750/2.5 (60 fingers x 12.5 um): 11.7 ohm tt, 17.2 ohm ss_hot (<= 18)
XR0  iin g0 vss vss sky130_fd_pr__nfet_01v8 w=750 l=2.5 nf=60 ad=217.5 as=232 pd=769 ps=822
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

* ---- R0 gate: fast to threshold, slow through it, fast again once conducting ----
* det: threshold detector, a W/L = 2/2.5 replica of R0's channel against a ~1 uA
* load: det falls as g0 reaches R0's own threshold (tracks the corner); the load
* is cut once g0 is up (x0b high), so no static current
XNT0  det g0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.5
XPT0A det vss dtl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
XPT0B dtl x0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPT1  detb det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNT1  detb det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* x0 = !g0 (trips ~0.8 V, R0 conducting), x0b = g0 restored
XPX0  x0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNX0  x0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* xh = !g0 with a high threshold (~1.2 V, strong PMOS, weak NMOS): g0 nearly up
XPXH  xh g0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNXH  xh g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
XPX1  x0b x0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNX1  x0b x0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* 1) fast: W/L = 0.42/0.3 PMOS pair while R0 is commanded (n0b low) and det is
*    high; L = 0.3 keeps the ff_hot ramp ~20 V/us where R0 starts to conduct
XPA0A g0a n0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XPA0B g0 detb g0a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
* 2) slow: W/L = 0.42/0.5 through threshold (iin kick ~ drain share of the
*    channel charge rate x R_on)
XPR0  g0 n0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* 3) finish: once x0 falls (R0 below ~50 ohm), W/L = 6/0.15 completes g0 to vdd
XPF0A g0f n0b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
XPF0B g0 x0 g0f vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
* late fall: d0 = n0b with its rising edge delayed; pull-down stack current-limited
XNG0A g0 n0b g0m vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XNG0B g0m d0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
* kick cancel: n0b falls before g0 rises; Cm = 18 x 18 um MIM (~0.65 pF): Cm x vdd
* exceeds the drain-side charge R0 takes from iin before it conducts (~0.75 pC at
* tt), so iin first dips (~-0.15 V) and never rises above its level before the edge
XCM0  iin n0b sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* delay of R0's fall: a0 discharges through W/L = 0.5/16 into a MOS cap W/L = 5/5
* (~0.2 pF), ~50 ns at tt
XPD0  a0 n0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XND0  a0 n0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16
XCD0  vss a0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=5
XPE0  d0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNE0  d0 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ---- hold for R1..R4: while R0 is commanded on but g0 is still low, the old
* resistor's delay node cannot discharge (make-before-break interlock) ----
* r0ok = NAND(n0x, xh): 0 only while R0 is commanded and g0 is not yet up
XPK1  r0ok n0x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPK2  r0ok xh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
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
XCD1  vss a1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=5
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
XCD2  vss a2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=5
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
XCD3  vss a3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=5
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
XCD4  vss a4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=5
XPE4  d4 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNE4  d4 a4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG4A g4 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPG4B g4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNG4A g4 n4 g4m vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
XNG4B g4m d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1

.ends bank
