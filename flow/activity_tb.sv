// Activity bench of rtl/ctrl.sv for the flow's power figures (not a check;
// benches/ctrl_tb.sv checks the function). `make flow` runs it in Icarus and
// writes build/flow/activity.vcd, which flow/power.tcl reads before the
// flow's final power report.
//
// What it runs: the decade search (frc = 7, tm = 00, en high), then the
// fine search (frc = 6), two conversions in each at each of eleven sense
// currents, two a decade from 20 nA to 2 mA; the current changes as DONE
// falls. The analog side is the stand-in of benches/ctrl_tb.sv: VOUT = VRST
// + 24 I (R || 1 Mohm), R = R_k = 12.5 ohm x 10^k or R_kh = sqrt(10) R_k,
// clipped at 1.8 V, sampled at clk falling on the range then selected;
// CMP = VOUT > VTHR, CMPF = VOUT > VTHF and OVR = VOUT > VOVR, strobed at
// clk rising.
// clk is 250 kHz; lclk rises 90 ns after clk (clkgen's bench: 87 to 99 ns)
// and falls 13 ns after clk falls (that bench: 12 to 13 ns after p1e, which
// falls first). The dump starts once the first frame after en has run.
`timescale 1ns / 1ps
module activity_tb;
  localparam real VRST = 0.20, VTHR = 0.26, VTHF = 0.39, VOVR = 1.15;

  logic clk = 0, lclk = 0, en = 0, cmp = 0, cmpf = 0, ovr = 0, frc3 = 0;
  logic [1:0] tm = 2'b00;
  logic [2:0] frc = 3'd7;
  wire  [4:0] sel, selh, code;
  wire  [5:0] dsel;
  wire        half, done, toin, topin;

  ctrl dut (.lclk, .clk, .en, .tm, .frc, .frc3, .cmp, .cmpf, .ovr, .sel, .selh,
            .code, .half, .done, .toin, .topin, .dsel);

  real iin = 20e-9;      // sense current, A
  real vout_held = 0.0;  // VOUT of the last phase 2
  `include "ctrl_standin.svh"
  integer k_sampled;
  always @(negedge clk) begin
    k_sampled = rng_of({selh, sel});
    vout_held = (k_sampled < 0) ? 0.0 : vout_of(iin, k_sampled);
  end

  // clk, the comparators' strobe at clk rising, and lclk
  initial forever begin
    clk = 1;
    cmp = (vout_held > VTHR);
    cmpf = (vout_held > VTHF);
    ovr = (vout_held > VOVR);
    #90   lclk = 1;
    #1910 clk = 0;
    #13   lclk = 0;
    #1987;
  end

  real currents[11] = '{20e-9, 63e-9, 200e-9, 630e-9, 2e-6, 6.3e-6, 20e-6,
                        63e-6, 200e-6, 630e-6, 2e-3};
  initial begin
    #12000 en = 1;            // three cycles with en low
    @(negedge done);          // the first frame after en has run
    $dumpfile(`ACTIVITY_VCD);
    // ctrl's ports and registers, named one by one: a whole-scope dump would
    // add its localparams, whose values Icarus writes before the dump's
    // first time, which scripts/vcd_activity.py does not read. flow/power.tcl
    // stops the flow on an input or register missing here.
    $dumpvars(1, dut.lclk, dut.clk, dut.en, dut.tm, dut.frc, dut.frc3, dut.cmp, dut.cmpf,
              dut.ovr, dut.sel, dut.selh, dut.code, dut.half, dut.done, dut.toin,
              dut.topin, dut.dsel, dut.en_s1, dut.rst_n, dut.tm_s1, dut.tm_s2,
              dut.frc_s1, dut.frc_s2, dut.run, dut.cyc, dut.rng, dut.hrng, dut.frozen,
              dut.done_q, dut.trip, dut.tm_q, dut.frc_q);
    foreach (currents[i]) begin
      iin = currents[i];
      repeat (2) @(negedge done);
    end
    frc = 3'd6;               // the fine search from the next frames on
    foreach (currents[i]) begin
      iin = currents[i];
      repeat (2) @(negedge done);
    end
    $finish;
  end
  // a conversion that never ends stops the run
  initial begin #4000000 $display("activity_tb: no DONE"); $fatal(1); end
endmodule
