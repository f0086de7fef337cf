// Bench of rtl/ctrl.sv in Icarus (DR-3, DR-7 logic, DR-8).
//
// The analog side is a behavioural stand-in: VOUT = VRST + 24 I (R_k || 1 Mohm)
// with R_k = 12.5 ohm x 10^k, clipped at 1.8 V; CMP = VOUT > VTHR and
// OVR = VOUT > VOVR, strobed at clk rising as the comparators are. clkgen's
// edges are modelled at their least spacings: lclk rises 50 ns after clk and
// falls 10 ns after clk falls; p1e rises 100 ns after clk and falls 3 ns after
// clk falls. Each check prints one line "PASS name" or "FAIL name: why", and
// the last line counts them.
`timescale 1ns / 1ps
module ctrl_tb;
  localparam real VRST = 0.20, VTHR = 0.26, VOVR = 1.15;
  localparam real TCLK = 4000.0;

  logic clk, lclk, p1e, en, cmp, ovr;
  logic [1:0] tm;
  logic [2:0] frc;
  wire  [4:0] sel, code, dsel;
  wire        done, toin, topin;

  ctrl dut (.lclk, .clk, .en, .tm, .frc, .cmp, .ovr, .sel, .code, .done,
            .toin, .topin, .dsel);

  integer npass = 0, nfail = 0;
  task automatic check(input bit ok, input string name, input string why);
    if (ok) begin npass++; $display("PASS %s", name); end
    else    begin nfail++; $display("FAIL %s: %s", name, why); end
  endtask

  // ---- the analog stand-in ----
  real iin = 0.0;        // sense current, A
  real vout_held = 0.0;  // VOUT of the last phase 2
  function automatic integer rng_of(input logic [4:0] s);
    rng_of = -1;
    for (int k = 0; k < 5; k++) if (s == (5'b1 << k)) rng_of = k;
  endfunction
  function automatic real vout_of(input real i, input integer k);
    real r, v;
    r = 12.5 * (10.0 ** k);
    r = r * 1.0e6 / (r + 1.0e6);
    v = VRST + 24.0 * i * r;
    vout_of = (v > 1.8) ? 1.8 : v;
  endfunction
  // The sample of cycle n is taken on the range selected in phase 1 of that
  // cycle and amplified in its phase 2.
  integer k_sampled = 0;
  always @(negedge clk) begin
    k_sampled = rng_of(sel);
    vout_held = (k_sampled < 0) ? 0.0 : vout_of(iin, k_sampled);
  end

  // ---- clocks: clk, lclk and p1e ----
  bit run_clk = 0;
  initial begin clk = 0; lclk = 0; p1e = 0; end
  always begin
    wait (run_clk);
    clk = 1;
    cmp = (vout_held > VTHR);
    ovr = (vout_held > VOVR);
    fork
      begin #50  lclk = 1; end
      begin #100 p1e = 1; end
    join
    #(TCLK / 2 - 100) clk = 0;
    fork
      begin #3  p1e = 0; end
      begin #10 lclk = 0; end
    join
    #(TCLK / 2 - 10);
  end

  // ---- monitors ----
  integer done_with_p1e = 0;  // DONE high while p1e is high (DR-3)
  integer x_after_en = 0;     // any output X or Z once en has been low
  bit     en_seen_low = 0;
  always @(done or p1e) if (done === 1'b1 && p1e === 1'b1) done_with_p1e++;
  always @(en) if (en === 1'b0) en_seen_low = 1;
  // Outputs are sampled 1 ns after every clk and lclk edge.
  always @(clk or lclk) begin
    #1;
    if (en_seen_low && ((^{sel, code, done, toin, topin, dsel}) === 1'bx)) begin
      if (x_after_en == 0) $display("first X at %t: %b %b %b", $time, sel, code, done);
      x_after_en++;
    end
  end

  // One frame from a settled start: counts sel changes from cycle 1 to the
  // end of the frame, checks that DONE comes once, in phase 2 of cycle 8, and
  // returns the code and VOUT that the host reads at DONE falling.
  integer ndone, nchange;
  logic [4:0] code_at_done;
  real vout_at_done;
  always @(negedge done) begin
    code_at_done = code;
    vout_at_done = vout_held;
  end

  // Waits for the lclk edge that starts cycle 1 of a frame (the logic's own
  // cycle counter, read through the hierarchy).
  task automatic to_cycle1();
    do begin @(posedge lclk); #1; end while (dut.cyc !== 3'd0);
  endtask

  task automatic frame(input real i, output logic [4:0] c, output real v,
                       output integer decisions, output integer dones);
    logic [4:0] last;
    iin = i;
    ndone = 0;
    c = 'x;
    v = 0.0;
    to_cycle1();
    last = sel;
    nchange = 0;
    dones = 0;
    decisions = 0;
    repeat (8) begin
      fork
        begin @(posedge lclk); end
        begin @(posedge done); dones++; end
      join_any
      disable fork;
      if (sel !== last) begin nchange++; last = sel; end
    end
    decisions = nchange + 1;
    c = code_at_done;
    v = vout_at_done;
  endtask

  function automatic logic [4:0] expect_code(input real i);
    if      (i >= 200e-6) expect_code = 5'b00001;
    else if (i >= 20e-6)  expect_code = 5'b00010;
    else if (i >= 2e-6)   expect_code = 5'b00100;
    else if (i >= 200e-9) expect_code = 5'b01000;
    else                  expect_code = 5'b10000;
  endfunction

  real currents[15] = '{20e-9, 63e-9, 196e-9, 240e-9, 630e-9, 1.96e-6, 2.4e-6,
                        6.3e-6, 19.6e-6, 24e-6, 63e-6, 196e-6, 240e-6, 630e-6, 2e-3};

  initial begin
    logic [4:0] c;
    real v;
    integer d, nd;
    string s;
    // Start from X: every input unknown, then en low with no clock running.
    {en, cmp, ovr, tm, frc} = 'x;
    #100;
    en = 0; tm = 2'b00; frc = 3'd7; cmp = 0; ovr = 0;
    #10;
    check(((^{sel, code, done, toin, topin, dsel}) !== 1'bx) && sel == 5'b00001 &&
          code == 5'b0 && done == 0 && toin == 0 && topin == 0,
          "en_low_clears_without_clock",
          $sformatf("sel=%b code=%b done=%b toin=%b topin=%b", sel, code, done, toin, topin));

    // en held low for 3 cycles with the clock running, then released.
    run_clk = 1;
    repeat (3) @(posedge clk);
    #1000 en = 1;
    // release passes two lclk flops: sel stays R0 and nothing moves
    iin = 0;
    repeat (2) @(posedge lclk);
    check(sel == 5'b00001 && done == 0, "release_two_flops", $sformatf("sel=%b", sel));

    // Each current of the input_node row: decisions, code, window.
    foreach (currents[j]) begin
      frame(currents[j], c, v, d, nd);   // settles the search from this current
      frame(currents[j], c, v, d, nd);   // a whole frame at the same current
      s = $sformatf("i=%g code=%b expected %b decisions=%0d dones=%0d vout=%.3f",
                    currents[j], c, expect_code(currents[j]), d, nd, v);
      check(c == expect_code(currents[j]) && d <= 5 && nd == 1 &&
            v >= 0.15 && v <= 1.35, $sformatf("frame_%g", currents[j]), s);
    end

    // CODE is held through the next frame until its cycle 8.
    iin = 63e-9;
    frame(63e-9, c, v, d, nd);
    iin = 630e-6;
    to_cycle1();                         // cycle 1 of the next frame
    repeat (5) @(posedge lclk);
    check(code == 5'b10000, "code_held_a_frame", $sformatf("code=%b", code));

    // Overrange (DR-7): frozen on R4 at 20 nA, then 2 mA in cycle 6: OVR
    // returns to R0 and restarts the frame, no DONE with the wrong range.
    frame(20e-9, c, v, d, nd);
    frame(20e-9, c, v, d, nd);
    to_cycle1();
    repeat (5) @(posedge lclk);          // cycle 6
    iin = 2e-3;
    ndone = 0;
    fork
      begin repeat (12) @(posedge lclk); end
      begin forever @(posedge done) if (code != 5'b00001) ndone++; end
    join_any
    disable fork;
    check(ndone == 0 && sel == 5'b00001, "overrange_restart",
          $sformatf("wrong-code dones=%0d sel=%b", ndone, sel));
    frame(2e-3, c, v, d, nd);
    check(c == 5'b00001 && nd == 1, "after_overrange", $sformatf("code=%b", c));

    // A load step in phase 1 of cycle 8 (second review, case 3): the result
    // with DONE carries CODE above R0 and VOUT above VOVR; the host's rule
    // (pin table) discards it, and the next frame reads R0.
    frame(20e-9, c, v, d, nd);
    frame(20e-9, c, v, d, nd);
    to_cycle1();
    repeat (7) @(posedge lclk);          // cycle 8, phase 1
    iin = 2e-3;
    @(negedge done);
    #1;
    check(code != 5'b00001 && vout_at_done > VOVR, "cycle8_step_marked_by_rule",
          $sformatf("code=%b vout=%.3f (host discards: code above R0 and VOUT above VOVR)",
                    code, vout_at_done));
    frame(2e-3, c, v, d, nd);
    frame(2e-3, c, v, d, nd);
    check(c == 5'b00001 && v <= 1.35, "cycle8_step_next_frame", $sformatf("code=%b", c));

    // en low mid-frame clears at once, with the clock still running.
    @(posedge lclk);
    repeat (3) @(posedge lclk);
    #500 en = 0;
    #1;
    check(sel == 5'b00001 && done == 0 && code == 5'b0, "en_low_mid_frame",
          $sformatf("sel=%b code=%b", sel, code));

    check(done_with_p1e == 0, "no_done_while_p1e", $sformatf("%0d times", done_with_p1e));
    check(x_after_en == 0, "x_free_after_en", $sformatf("%0d times", x_after_en));
    $display("%0d passed, %0d failed", npass, nfail);
    $finish;
  end

  initial begin
    #20ms;
    $display("FAIL timeout");
    $display("%0d passed, %0d failed", npass, nfail + 1);
    $finish;
  end
endmodule
