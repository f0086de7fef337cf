* itest: cascoded decade test-current source, 1 mA / 10^k (k = 0..5)
* ports: iin    input node (NMOS steering only: no p+ junction on iin, DR-7)
*        itest  test pin (the tester holds it near 0 V and measures the current)
*        ib     10 uA reference, sunk by the bias block out of this pin
*        dsel0..dsel5  one-hot decade select; toin: current into iin; topin: to itest
*        en     0: no current; toin = topin (both 0 or both 1) or no dsel: no current
*        vdd vss
* A self-biased low-voltage PMOS cascode of low-Vt devices (pfet_01v8_lvt):
* the reference stack (top W/L = 4/1, cascode 16/2, both gates on ib) takes
* the 10 uA; each decade copies it with the same current density in a
* top/cascode pair whose gates sit on ib all the time. Low Vt gives ib its
* headroom: the bias block's ib_it sink (an NMOS self-cascode) holds 10 uA
* within 1% only above about 0.4 V at its pin (scratch DC sweep, four
* corners), and ib sits at vdd - 1.01 V (0.61 V) at ss_cold to vdd - 0.72 V
* at ff_hot, inside the vdd - 0.5..1.1 V at which the bias bench holds its
* pins (ib_v of the itest bench, which feeds itest from bias). The
* standard-Vt stack sat at vdd - 1.52 V = 0.10 V at ss_cold and starved the
* sink (8.1 uA; doc/design-notes.md, itest).
* A decade is on when its NMOS switch XSDk joins its cascode's drain to the
* sum node io: a low-Vt PMOS turned off by its gate at vdd leaks too much
* for the 100 nA decade (105 nA from a 208/1 over 832/1 pair at ff_hot,
* Vgs = 0, scratch DC). An off decade's drain rises to vdd and its stack
* carries no current. The cascode holds the top device's drain: output
* current flat over 0..25 mV at the output.
* The sum node io reaches iin or itest through NMOS switches, and is pulled to
* vss when the source is off, so the off iin switch sees |Vds| <= 25 mV only.

.subckt itest iin itest ib dsel0 dsel1 dsel2 dsel3 dsel4 dsel5 toin topin en vdd vss

* ---- reference: the diode-connected self-cascode at ib (10 uA) ----
* top 4/1: twice the W of a 2/1 top, ib 0.09 V higher at ss_cold (over an
* 8/1 cascode, scratch DC). Cascode 16/2: a decade's drain sits near 0.1 V,
* 0.5 to 1.2 V below the reference's (ib), and the cascode's DIBL passes
* that to the top's Vsd; against an 8/1 cascode, a unit copy is +1.0..1.9%
* high instead of +2.1..4.0%, and moves 0.038..0.050% over 25 mV at its
* drain instead of 0.073..0.095% (scratch DC, four corners; an 8/2 cascode:
* +1.1..2.0%, 0.040..0.056%, ib 0.045 V lower)
XPRT  nr ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XPRC  ib ib nr vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2

* ---- decade branches: top and cascode gates on ib; drain to io through XSDk ----
* I0 = 1 mA: 100 units, in fingers of the reference's 4 and 16 um (its model bins)
XPT0  nt0 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=100
XPC0  nd0 ib nt0 vdd sky130_fd_pr__pfet_01v8_lvt w=1600 l=2 nf=100
* I1 = 100 uA: 10 units
XPT1  nt1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10
XPC1  nd1 ib nt1 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=10
* I2 = 10 uA: 1 unit, as the reference
XPT2  nt2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XPC2  nd2 ib nt2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
* I3 = 1 uA: nine unit tops in series over nine unit cascodes in series.
* Segments of the unit's L keep its short-channel threshold: the stack
* carries 0.0987..0.0998 of a unit over the four corners, where one 4/10
* over 16/20 carries 0.085..0.097 (scratch DC, drains at 0.1 V). Nine, not
* ten: a stack of n carries less than 1/n of a unit.
XPT301 pt3_1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XPT302 pt3_2 ib pt3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XPT303 pt3_3 ib pt3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XPT304 pt3_4 ib pt3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XPT305 pt3_5 ib pt3_4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XPT306 pt3_6 ib pt3_5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XPT307 pt3_7 ib pt3_6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XPT308 pt3_8 ib pt3_7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XPT309 nt3 ib pt3_8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XPC301 pc3_1 ib nt3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XPC302 pc3_2 ib pc3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XPC303 pc3_3 ib pc3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XPC304 pc3_4 ib pc3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XPC305 pc3_5 ib pc3_4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XPC306 pc3_6 ib pc3_5 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XPC307 pc3_7 ib pc3_6 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XPC308 pc3_8 ib pc3_7 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XPC309 nd3 ib pc3_8 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
* I4 = 100 nA: 45 segments of 2/1 over 45 of 8/2, the unit at half its W,
* its L and its top/cascode mix: 0.0098..0.0100 of a unit over tt, ss, ff,
* sf and fs (scratch DC, drains at 0.1 V, ideal 10 uA reference). The kit
* scales each process corner's Vt shift by terms in 7/W and 56/(W L)
* (models_fet.spice): at 1/1 by 6.8% more than at the unit's 4/1, at 2/1 by
* 2.2%. A narrow decade's Vt then stands off the unit's by an amount that
* differs by process, and so does its ratio to the unit and that ratio's
* change with temperature: one constant fitted at tt (PC-2,
* model/itest_drift.txt) misses at the other processes. From 27 to -40 C at 1.8 V this decade's ratio moves -0.46..-1.01%
* over the five processes (tt -0.82%); the 23 x 1/1 over 23 x 4/2 that it
* replaces moved +1.08..+2.54% (tt +1.76%) and left 0.68% after its constant
* at the crossings xsf_cold and xfs_cold (doc/design-notes.md, "The test
* current's drift (PC-2)"). The same tops over fewer, wider cascodes
* (23 x 4/1, 12 x 16/2) moved with process about as much as 1/1 (scratch DC).
XPT401 pt4_1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT402 pt4_2 ib pt4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT403 pt4_3 ib pt4_2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT404 pt4_4 ib pt4_3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT405 pt4_5 ib pt4_4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT406 pt4_6 ib pt4_5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT407 pt4_7 ib pt4_6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT408 pt4_8 ib pt4_7 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT409 pt4_9 ib pt4_8 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT410 pt4_10 ib pt4_9 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT411 pt4_11 ib pt4_10 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT412 pt4_12 ib pt4_11 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT413 pt4_13 ib pt4_12 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT414 pt4_14 ib pt4_13 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT415 pt4_15 ib pt4_14 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT416 pt4_16 ib pt4_15 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT417 pt4_17 ib pt4_16 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT418 pt4_18 ib pt4_17 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT419 pt4_19 ib pt4_18 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT420 pt4_20 ib pt4_19 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT421 pt4_21 ib pt4_20 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT422 pt4_22 ib pt4_21 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT423 pt4_23 ib pt4_22 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT424 pt4_24 ib pt4_23 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT425 pt4_25 ib pt4_24 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT426 pt4_26 ib pt4_25 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT427 pt4_27 ib pt4_26 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT428 pt4_28 ib pt4_27 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT429 pt4_29 ib pt4_28 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT430 pt4_30 ib pt4_29 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT431 pt4_31 ib pt4_30 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT432 pt4_32 ib pt4_31 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT433 pt4_33 ib pt4_32 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT434 pt4_34 ib pt4_33 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT435 pt4_35 ib pt4_34 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT436 pt4_36 ib pt4_35 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT437 pt4_37 ib pt4_36 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT438 pt4_38 ib pt4_37 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT439 pt4_39 ib pt4_38 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT440 pt4_40 ib pt4_39 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT441 pt4_41 ib pt4_40 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT442 pt4_42 ib pt4_41 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT443 pt4_43 ib pt4_42 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT444 pt4_44 ib pt4_43 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPT445 nt4 ib pt4_44 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPC401 pc4_1 ib nt4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC402 pc4_2 ib pc4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC403 pc4_3 ib pc4_2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC404 pc4_4 ib pc4_3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC405 pc4_5 ib pc4_4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC406 pc4_6 ib pc4_5 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC407 pc4_7 ib pc4_6 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC408 pc4_8 ib pc4_7 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC409 pc4_9 ib pc4_8 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC410 pc4_10 ib pc4_9 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC411 pc4_11 ib pc4_10 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC412 pc4_12 ib pc4_11 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC413 pc4_13 ib pc4_12 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC414 pc4_14 ib pc4_13 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC415 pc4_15 ib pc4_14 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC416 pc4_16 ib pc4_15 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC417 pc4_17 ib pc4_16 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC418 pc4_18 ib pc4_17 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC419 pc4_19 ib pc4_18 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC420 pc4_20 ib pc4_19 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC421 pc4_21 ib pc4_20 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC422 pc4_22 ib pc4_21 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC423 pc4_23 ib pc4_22 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC424 pc4_24 ib pc4_23 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC425 pc4_25 ib pc4_24 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC426 pc4_26 ib pc4_25 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC427 pc4_27 ib pc4_26 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC428 pc4_28 ib pc4_27 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC429 pc4_29 ib pc4_28 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC430 pc4_30 ib pc4_29 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC431 pc4_31 ib pc4_30 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC432 pc4_32 ib pc4_31 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC433 pc4_33 ib pc4_32 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC434 pc4_34 ib pc4_33 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC435 pc4_35 ib pc4_34 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC436 pc4_36 ib pc4_35 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC437 pc4_37 ib pc4_36 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC438 pc4_38 ib pc4_37 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC439 pc4_39 ib pc4_38 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC440 pc4_40 ib pc4_39 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC441 pc4_41 ib pc4_40 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC442 pc4_42 ib pc4_41 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC443 pc4_43 ib pc4_42 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC444 pc4_44 ib pc4_43 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPC445 nd4 ib pc4_44 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2

* I5 = 10 nA (fine mode's trim of R4h, PC-3): decade 4's stack split ten
* ways, not a stack of its own (decade 4's segments for 10 nA: 450 of them).
* Ten equal legs on nd4, gates on sb5 (vss when decade 5 is on, vdd when
* off: a gate at vdd over a source at <= 0.1 V holds a leg off while decade 4
* runs); one leg's drain nd5 reaches iin or itest through its own switches,
* nine dump to vss. A leg's share is set by the legs' equality alone, so I5
* keeps decade 4's process and temperature behaviour. Legs of 0.42/16: the
* output leg's drain moves with iin (0..25 mV) while the dumps' stay at vss,
* and at 10 nA a wide leg sits deep in weak inversion, where its DIBL moves
* the current most; I5 into iin at 0..25 mV, ff_hot (itest bench, scratch):
* 1/8 0.10%, 1/16 0.090%, 2/16 0.14%, 0.42/8 0.077%, 0.42/16 0.056%
* (0.42/20 0.055%). nd4 then sits at 0.54 V (ff_hot) to 0.8 V (ss_cold),
* where decade 4's stack still holds its current (I5 = 0.0999 I4 at
* ss_cold). Ten separate legs: the nine dumps as one 3.78/16 of nf = 9 gave
* I5 = 8.45 nA at ss_cold and 11.30 nA at ff_hot (scratch), the kit's
* corner terms in 7/W reading the instance's whole W. The legs held off by
* their gates at vdd over nd4 near 0.1 V add 18 to 20 pA into nd4 (GIDL, it
* seems: alike at 27 and 85 C): decade 4 +0.02% at ff (itest bench against
* 091f9af's circuit)
XPS50 nd5 sb5 nd4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16
XPS51 vss sb5 nd4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16
XPS52 vss sb5 nd4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16
XPS53 vss sb5 nd4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16
XPS54 vss sb5 nd4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16
XPS55 vss sb5 nd4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16
XPS56 vss sb5 nd4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16
XPS57 vss sb5 nd4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16
XPS58 vss sb5 nd4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16
XPS59 vss sb5 nd4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16

* ---- decade select: NMOS from the cascode's drain to io, gate sk (on: vdd) ----
* L = 0.15: an off switch sees vdd - io, and leaks least for its conductance
* at the shortest L (ff_hot, source at 50 mV: 3.8 pA at 8/0.15 against 24 pA
* at 24/0.5, scratch DC). The off switches' leakage reaches io: with XSD0 at
* 24/0.15 the 100 nA decade moved 0.079% over 25 mV at ff_hot, at 8/0.15
* 0.055% (scratch rerun of the itest bench). 8/0.15 passes 1 mA with ~0.1 V
* (the 1 mA decade's own change over 25 mV, 0.068% at ss_cold, is 0.059%
* at 24/0.15: the switches' drop grows with iin and adds to it); the others
* as their currents need, at the least width
XSD0  nd0 s0 io vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
XSD1  nd1 s1 io vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSD2  nd2 s2 io vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSD3  nd3 s3 io vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSD4  nd4 s4 io vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ---- steering: io to iin (ton) or to itest (tpn); io to vss when off ----
* W/L = 8/0.15 each: ~0.1 V at 1 mA. L = 0.15 um because the off leakage at
* |Vds| <= 25 mV is least at the shortest L (halo-raised threshold): simulated at
* ff_hot, W/L = 40: 2.2 pA at L = 0.15 against 36 pA at L = 0.5
XSIN  io ton iin vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XSPN  io tpn itest vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
XSOF  io actb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* decade 5 bypasses io: the off decades' switches XSD0..XSD4 (drains at
* vdd) leak into io, 92 pA at ff_hot with io at 0 V and 47 pA at 25 mV
* (scratch DC): 0.9% of I5, and 0.5% over 25 mV. With decade 5 on, io stays
* on vss through XSOF5 (gate dsel5) and XSIN/XSPN stay off (ton, tpn masked
* by dsel5), so that leakage goes to vss; nd5 reaches iin or itest through
* XSIN5 or XSPN5, at the least width (10 nA). XSOF5 adds its off leakage at
* |Vds| <= 25 mV to XSOF's while another decade runs
XSIN5 nd5 t5i iin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSPN5 nd5 t5p itest vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSOF5 io dsel5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* nd5 on vss while decade 5 is off (sb5 high): the off output leg, its
* source nd4 at vdd with decade 4 off too, floated nd5 to 1.94 V, and XSIN5
* passed 6.3 pA from it into iin (ff_hot, scratch DC)
XSK5  nd5 sb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ---- logic (W = 0.42..2 um, L = 0.15 um) ----
* anyb = NOR6(dsel0..dsel5)
XPA0  pa0 dsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPA1  pa1 dsel1 pa0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPA2  pa2 dsel2 pa1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPA3  pa3 dsel3 pa2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPA4  pa4 dsel4 pa3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XPA5  anyb dsel5 pa4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNA0  anyb dsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA1  anyb dsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA2  anyb dsel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA3  anyb dsel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA4  anyb dsel4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA5  anyb dsel5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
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
* ton = NOR(tonb, dsel5): io to iin, not with decade 5 (its own XSIN5)
XPI4  tnm tonb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPI4B ton dsel5 tnm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNI4  ton tonb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNI4B ton dsel5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* tpnb = NAND4(en, topin, toinb, any); tpn = !tpnb (current to itest)
XPTB0 tpnb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPTB1 tpnb topin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPTB2 tpnb toinb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPTB3 tpnb any vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNTB0 tpnb en TBm0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNTB1 TBm0 topin TBm1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNTB2 TBm1 toinb TBm2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNTB3 TBm2 any vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* tpn = NOR(tpnb, dsel5): io to itest, not with decade 5 (its own XSPN5)
XPI5  tpm tpnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPI5B tpn dsel5 tpm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNI5  tpn tpnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNI5B tpn dsel5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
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
* sb5 = NAND(dsel5, act): the legs' gates (decade 5 on when low)
XPS5A sb5 dsel5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPS5B sb5 act vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS5A sb5 dsel5 sm5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNS5B sm5 act vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* d5b = !dsel5; t5i = NOR(tonb, d5b): nd5 to iin; t5p = NOR(tpnb, d5b): to itest
XPS5C d5b dsel5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS5C d5b dsel5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT5A t5im tonb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPT5B t5i d5b t5im vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNT5A t5i tonb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNT5B t5i d5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPP5A t5pm tpnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPP5B t5p d5b t5pm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNP5A t5p tpnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNP5B t5p d5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends itest
