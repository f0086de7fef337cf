* itest_idle: the test source as the chip benches of normal mode see it
* (tm = 00: no decade selected, toin = topin = 0), for conv, conv_fine,
* loadstep, loadstep_fine and power. Not a cell of the chip: spice/itest.spice
* is the test source, and the benches that run it (itest, testmode,
* loadstep_frc, trim, refresh, drift) simulate all of it.
*
* In normal mode the source's logic holds every switch off and the sum node
* io on vss (spice/itest.spice: s0..s4, ton, tpn, t5i and t5p low; actb and
* sb5 high), and no decade stack carries current: each stack's drain sits at
* vdd behind its off switch XSDk. What the rest of the chip sees of the source
* is then its off switches on iin and itest, io held on vss, nd5 held on vss,
* and the reference stack that sinks the bias block's 10 uA at ib. This view
* keeps those devices as spice/itest.spice draws them (same sizes), gives the
* switches' gates the rails that the logic holds them at, and keeps of each
* stack the top and cascode that set its drain node (decades 3 and 4: one
* segment of each for the nine and 45 in series). It leaves out the static
* logic (its outputs are the rails above), the stacks' other segments and
* decade 5's nine dump legs: 25 devices in place of 230, which are a quarter
* of a chip run's device evaluations. The benches that use it fail their run
* when the logic selects the source (any of dsel0..dsel5, toin, topin high),
* which this view does not simulate. Runs of each against the whole source:
* doc/design-notes.md, "The test source's idle view in the chip benches".
.subckt itest_idle iin itest ib dsel0 dsel1 dsel2 dsel3 dsel4 dsel5 toin topin en vdd vss
* reference: the diode-connected self-cascode at ib (10 uA), as in itest
XPRT  nr ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XPRC  ib ib nr vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
* decades 0..2: top and cascode, gates on ib, drains at vdd (no current)
XPT0  nt0 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=100
XPC0  nd0 ib nt0 vdd sky130_fd_pr__pfet_01v8_lvt w=1600 l=2 nf=100
XPT1  nt1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10
XPC1  nd1 ib nt1 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=10
XPT2  nt2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XPC2  nd2 ib nt2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
* decades 3 and 4: the stacks' first top segment and last cascode segment
XPT3  nt3 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XPC3  nd3 ib nt3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XPT4  nt4 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPC4  nd4 ib nt4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2
* decade 5's output leg, off (gate sb5 at vdd)
XPS50 nd5 vdd nd4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16
* decade selects, off (gates s0..s4 at vss)
XSD0  nd0 vss io vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
XSD1  nd1 vss io vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSD2  nd2 vss io vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSD3  nd3 vss io vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSD4  nd4 vss io vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* steering, off (ton, tpn at vss); io on vss (actb at vdd)
XSIN  io vss iin vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XSPN  io vss itest vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
XSOF  io vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* decade 5's steering, off (t5i, t5p at vss); nd5 on vss (sb5 at vdd)
XSIN5 nd5 vss iin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSPN5 nd5 vss itest vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSOF5 io dsel5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSK5  nd5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends itest_idle
