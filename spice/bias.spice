* bias: 10 uA reference mirrors of sukdecade
* Ports: ibias (the bench sources 10 uA into an NMOS diode here), ib_ota,
* ib_it, ib_clk (NMOS mirror drains, each SINKING 10 uA from a block's PMOS
* diode at vdd - 0.5..1.1 V), vdd, vss. itest's low-Vt reference sits at
* vdd - 1.01 V (0.61 V) at ss_cold to vdd - 0.72 V at ff_hot with this sink
* on it (itest bench, which feeds itest from bias: ib_v, ib_ua 9.97 to
* 10.03 uA); a standard-Vt one at 0.10 V starved the sink (doc/design-notes.md,
* itest).
* Each branch is a self-cascode: a long bottom device under a wide top device
* whose gate is the same node. The top device holds the bottom's drain at
* 0.18..0.26 V (bench bias, all corners), the same in the reference and in
* every output, so the outputs copy 10 uA down to ~0.5 V at the pin with no
* separate cascode-bias branch. Own current: none beyond the 10 uA input.
.subckt bias ibias ib_ota ib_it ib_clk vdd vss
* reference: diode-connected self-cascode, fed by the bench's 10 uA
XMRB nrb ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1  $ W/L = 6/8: L long for matching and output resistance; W keeps Vgs + Vds low enough for 0.5 V compliance at ss_hot
XMRC ibias ibias nrb vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 $ W/L = 20/1: 27x the bottom's W/L, so the bottom's Vds (0.18..0.26 V) is its own saturation edge
* outputs: the same composite, one each, separate instances (own mismatch draw)
XMOB nob ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1    $ copy of XMRB, OTA branch
XMOC ib_ota ibias nob vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 $ copy of XMRC
XMIB nib ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1    $ copy of XMRB, itest branch
XMIC ib_it ibias nib vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1  $ copy of XMRC
XMCB ncb ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1    $ copy of XMRB, clkgen branch
XMCC ib_clk ibias ncb vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 $ copy of XMRC
.ends bias
