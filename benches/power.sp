* power: supply power of sukdecade while converting
*
* Figure (row power, at tt):
*   supply_mw  average power drawn from vdd over one whole frame (the eight
*              cycles from cycle 1 to DONE falling), the 10 uA into ibias
*              included (its source hangs on vdd); test source off (tm = 00);
*              the sense current comes from its own source and is not in it.
* Not in it: the range-search logic, which runs in d_cosim with ideal
* bridges and draws no supply current in this deck; the bank's and itest's
* gate drivers, the comparators and clkgen are transistors and are in it.

*---- include ----
* The top level with the test source's idle view (normal mode: tm = 00
* here); benches/sukdecade_idle.spice is spice/sukdecade.spice with its
* Xitest on itest_idle (scripts/idle_top.py); the control section fails the
* run if the logic ever selects the source.
.include $ROOT/benches/sukdecade_idle.spice
.include $ROOT/benches/itest_idle.spice

*---- parameters ----
.param tclk=4u ten=12.06u isns=6.3u

*---- force ----
* as benches/conv.sp: vdd ramps up in 50 ns; en is held low for 3 cycles
* after that and rises just before the lclk edge of 12.09 us.
Vdd   vdd 0 PWL(0 0 50n {vdd})
Vss   vss 0 0
Vclk  clk 0 PULSE(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
Ven   en 0 PWL(0 0 {ten} 0 {ten+2n} {vdd})
Vtm0  tm0 0 0
Vtm1  tm1 0 0
Vfrc0 frc0 0 {vdd}
Vfrc1 frc1 0 {vdd}
Vfrc2 frc2 0 {vdd}
Vfrc3 frc3 0 0
Vrst  vrst 0 0.20
Vthr  vthr 0 0.26
Vthf  vthf 0 0.39
Vovr  vovr 0 1.15
Ibias vdd ibias 10u
Isns  0 iin PWL(0 0 2u 0 2.1u {isns})
Rsns  iin 0 1Meg
Csns  iin 0 5p
Vitst itest 0 0
Cout  vout 0 1p
Vpvdd pvdd 0 {vdd}

*---- options ----
* The settings of benches/conv.sp (doc/design-notes.md, "Simulation
* settings"): the default trapezoidal rule at trtol 3 (xtrtol, in the
* control section), KLU, TSTEP 100 ns. The supply's mean over a frame moves
* little with the step control: 0.280798 mW at trtol 3 with the test
* source's idle view, 0.280797 at trtol 2 with the whole source (clean-clone
* CIs on cbd4fc5 and 214e436; doc/design-notes.md, "The test source's idle
* view in the chip benches").
.options klu

*---- DUT ----
Xdut iin itest vout code0 code1 code2 code3 code4 half done clk en
+    tm0 tm1 frc0 frc1 frc2 frc3 vrst vthr vthf vovr ibias vdd vss sukdecade

*---- probe ----
.save i(Vdd) v(pvdd) v(done)
+     v(xdut.dsel0) v(xdut.dsel1) v(xdut.dsel2) v(xdut.dsel3) v(xdut.dsel4) v(xdut.dsel5) v(xdut.toin) v(xdut.topin)

*---- control ----
* The frame: en rises at 12.06 us, passes two lclk flops (12.09 and
* 16.09 us), and cycle 1 starts at the clk edge of 20 us; the frame ends when
* DONE falls, at the clk edge of 52 us. The window is taken from DONE
* falling, so a frame that does not end gives no figure.
.control
set num_threads=1
set xtrtol=3
tran 100n 52.2u
let tclk = 4e-6
let vh = v(pvdd)[0]/2
* the idle view stands for the test source only while the logic holds it
* off: a select of the source high at any point leaves the run with no figure
let tsel = 0
foreach s xdut.dsel0 xdut.dsel1 xdut.dsel2 xdut.dsel3 xdut.dsel4 xdut.dsel5 xdut.toin xdut.topin
  let tsel = tsel + (vecmax(v($s)) gt vh)
end
if tsel gt 0
  echo "power: the logic selected the test source, which this bench's idle view does not simulate"
  quit 1
end
let c = v(done) gt vh
let tdr = vecmin(time*c + (1-c))
let c = (time gt tdr) * (v(done) lt vh)
let tdf = vecmin(time*c + (1-c))
if tdf gt 0.5
  echo "power: DONE never fell"
  quit 1
end
let w = (time ge tdf - 8*tclk) * (time le tdf)
let pw = -i(Vdd) * v(pvdd)[0] * w
let e = integ(pw)
let n = length(e)
let supply_mw = e[n-1] / (8*tclk) * 1000
echo "supply_mw = $&supply_mw"
.endc
.end
