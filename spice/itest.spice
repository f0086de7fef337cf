* itest: cascoded decade test-current source, 1 mA / 10^k (k = 0..4)
* ports: iin    input node (NMOS steering only: no p+ junction on iin, DR-7)
*        itest  test pin (the tester holds it near 0 V and measures the current)
*        ib     10 uA reference, sunk by the bias block out of this pin
*        dsel0..dsel4  one-hot decade select; toin: current into iin; topin: to itest
*        en     0: no current; toin = topin (both 0 or both 1) or no dsel: no current
*        vdd vss
* A self-biased low-voltage PMOS cascode: the reference stack (top W/L = 2/1 in
* triode, cascode 8/1, both gates on ib) takes the 10 uA; each decade copies it
* with the same current density in a top/cascode pair whose gates are switched
* to ib (selected) or vdd (off: both devices off, no current). The cascode holds
* the top device's drain: output current flat over 0..25 mV at the output.
* The sum node io reaches iin or itest through NMOS switches, and is pulled to
* vss when the source is off, so the off iin switch sees |Vds| <= 25 mV only.

.subckt itest iin itest ib dsel0 dsel1 dsel2 dsel3 dsel4 toin topin en vdd vss

* ---- reference: the diode-connected self-cascode at ib (10 uA) ----
XPRT  nr ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
XPRC  ib ib nr vdd sky130_fd_pr__pfet_01v8 w=8 l=1

* ---- decade branches: top and cascode gates on gk (ib when selected, else vdd) ----
* I0 = 1 mA: 100 units (W +4% for the finger width, simulated)
XPT0  nt0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=208 l=1 nf=40
XPC0  io g0 nt0 vdd sky130_fd_pr__pfet_01v8 w=832 l=1 nf=80
* I1 = 100 uA: 10 units
XPT1  nt1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=20.8 l=1 nf=4
XPC1  io g1 nt1 vdd sky130_fd_pr__pfet_01v8 w=83.2 l=1 nf=8
* I2 = 10 uA: 1 unit, as the reference
XPT2  nt2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
XPC2  io g2 nt2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
* I3 = 1 uA: L x 10, W +10% (simulated)
XPT3  nt3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=10 nf=1
XPC3  io g3 nt3 vdd sky130_fd_pr__pfet_01v8 w=8.8 l=10 nf=1
* I4 = 100 nA: top 0.6/20 + 0.6/17 in series (W = 0.6: the 0.42..0.55 um bin fails at ss)
XPT4  nt4a g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 nf=1
XPT4B nt4 g4 nt4a vdd sky130_fd_pr__pfet_01v8 w=0.6 l=17 nf=1
XPC4  io g4 nt4 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=20 nf=1

* ---- gate switches: gk = ib through an NMOS pass (ib sits 0.1 V at ss_cold to
* 0.6 V at ff_hot, simulated), else
* pulled to vdd by a PMOS ----
XNP0  g0 s0 ib vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPU0  g0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNP1  g1 s1 ib vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPU1  g1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNP2  g2 s2 ib vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPU2  g2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNP3  g3 s3 ib vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPU3  g3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNP4  g4 s4 ib vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPU4  g4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* ---- steering: io to iin (ton) or to itest (tpn); io to vss when off ----
* W/L = 8/0.15 each: ~0.1 V at 1 mA. L = 0.15 um because the off leakage at
* |Vds| <= 25 mV is least at the shortest L (halo-raised threshold): simulated at
* ff_hot, W/L = 40: 2.2 pA at L = 0.15 against 36 pA at L = 0.5
XSIN  io ton iin vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XSPN  io tpn itest vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
XSOF  io actb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* ---- logic (W = 0.42..2 um, L = 0.15 um) ----
* anyb = NOR5(dsel0..dsel4)
XPA0  pa0 dsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPA1  pa1 dsel1 pa0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPA2  pa2 dsel2 pa1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPA3  pa3 dsel3 pa2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPA4  anyb dsel4 pa3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNA0  anyb dsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA1  anyb dsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA2  anyb dsel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA3  anyb dsel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA4  anyb dsel4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* any, toinb, topinb
XPI1  any anyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNI1  any anyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI2  toinb toin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNI2  toinb toin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI3  topinb topin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNI3  topinb topin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* tonb = NAND4(en, toin, topinb, any); ton = !tonb (current into iin)
XPTA0 tonb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPTA1 tonb toin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPTA2 tonb topinb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPTA3 tonb any vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNTA0 tonb en TAm0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNTA1 TAm0 toin TAm1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNTA2 TAm1 topinb TAm2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNTA3 TAm2 any vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPI4  ton tonb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNI4  ton tonb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* tpnb = NAND4(en, topin, toinb, any); tpn = !tpnb (current to itest)
XPTB0 tpnb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPTB1 tpnb topin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPTB2 tpnb toinb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPTB3 tpnb any vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNTB0 tpnb en TBm0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNTB1 TBm0 topin TBm1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNTB2 TBm1 toinb TBm2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNTB3 TBm2 any vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPI5  tpn tpnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNI5  tpn tpnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* act = ton | tpn = NAND(tonb, tpnb); actb = !act
XPY1  act tonb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPY2  act tpnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNY1  act tonb acm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNY2  acm tpnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPI6  actb act vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNI6  actb act vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* sk = dselk & act (selects decade k): NAND2 + INV
XPS0A sb0 dsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPS0B sb0 act vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS0A sb0 dsel0 sm0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNS0B sm0 act vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPS0C s0 sb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS0C s0 sb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS1A sb1 dsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPS1B sb1 act vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS1A sb1 dsel1 sm1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNS1B sm1 act vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPS1C s1 sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS1C s1 sb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS2A sb2 dsel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPS2B sb2 act vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS2A sb2 dsel2 sm2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNS2B sm2 act vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPS2C s2 sb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS2C s2 sb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS3A sb3 dsel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPS3B sb3 act vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS3A sb3 dsel3 sm3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNS3B sm3 act vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPS3C s3 sb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS3C s3 sb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS4A sb4 dsel4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPS4B sb4 act vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS4A sb4 dsel4 sm4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNS4B sm4 act vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPS4C s4 sb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS4C s4 sb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends itest
