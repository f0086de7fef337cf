* sukdecade: autoranging transimpedance front end, top level.
*
* A sense current of 20 nA to 2 mA into iin meets one of five NMOS triode
* resistors (bank, R_k = 12.5 ohm x 10^k) or, in fine mode, one of five
* half-decade resistors above them (R_kh = sqrt(10) R_k); the
* switched-capacitor amplifier (scamp) hands the host VOUT = VRST + 24 V_IN
* in phase 2; three strobed comparators judge VOUT against VTHR (cmp, PMOS
* input), VOVR (cmpn, NMOS input) and, for fine mode's half step, VTHF (cmpf,
* a second cmp); the range-search logic rtl/ctrl.sv runs in ngspice's
* d_cosim on Icarus and selects the range. clkgen makes the phases from clk
* and the bias current; bias mirrors the 10 uA at ibias to the blocks.
*
* Ports as in the architecture's pin table, buses bit 0 first:
*   iin itest vout code0..code4 half done clk en tm0 tm1 frc0..frc3
*   vrst vthr vthf vovr ibias vdd vss
* The logic's bridges swing 0 to {vdd} and take vss as ground 0: the benches
* hold vss at 0 V. Build the logic first: make rtl (build/rtl/ctrl_cosim.vvp).
.subckt sukdecade iin itest vout code0 code1 code2 code3 code4 half done clk en
+ tm0 tm1 frc0 frc1 frc2 frc3 vrst vthr vthf vovr ibias vdd vss

* ---- bias and phases ----
Xbias  ibias ib_ota ib_it ib_clk vdd vss bias
Xclkg  clk ib_clk p1 p1e p2 strb lclk vdd vss clkgen

* ---- input node: resistor bank and test-current source ----
Xbank  iin sel0 sel1 sel2 sel3 sel4 sel0h sel1h sel2h sel3h sel4h en vdd vss bank
Xitest iin itest ib_it dsel0 dsel1 dsel2 dsel3 dsel4 dsel5 toin topin en vdd vss itest

* ---- amplifier and comparators ----
Xamp   iin vout vrst p1 p1e p2 ib_ota vdd vss scamp
Xcmpa  vout vthr strb cmpq vdd vss cmp
Xcmpb  vout vovr strb ovrq vdd vss cmpn
Xcmpf  vout vthf strb cmpfq vdd vss cmp

* ---- range-search logic (rtl/ctrl.sv through rtl/ctrl_cosim.sv) ----
* d_cosim lists each vector's highest bit first.
.model sk_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model sk_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model sk_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_cosim.vvp"]
Aadc  [ovrq cmpq cmpfq frc3 frc2 frc1 frc0 tm1 tm0 en clk lclk]
+     [d_ovr d_cmp d_cmpf d_frc3 d_frc2 d_frc1 d_frc0 d_tm1 d_tm0 d_en d_clk d_lclk] sk_adc
Actrl [d_ovr d_cmp d_cmpf d_frc3 d_frc2 d_frc1 d_frc0 d_tm1 d_tm0 d_en d_clk d_lclk]
+     [d_dsel5 d_dsel4 d_dsel3 d_dsel2 d_dsel1 d_dsel0 d_topin d_toin d_done d_half
+      d_code4 d_code3 d_code2 d_code1 d_code0
+      d_sel4h d_sel3h d_sel2h d_sel1h d_sel0h d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] sk_ctrl
Adac  [d_dsel5 d_dsel4 d_dsel3 d_dsel2 d_dsel1 d_dsel0 d_topin d_toin d_done d_half
+      d_code4 d_code3 d_code2 d_code1 d_code0
+      d_sel4h d_sel3h d_sel2h d_sel1h d_sel0h d_sel4 d_sel3 d_sel2 d_sel1 d_sel0]
+     [dsel5 dsel4 dsel3 dsel2 dsel1 dsel0 topin toin done half
+      code4 code3 code2 code1 code0
+      sel4h sel3h sel2h sel1h sel0h sel4 sel3 sel2 sel1 sel0] sk_dac
.ends sukdecade
