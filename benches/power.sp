* power: supply power of sukdecade while converting
*
* Figure (row power, at tt):
*   supply_mw  average power drawn from vdd over one whole frame (the eight
*              cycles from cycle 1), the 10 uA into ibias included (its source hangs
*              on vdd); test source off (tm = 00); the sense current comes
*              from its own source and is not in it.
* Not in it: the range-search logic, which runs in d_cosim with ideal
* bridges and draws no supply current in this deck; the bank's and itest's
* gate drivers, the comparators and clkgen are transistors and are in it.

*---- include ----
.include $ROOT/spice/sukdecade.spice

*---- parameters ----
.param tclk=4u ten=13u isns=6.3u

*---- force ----
Vdd   vdd 0 PWL(0 0 1u {vdd})
Vss   vss 0 0
Vclk  clk 0 PULSE(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
Ven   en 0 PWL(0 0 {ten} 0 {ten+2n} {vdd})
Vtm0  tm0 0 0
Vtm1  tm1 0 0
Vfrc0 frc0 0 {vdd}
Vfrc1 frc1 0 {vdd}
Vfrc2 frc2 0 {vdd}
Vrst  vrst 0 0.20
Vthr  vthr 0 0.26
Vovr  vovr 0 1.15
Ibias vdd ibias 10u
Isns  0 iin PWL(0 0 2u 0 2.1u {isns})
Rsns  iin 0 1Meg
Csns  iin 0 5p
Vitst itest 0 0
Cout  vout 0 1p
Vpvdd pvdd 0 {vdd}

*---- options ----
* Gear, and steps of at most 10 ns: with ngspice's trapezoidal rule and its
* free step growth, a comparator's StrongARM held after its decision flipped
* under a 4 to 8 ns step (conv, tt, 630 nA and 1.96 uA froze on a range too
* low) and did not with 2 ns steps; see doc/design-notes.md.
.options method=gear

*---- DUT ----
Xdut iin itest vout code0 code1 code2 code3 code4 done clk en
+    tm0 tm1 frc0 frc1 frc2 vrst vthr vovr ibias vdd vss sukdecade

*---- probe ----
.save i(Vdd) v(pvdd)

*---- control ----
* The frame: en rises at 13 us, passes two lclk flops (16 and 20 us), and
* cycle 1 starts at the clk edge of 24 us; eight cycles end at 56 us.
.control
set num_threads=1
tran 20n 56.5u 0 10n
let w = (time ge 24e-6) * (time le 56e-6)
let pw = -i(Vdd) * v(pvdd)[0] * w
let e = integ(pw)
let n = length(e)
let supply_mw = e[n-1] / 32e-6 * 1000
echo "supply_mw = $&supply_mw"
.endc
.end
