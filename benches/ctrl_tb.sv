// Bench of rtl/ctrl.sv in Icarus (DR-3, DR-7 logic, DR-8): the search, the
// overrange restart, en, the forced ranges and the test mode.
//
// The analog side is a behavioural stand-in: VOUT = VRST + 24 I (R_k || 1 Mohm)
// with R_k = 12.5 ohm x 10^k, clipped at 1.8 V, where I is the sense current
// plus the test current 1 mA / 10^k of the decade dsel when toin is high
// (all as they stand at the sample, clk falling); CMP = VOUT > VTHR and
// OVR = VOUT > VOVR, strobed at clk rising as the comparators are. clkgen's
// edges are modelled at their least spacings: lclk rises 50 ns after clk and
// falls 10 ns after clk falls; p1e rises 100 ns after clk and falls 3 ns after
// clk falls. Each check prints one line "PASS name" or "FAIL name: why", and
// the last line counts them.
//
// Monitors over the whole run: DONE never with p1e and only in phase 2 of
// cycle 8; no X once en has been low; the steering (toin, topin, dsel) and a
// forced sel follow the pins from the third lclk after a pin change or the
// en release, and are off while en is low; every DONE ends a frame in one
// mode (no steering change in the 8 cycles before it) and carries the VOUT
// of that mode (DR-3). Mode changes are made at every phase of every cycle
// of a frame; a read is the second DONE after a change, as the trim takes it.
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
  `include "ctrl_standin.svh"
  // The sample of cycle n is taken on the range selected in phase 1 of that
  // cycle and amplified in its phase 2.
  function automatic real itest_of(input logic [4:0] d);
    integer k;
    k = rng_of(d);
    itest_of = (k < 0) ? 0.0 : 1.0e-3 / (10.0 ** k);
  endfunction
  integer k_sampled = 0;
  logic [6:0] steer_sampled;  // {toin, topin, dsel} at the sample
  always @(negedge clk) begin
    k_sampled = rng_of(sel);
    steer_sampled = {toin, topin, dsel};
    vout_held = (k_sampled < 0) ? 0.0
              : vout_of(iin + ((toin === 1'b1) ? itest_of(dsel) : 0.0), k_sampled);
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

  // DONE only in phase 2 of cycle 8 (the logic's own cycle counter).
  integer done_off_cycle8 = 0;
  always @(posedge done) if (dut.cyc !== 3'd7 || clk !== 1'b0 || lclk !== 1'b0)
    done_off_cycle8++;

  // The mode the pins ask for: {toin, topin, dsel}, and the forced sel.
  function automatic logic [6:0] steer_of(input logic [2:0] f, input logic [1:0] t);
    if (f <= 3'd4) steer_of = {t == 2'b01, t == 2'b10, 5'b00001 << f};
    else           steer_of = 7'b0;
  endfunction
  // Steering and a forced sel follow the pins from the third lclk after a
  // change or the en release (two synchroniser flops, then the logic acts);
  // everything is off at once while en is low.
  integer since_change = 0, mode_viol = 0;
  always @(tm or frc or en) since_change = 0;
  always @(posedge lclk) begin
    if (en === 1'b1) since_change++;
    #1;
    if (en === 1'b0 && ({toin, topin, dsel} !== 7'b0 || sel !== 5'b00001)) begin
      if (mode_viol == 0) $display("mode at %t: en low, sel=%b toin=%b topin=%b dsel=%b",
                                   $time, sel, toin, topin, dsel);
      mode_viol++;
    end else if (en === 1'b1 && since_change >= 3 &&
                 ({toin, topin, dsel} !== steer_of(frc, tm) ||
                  (frc <= 3'd4 && sel !== (5'b00001 << frc)))) begin
      if (mode_viol == 0) $display("mode at %t: frc=%0d tm=%b sel=%b toin=%b topin=%b dsel=%b",
                                   $time, frc, tm, sel, toin, topin, dsel);
      mode_viol++;
    end
  end
  always @(negedge en) begin
    #1;
    if ({toin, topin, dsel} !== 7'b0 || sel !== 5'b00001 || done !== 1'b0) mode_viol++;
  end

  // Every DONE ends a frame run in one mode: no steering change in the
  // 8 cycles before DONE falls (the frame began 8 cycles before, 50 ns
  // after clk at its lclk edge), and its VOUT was sampled in that mode.
  realtime t_steer = 0, t_sel = 0, t_done_fall = 0, t_done_prev = 0;
  integer  done_falls = 0, mixed_dones = 0;
  always @(toin or topin or dsel) t_steer = $realtime;
  always @(sel) t_sel = $realtime;
  logic [4:0] code_at_done;
  real vout_at_done;
  bit done_was_hi = 0;  // a fall from 1, not the X to 0 at the start
  always @(posedge done) if (done === 1'b1) done_was_hi = 1;
  always @(negedge done) if (done_was_hi) begin
    done_was_hi = 0;
    code_at_done = code;
    vout_at_done = vout_held;
    t_done_prev = t_done_fall;
    t_done_fall = $realtime;
    done_falls++;
    if (t_steer > t_done_fall - 8 * TCLK + 100 || steer_sampled !== {toin, topin, dsel}) begin
      if (mixed_dones == 0) $display("mixed DONE at %t", $time);
      mixed_dones++;
    end
  end

  // One frame from a settled start: counts sel changes from cycle 1 to the
  // end of the frame, checks that DONE comes once, in phase 2 of cycle 8, and
  // returns the code and VOUT that the host reads at DONE falling.
  integer ndone, nchange;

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

  // Sets the pins in mid-phase and reads the second DONE after the change,
  // as the trim does: its code and VOUT, and whether sel stayed put through
  // its frame, and whether it was the only DONE in that frame.
  task automatic read_mode(input logic [2:0] f, input logic [1:0] t, input real i,
                           output logic [4:0] c, output real v, output bit sel_held,
                           output bit one_done);
    integer n0;
    @(posedge lclk);
    #700;
    iin = i;
    frc = f;
    tm = t;
    n0 = done_falls;
    wait (done_falls == n0 + 2);
    c = code_at_done;
    v = vout_at_done;
    sel_held = (t_sel <= t_done_fall - 8 * TCLK + 100);
    one_done = (t_done_prev <= t_done_fall - 8 * TCLK + 1);
  endtask

  // A mode change at cycle cy (1..8), phase ph (1 or 2) of a frame in mode
  // A: the two lclk edges after it keep mode A, the third starts cycle 1 of
  // mode B; at most one DONE (of mode A) comes before that edge, none
  // after it until the new frame's cycle 8, whose DONE carries mode B's
  // code, steering and VOUT.
  task automatic change_case(input string name,
                             input logic [2:0] fa, input logic [1:0] ta,
                             input logic [2:0] fb, input logic [1:0] tb,
                             input integer cy, input integer ph, input real i);
    logic [4:0] c, cb, sb;
    real v, vb;
    bit sh, od, ok;
    integer n0, n1, nold;
    realtime t_restart;
    string why;
    read_mode(fa, ta, i, c, v, sh, od);
    to_cycle1();
    repeat (cy - 1) @(posedge lclk);
    #((ph == 1) ? 1000 : 3000);
    frc = fb;
    tm = tb;
    n0 = done_falls;
    ok = 1;
    why = "";
    repeat (2) begin
      @(posedge lclk);
      #1;
      if ({toin, topin, dsel} !== steer_of(fa, ta)) begin
        ok = 0; why = {why, " mode B before the third lclk;"};
      end
    end
    @(posedge lclk);
    #1;
    t_restart = $realtime;
    cb = (fb <= 3'd4) ? (5'b00001 << fb) : expect_code(i);
    sb = (fb <= 3'd4) ? (5'b00001 << fb) : 5'b00001;
    if (dut.cyc !== 3'd0 || {toin, topin, dsel} !== steer_of(fb, tb) || sel !== sb) begin
      ok = 0;
      why = {why, $sformatf(" third lclk: cyc=%0d sel=%b toin=%b topin=%b dsel=%b;",
                            dut.cyc, sel, toin, topin, dsel)};
    end
    // a DONE between the change and the restart is mode A's
    nold = done_falls - n0 + ((done === 1'b1) ? 1 : 0);
    if (nold > 1) begin ok = 0; why = {why, $sformatf(" %0d DONEs before the restart;", nold)}; end
    n1 = done_falls;
    wait (done_falls > n1);
    if (done_falls != n1 + 1 || t_done_fall - t_restart < 8 * TCLK - 100 ||
        t_done_fall - t_restart > 8 * TCLK) begin
      ok = 0;
      why = {why, $sformatf(" first DONE of mode B %.0f ns after the restart;",
                            t_done_fall - t_restart)};
    end
    vb = vout_of(i + ((tb == 2'b01 && fb <= 3'd4) ? itest_of(cb) : 0.0), rng_of(cb));
    if (code_at_done !== cb || steer_sampled !== steer_of(fb, tb) ||
        vout_at_done < vb - 1e-9 || vout_at_done > vb + 1e-9) begin
      ok = 0;
      why = {why, $sformatf(" DONE of mode B: code=%b expected %b vout=%.4f expected %.4f;",
                            code_at_done, cb, vout_at_done, vb)};
    end
    check(ok, name, why);
  endtask

  real currents[15] = '{20e-9, 63e-9, 196e-9, 240e-9, 630e-9, 1.96e-6, 2.4e-6,
                        6.3e-6, 19.6e-6, 24e-6, 63e-6, 196e-6, 240e-6, 630e-6, 2e-3};

  initial begin
    logic [4:0] c;
    real v;
    integer d, nd;
    string s;
    bit sh0, od0;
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

    // Forced ranges with each test mode, read at the second DONE after the
    // change from the automatic search: the forced code and sel through the
    // whole frame (no decisions), one DONE, the test decade, the steering,
    // and VOUT with the test current in it only for tm = 01. The sense
    // current is off with tm = 01 (as the trim takes V1_k); otherwise it sits
    // where the search would pick another range, and on R4 it drives VOUT
    // to the rail (OVR high every cycle, ignored).
    for (int k = 0; k < 5; k++)
      for (int t = 0; t < 4; t++) begin
        real i, ve;
        bit sh, od;
        logic [4:0] ce;
        i = (t == 1) ? 0.0 : ((k == 4) ? 630e-6 : 63e-9);
        read_mode(3'd7, 2'b00, 63e-9, c, v, sh, od);
        read_mode(k[2:0], t[1:0], i, c, v, sh, od);
        ce = 5'b00001 << k;
        ve = vout_of(i + ((t == 1) ? itest_of(ce) : 0.0), k);
        check(c === ce && sh && od && sel === ce && dsel === ce &&
              toin === (t == 1) && topin === (t == 2) && v >= ve - 1e-9 && v <= ve + 1e-9,
              $sformatf("forced_r%0d_tm%0d%0d", k, t / 2, t % 2),
              $sformatf("code=%b sel=%b held=%b one_done=%b dsel=%b toin=%b topin=%b vout=%.4f expected %.4f",
                        c, sel, sh, od, dsel, toin, topin, v, ve));
      end

    // OVR ignored with a forced range: R1 at 2 mA drives VOUT to the rail;
    // three frames on R1, each with DONE and CODE = R1.
    begin
      bit sh, od, ok;
      integer n0, novr;
      read_mode(3'd1, 2'b00, 2e-3, c, v, sh, od);
      ok = (c === 5'b00010) && sh && od;
      n0 = done_falls;
      novr = 0;
      fork
        begin wait (done_falls == n0 + 3); end
        forever begin
          @(posedge lclk);
          if (ovr === 1'b1) novr++;
          #1 if (sel !== 5'b00010) ok = 0;
        end
        forever begin @(negedge done); #0 if (code_at_done !== 5'b00010) ok = 0; end
      join_any
      disable fork;
      check(ok && novr >= 20, "ovr_ignored_forced",
            $sformatf("code=%b sel=%b, OVR high at %0d lclk edges", c, sel, novr));
    end

    // The automatic search with frc = 5, 6 and 7 and each tm, from a forced
    // range with its test current on: the searched code, no steering, and
    // at most five decisions.
    for (int f = 5; f < 8; f++)
      for (int t = 0; t < 4; t++) begin
        real i, ve;
        bit sh, od;
        logic [4:0] ce;
        i = currents[(4 * f + 3 * t) % 15];
        read_mode(3'd2, 2'b01, 0.0, c, v, sh, od);
        read_mode(f[2:0], t[1:0], i, c, v, sh, od);
        ce = expect_code(i);
        ve = vout_of(i, rng_of(ce));
        check(c === ce && od && {toin, topin, dsel} === 7'b0 &&
              v >= ve - 1e-9 && v <= ve + 1e-9,
              $sformatf("search_frc%0d_tm%0d%0d", f, t / 2, t % 2),
              $sformatf("i=%g code=%b expected %b toin=%b topin=%b dsel=%b vout=%.4f expected %.4f",
                        i, c, ce, toin, topin, dsel, v, ve));
      end

    // Mode changes at each phase of each cycle of a frame: a forced range
    // changed, tm changed on a forced range, forced to the search, the
    // search to a forced range, and tm changed on the search (the restart
    // is then seen only in the frame).
    for (int cy = 1; cy <= 8; cy++)
      for (int ph = 1; ph <= 2; ph++) begin
        change_case($sformatf("change_frc_c%0dp%0d", cy, ph),  3'd1, 2'b01, 3'd3, 2'b01, cy, ph, 63e-9);
        change_case($sformatf("change_tm_c%0dp%0d", cy, ph),   3'd2, 2'b01, 3'd2, 2'b10, cy, ph, 63e-9);
        change_case($sformatf("to_search_c%0dp%0d", cy, ph),   3'd1, 2'b01, 3'd7, 2'b01, cy, ph, 63e-9);
        change_case($sformatf("to_forced_c%0dp%0d", cy, ph),   3'd5, 2'b10, 3'd4, 2'b10, cy, ph, 63e-9);
        change_case($sformatf("search_tm_c%0dp%0d", cy, ph),   3'd6, 2'b00, 3'd6, 2'b01, cy, ph, 6.3e-6);
      end

    // en low mid-frame clears at once, with the clock still running.
    read_mode(3'd7, 2'b00, 63e-9, c, v, sh0, od0);
    @(posedge lclk);
    repeat (3) @(posedge lclk);
    #500 en = 0;
    #1;
    check(sel == 5'b00001 && done == 0 && code == 5'b0, "en_low_mid_frame",
          $sformatf("sel=%b code=%b", sel, code));

    // en low on a forced range with the test current to itest: all off at
    // once; released with the pins still forced, the first frame runs the
    // forced range after the two release flops, and its DONE reads it.
    en = 1;
    read_mode(3'd3, 2'b10, 63e-9, c, v, sh0, od0);
    to_cycle1();
    repeat (4) @(posedge lclk);
    #500 en = 0;
    #1;
    check(sel === 5'b00001 && done === 0 && code === 5'b0 && {toin, topin, dsel} === 7'b0,
          "en_low_forced", $sformatf("sel=%b code=%b toin=%b topin=%b dsel=%b",
                                     sel, code, toin, topin, dsel));
    repeat (3) @(posedge clk);
    #1000 en = 1;
    begin
      integer n0;
      bit ok;
      ok = 1;
      repeat (2) begin
        @(posedge lclk);
        #1 if (sel !== 5'b00001 || {toin, topin, dsel} !== 7'b0) ok = 0;
      end
      @(posedge lclk);
      #1 if (sel !== 5'b01000 || {toin, topin, dsel} !== steer_of(3'd3, 2'b10)) ok = 0;
      n0 = done_falls;
      wait (done_falls == n0 + 1);
      check(ok && code_at_done === 5'b01000, "release_forced",
            $sformatf("first DONE code=%b, release order %s", code_at_done, ok ? "right" : "wrong"));
    end
    #500 en = 0;

    check(done_with_p1e == 0, "no_done_while_p1e", $sformatf("%0d times", done_with_p1e));
    check(done_off_cycle8 == 0, "done_only_in_cycle8", $sformatf("%0d times", done_off_cycle8));
    check(mode_viol == 0, "mode_follows_pins", $sformatf("%0d times", mode_viol));
    check(mixed_dones == 0 && done_falls > 100, "every_done_one_mode",
          $sformatf("%0d of %0d DONEs", mixed_dones, done_falls));
    check(x_after_en == 0, "x_free_after_en", $sformatf("%0d times", x_after_en));
    $display("%0d passed, %0d failed", npass, nfail);
    $finish;
  end

  initial begin
    #500ms;
    $display("FAIL timeout");
    $display("%0d passed, %0d failed", npass, nfail + 1);
    $finish;
  end
endmodule
