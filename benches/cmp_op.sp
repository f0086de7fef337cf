sukdecade cmp_op: input-pair operating points of cmp and cmpn while evaluating (DR-9)

* The strobe is held high and both inputs sit at the reference, so the
* preamplifier and the StrongARM rest at their balanced point: the state of
* the pairs while the StrongARM integrates, before the latch splits the
* outputs. The pair on VOUT is the preamplifier's (XP1 in cmp, XN1 in cmpn).
* Figures:
*   cmp_tail_vds_mv, cmpn_tail_vds_mv       |Vds| of the preamp's tail (long devices, gates on a rail)
*   cmp_pair_vov_v, cmpn_pair_vov_v         |Vgs| - |Vth| of the preamp pair (subthreshold: below 0)
*   cmp_pair_vds_mv, cmpn_pair_vds_mv       |Vds| of the preamp pair (saturated above ~0.1 V)
*   cmp_sa_tail_vds_mv, cmpn_sa_tail_vds_mv |Vds| of the StrongARM's tail switch (in triode)
*   cmp_sa_pair_vov_v, cmpn_sa_pair_vov_v   |Vgs| - |Vth| of the StrongARM pair (XM1)
*   cmp_bal_ok, cmpn_bal_ok                 1 when |oa - ob| < 1 mV (the balanced point was found)
* Device parameters are read by name (needs the schematic netlist).

* ---- include ----
* (models, .temp, param vdd and the cells cmp and cmpn are supplied by signoff)

* ---- options ----
.options savecurrents=0 reltol=1e-4

* ---- parameters ----
.param vthr=0.26 vovr=1.15

* ---- force ----
VDD vdd 0 {vdd}
VSS vss 0 0
VSTRB strb 0 {vdd}
VTHR vthr 0 {vthr}
VOVR vovr 0 {vovr}

* ---- DUT ----
XCP vthr vthr strb qp vdd vss cmp
XCN vovr vovr strb qn vdd vss cmpn

* ---- control ----
.control
set num_threads=1
op
let cmp_tail = (v(vdd) - v(xcp.ps))*1e3
let cmp_vov = (v(xcp.ps) - v(vthr)) - abs(@m.xcp.xp1.msky130_fd_pr__pfet_01v8_lvt[vth])
let cmp_pvds = (v(xcp.ps) - v(xcp.pm))*1e3
let cmp_satail = (v(vdd) - v(xcp.t))*1e3
let cmp_savov = (v(xcp.t) - v(xcp.pp)) - abs(@m.xcp.xm1.msky130_fd_pr__pfet_01v8[vth])
let cmp_bal = abs(v(xcp.oa) - v(xcp.ob)) lt 1e-3
let cmpn_tail = v(xcn.ns)*1e3
let cmpn_vov = (v(vovr) - v(xcn.ns)) - abs(@m.xcn.xn1.msky130_fd_pr__nfet_01v8[vth])
let cmpn_pvds = (v(xcn.nm) - v(xcn.ns))*1e3
let cmpn_satail = v(xcn.t)*1e3
let cmpn_savov = (v(xcn.np) - v(xcn.t)) - abs(@m.xcn.xm1.msky130_fd_pr__nfet_01v8[vth])
let cmpn_bal = abs(v(xcn.oa) - v(xcn.ob)) lt 1e-3
echo "cmp_tail_vds_mv = $&cmp_tail"
echo "cmp_pair_vov_v = $&cmp_vov"
echo "cmp_pair_vds_mv = $&cmp_pvds"
echo "cmp_sa_tail_vds_mv = $&cmp_satail"
echo "cmp_sa_pair_vov_v = $&cmp_savov"
echo "cmp_bal_ok = $&cmp_bal"
echo "cmpn_tail_vds_mv = $&cmpn_tail"
echo "cmpn_pair_vov_v = $&cmpn_vov"
echo "cmpn_pair_vds_mv = $&cmpn_pvds"
echo "cmpn_sa_tail_vds_mv = $&cmpn_satail"
echo "cmpn_sa_pair_vov_v = $&cmpn_savov"
echo "cmpn_bal_ok = $&cmpn_bal"
.endc
.end
