// Bench of rtl/ctrl.sv in Icarus (DR-3, DR-7 logic, DR-8, PC-4): the search,
// the overrange restart, en, the forced ranges, the test mode and the trip
// of a forced frame.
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
// en release, and are off while en is low; while the bench expects the
// logic tripped (PC-4: from the lclk that reads OVR until frc changes or en
// falls) sel is R0 and the steering is off; every DONE ends a frame in one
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
  string last_check = "none";  // named by the timeout: where the bench hung
  task automatic check(input bit ok, input string name, input string why);
    if (ok) begin npass++; $display("PASS %s", name); end
    else    begin nfail++; $display("FAIL %s: %s", name, why); end
    last_check = name;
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
  bit tb_trip = 0;  // the bench expects the logic tripped (set by the trip cases)
  always @(tm or frc or en) since_change = 0;
  always @(posedge lclk) begin
    if (en === 1'b1) since_change++;
    #1;
    if (en === 1'b0 && ({toin, topin, dsel} !== 7'b0 || sel !== 5'b00001)) begin
      if (mode_viol == 0) $display("mode at %t: en low, sel=%b toin=%b topin=%b dsel=%b",
                                   $time, sel, toin, topin, dsel);
      mode_viol++;
    end else if (en === 1'b1 && since_change >= 3 && (tb_trip ?
                 ({toin, topin, dsel} !== 7'b0 || sel !== 5'b00001) :
                 ({toin, topin, dsel} !== steer_of(frc, tm) ||
                  (frc <= 3'd4 && sel !== (5'b00001 << frc))))) begin
      if (mode_viol == 0) $display("mode at %t: frc=%0d tm=%b trip=%b sel=%b toin=%b topin=%b dsel=%b",
                                   $time, frc, tm, tb_trip, sel, toin, topin, dsel);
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

  function automatic bit close(input real a, input real b);
    close = (a >= b - 1e-9) && (a <= b + 1e-9);
  endfunction

  // ---- the trip of a forced frame (PC-4) ----
  // The bench sets tb_trip at the strobe whose OVR must trip the logic, so
  // that the mode monitor then expects R0 and no steering; a frc change (or
  // en low) clears it.

  // Watches nl lclk edges: DONE rising edges (nrise) and edges after which
  // sel is not R0 or the test source is on (nbad).
  task automatic watch_trip(input integer nl, output integer nrise, output integer nbad);
    integer r, b;
    r = 0;
    b = 0;
    fork
      begin
        repeat (nl) begin
          @(posedge lclk);
          #1 if (sel !== 5'b00001 || {toin, topin, dsel} !== 7'b0) b++;
        end
      end
      forever begin @(posedge done); r++; end
    join_any
    disable fork;
    nrise = r;
    nbad = b;
  endtask

  // A load step on forced R_k (k = 1..4) with test mode t, from the range's
  // own current I_k = 1 mA / 10^k (the mode set and a DONE of it read just
  // before): 2 mA from phase 1 of cycle n (1..8) of the next frame. Cycle
  // n's sample is at the rail, so OVR is strobed at the start of the next
  // cycle (the next frame's cycle 1 for n = 8) and must select R0 at that
  // lclk with the test source off; no DONE between the step and that lclk
  // but, for n = 8, the frame's own DONE with VOUT above VOVR (the host drops
  // it); then no DONE and R0 with no steering for two whole frames
  // (17 lclk edges). Check trip_rK_tmTT_stepN. Then tm changes to t2 (phase
  // ph2): still R0, no steering and no DONE for 12 lclk edges, three to reach
  // the logic and a whole frame after (trip_tm_holds_rK_tmTT_stepN).
  task automatic trip_case(input integer k, input logic [1:0] t, input integer n,
                           input logic [1:0] t2, input integer ph2);
    logic [4:0] rk;
    bit ok;
    string why, tag;
    integer n0, nrise, nbad;
    real vk;
    rk = 5'b00001 << k;
    tag = $sformatf("r%0d_tm%0d%0d_step%0d", k, t[1], t[0], n);
    ok = 1;
    why = "";
    // the premise: the last DONE read forced R_k with its test mode's VOUT
    vk = vout_of(itest_of(rk) * ((t == 2'b01) ? 2.0 : 1.0), k);
    if (code_at_done !== rk || !close(vout_at_done, vk)) begin
      ok = 0;
      why = $sformatf(" premise: DONE code=%b vout=%.4f expected %.4f;",
                      code_at_done, vout_at_done, vk);
    end
    to_cycle1();
    repeat (n - 1) @(posedge lclk);
    #700;
    if (sel !== rk || {toin, topin, dsel} !== steer_of(k[2:0], t)) begin
      ok = 0;
      why = {why, $sformatf(" premise: cycle %0d sel=%b toin=%b topin=%b dsel=%b;",
                            n, sel, toin, topin, dsel)};
    end
    n0 = done_falls;
    iin = 2e-3;
    @(posedge clk);            // the strobe that reads cycle n's sample
    tb_trip = 1;
    @(posedge lclk);
    #1;
    if (sel !== 5'b00001 || {toin, topin, dsel} !== 7'b0) begin
      ok = 0;
      why = {why, $sformatf(" at the lclk after OVR: sel=%b toin=%b topin=%b dsel=%b;",
                            sel, toin, topin, dsel)};
    end
    if ((n == 8) ? (done_falls != n0 + 1 || code_at_done !== rk || vout_at_done <= VOVR)
                 : (done_falls != n0)) begin
      ok = 0;
      why = {why, $sformatf(" %0d DONEs from the step to the trip (last: code=%b vout=%.3f);",
                            done_falls - n0, code_at_done, vout_at_done)};
    end
    watch_trip(17, nrise, nbad);
    if (nrise != 0 || nbad != 0) begin
      ok = 0;
      why = {why, $sformatf(" two frames after: %0d DONEs, %0d lclk edges off R0 or with the test source on;",
                            nrise, nbad)};
    end
    check(ok, {"trip_", tag}, why);
    @(posedge lclk);
    #((ph2 == 1) ? 700 : 3000);
    tm = t2;
    watch_trip(12, nrise, nbad);
    check(nrise == 0 && nbad == 0, {"trip_tm_holds_", tag},
          $sformatf("tm %b -> %b: %0d DONEs, %0d lclk edges off R0 or with the test source on",
                    t, t2, nrise, nbad));
  endtask

  // From a tripped state: frc = fb and tm = tb at cycle cy (1..8, the
  // tripped frames' own count), phase ph, with the load at i. The two lclk
  // edges after the change keep R0 with no steering; the third starts
  // cycle 1 of the new mode; no DONE before that, and the first DONE 8
  // cycles later carries the new mode's code, steering and VOUT.
  task automatic release_case(input string name, input logic [2:0] fb, input logic [1:0] tb,
                              input real i, input integer cy, input integer ph);
    logic [4:0] cb, sb;
    real vb;
    bit ok;
    string why;
    integer n0, n1;
    realtime t_restart;
    ok = 1;
    why = "";
    to_cycle1();
    repeat (cy - 1) @(posedge lclk);
    #((ph == 1) ? 1000 : 3000);
    iin = i;
    frc = fb;
    tm = tb;
    tb_trip = 0;
    n0 = done_falls;
    repeat (2) begin
      @(posedge lclk);
      #1;
      if (sel !== 5'b00001 || {toin, topin, dsel} !== 7'b0) begin
        ok = 0;
        why = {why, $sformatf(" before the third lclk: sel=%b toin=%b topin=%b dsel=%b;",
                              sel, toin, topin, dsel)};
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
    if (done_falls != n0 || done === 1'b1) begin
      ok = 0;
      why = {why, " a DONE while tripped;"};
    end
    n1 = done_falls;
    wait (done_falls > n1);
    if (t_done_fall - t_restart < 8 * TCLK - 100 || t_done_fall - t_restart > 8 * TCLK) begin
      ok = 0;
      why = {why, $sformatf(" first DONE %.0f ns after the restart;", t_done_fall - t_restart)};
    end
    vb = vout_of(i + ((tb == 2'b01 && fb <= 3'd4) ? itest_of(cb) : 0.0), rng_of(cb));
    if (code_at_done !== cb || steer_sampled !== steer_of(fb, tb) || !close(vout_at_done, vb)) begin
      ok = 0;
      why = {why, $sformatf(" first DONE: code=%b expected %b vout=%.4f expected %.4f;",
                            code_at_done, cb, vout_at_done, vb)};
    end
    check(ok, name, why);
  endtask

  // OVR at the very lclk where a synchronised pin change acts, on forced R_k
  // with tm = 00: the pins change in phase 1 of cycle 2 (to frc = fb, tm =
  // tb) and reach the logic at the lclk of cycle 5; the load steps in phase
  // 1 of cycle 4, so OVR comes at that lclk too. With frc unchanged (a tm
  // change) the trip comes at that lclk; with frc changed the new forced
  // range starts there and trips at the next lclk, on its own sample. Then
  // two frames with no DONE, and a release to the search.
  task automatic trip_with_change(input integer k, input logic [2:0] fb, input logic [1:0] tb);
    logic [4:0] rk, rb, c;
    real v;
    bit sh, od, ok;
    string why, name;
    integer n0, nrise, nbad;
    rk = 5'b00001 << k;
    rb = 5'b00001 << fb;
    if (fb == k) name = $sformatf("trip_at_tm_change_r%0d", k);
    else         name = $sformatf("trip_at_frc_change_r%0d_to_r%0d", k, fb);
    read_mode(k[2:0], 2'b00, itest_of(rk), c, v, sh, od);
    ok = (c === rk) && sh && od;
    why = "";
    if (!ok) why = $sformatf(" premise: code=%b;", c);
    to_cycle1();
    @(posedge lclk);           // cycle 2
    #1000;
    frc = fb;
    tm = tb;
    repeat (2) @(posedge lclk);   // cycle 4
    #700 iin = 2e-3;
    n0 = done_falls;
    @(posedge clk);
    if (fb == k) tb_trip = 1;
    @(posedge lclk);           // the third lclk after the change, with OVR
    #1;
    if (fb == k) begin
      if (sel !== 5'b00001 || {toin, topin, dsel} !== 7'b0) begin
        ok = 0;
        why = {why, $sformatf(" at the change's lclk: sel=%b toin=%b topin=%b dsel=%b;",
                              sel, toin, topin, dsel)};
      end
    end else begin
      if (dut.cyc !== 3'd0 || sel !== rb || {toin, topin, dsel} !== steer_of(fb, tb)) begin
        ok = 0;
        why = {why, $sformatf(" at the change's lclk: cyc=%0d sel=%b toin=%b topin=%b dsel=%b;",
                              dut.cyc, sel, toin, topin, dsel)};
      end
      @(posedge clk);
      tb_trip = 1;
      @(posedge lclk);
      #1;
      if (sel !== 5'b00001 || {toin, topin, dsel} !== 7'b0) begin
        ok = 0;
        why = {why, $sformatf(" at the next lclk: sel=%b toin=%b topin=%b dsel=%b;",
                              sel, toin, topin, dsel)};
      end
    end
    watch_trip(17, nrise, nbad);
    if (nrise != 0 || nbad != 0 || done_falls != n0) begin
      ok = 0;
      why = {why, $sformatf(" %0d DONEs, %0d lclk edges off R0 or with the test source on;",
                            done_falls - n0 + nrise, nbad)};
    end
    check(ok, name, why);
    release_case({name, "_release_to_search"}, 3'd7, 2'b00, 2e-3, 3, 1);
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
    // where the search would pick another range: 63 nA, and 300 nA on R4
    // (VOUT 1.0 V, under VOVR: an overrange on a forced R4 trips it, PC-4).
    for (int k = 0; k < 5; k++)
      for (int t = 0; t < 4; t++) begin
        real i, ve;
        bit sh, od;
        logic [4:0] ce;
        i = (t == 1) ? 0.0 : ((k == 4) ? 300e-9 : 63e-9);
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

    // The trip of a forced frame (PC-4). Every forced range above R0 with
    // tm = 00, 01 and 10, a load step to 2 mA in each cycle 1..8 of a frame;
    // after each trip a tm change, then frc changes to the next case's
    // range (the release; its first DONE is that case's premise). After the
    // four ranges of one tm and step cycle, the release goes to the search
    // or to forced R0 with the load still at 2 mA, and the next case's
    // range is entered from there as the trim does (read_mode).
    begin
      logic [1:0] tms[3];
      integer idx, g;
      tms = '{2'b00, 2'b01, 2'b10};
      idx = 0;
      g = 0;
      for (int n = 1; n <= 8; n++)
        for (int ti = 0; ti < 3; ti++) begin
          bit sh, od;
          read_mode(3'd1, tms[ti], itest_of(5'b00010), c, v, sh, od);
          for (int k = 1; k <= 4; k++) begin
            logic [1:0] t2;
            integer cy, ph, fb;
            string nm;
            t2 = (tms[ti] == 2'b01) ? 2'b00 : 2'b01;
            trip_case(k, tms[ti], n, t2, 1 + (idx % 2));
            cy = 1 + (idx % 8);
            ph = 1 + ((idx / 8) % 2);
            fb = (k < 4) ? k + 1 : ((g % 2 == 0) ? 7 : 0);
            if (fb == 7) nm = "search";
            else         nm = $sformatf("r%0d", fb);
            nm = $sformatf("trip_release_r%0d_tm%0d%0d_step%0d_to_%s_c%0dp%0d", k,
                           tms[ti][1], tms[ti][0], n, nm, cy, ph);
            release_case(nm, fb[2:0], tms[ti],
                         (fb >= 1 && fb <= 4) ? itest_of(5'b00001 << fb) : 2e-3, cy, ph);
            idx++;
          end
          g++;
        end
    end

    // OVR at the same lclk as a synchronised tm change, on a forced frame:
    // the trip wins (the new tm restarts no frame on the overloaded range);
    // at the same lclk as a synchronised frc change, the change wins, and
    // the new forced range trips at the next lclk.
    for (int k = 1; k <= 4; k++) begin
      trip_with_change(k, k, 2'b01);
      trip_with_change(k, (k % 4) + 1, 2'b00);
    end

    // OVR on a forced R0 is ignored (there is no lower range): 5 mA drives
    // VOUT to the rail; three frames on R0, each with DONE and CODE = R0,
    // with tm = 00, 01 and 10.
    for (int t = 0; t < 3; t++) begin
      bit sh, od, ok;
      integer n0, novr;
      read_mode(3'd0, t[1:0], 5e-3, c, v, sh, od);
      ok = (c === 5'b00001) && sh && od;
      n0 = done_falls;
      novr = 0;
      fork
        begin wait (done_falls == n0 + 3); end
        forever begin
          @(posedge lclk);
          if (ovr === 1'b1) novr++;
          #1 if (sel !== 5'b00001 || {toin, topin, dsel} !== steer_of(3'd0, t[1:0])) ok = 0;
        end
        forever begin @(negedge done); #0 if (code_at_done !== 5'b00001) ok = 0; end
      join_any
      disable fork;
      check(ok && novr >= 20, $sformatf("forced_r0_ovr_ignored_tm%0d%0d", t / 2, t % 2),
            $sformatf("code=%b sel=%b, OVR high at %0d lclk edges", c, sel, novr));
    end

    // en low clears the trip: tripped on R3 with tm = 01, en low mid-frame
    // clears at once; released with the pins still on R3 and tm = 01 (no frc
    // change) and the load back at I_3, the first frame runs R3 with its
    // test current and its DONE reads it.
    begin
      bit sh, od, ok;
      integer n0;
      string why;
      read_mode(3'd3, 2'b01, itest_of(5'b01000), c, v, sh, od);
      to_cycle1();
      repeat (3) @(posedge lclk);
      #700 iin = 2e-3;
      @(posedge clk);
      tb_trip = 1;
      repeat (3) @(posedge lclk);
      #1;
      ok = (sel === 5'b00001) && ({toin, topin, dsel} === 7'b0);
      why = $sformatf("tripped: sel=%b toin=%b dsel=%b;", sel, toin, dsel);
      #500 en = 0;
      tb_trip = 0;
      #1;
      if (sel !== 5'b00001 || done !== 0 || code !== 5'b0 || {toin, topin, dsel} !== 7'b0) begin
        ok = 0;
        why = {why, $sformatf(" en low: sel=%b code=%b toin=%b dsel=%b;", sel, code, toin, dsel)};
      end
      iin = itest_of(5'b01000);
      repeat (3) @(posedge clk);
      #1000 en = 1;
      repeat (2) begin
        @(posedge lclk);
        #1 if (sel !== 5'b00001 || {toin, topin, dsel} !== 7'b0) ok = 0;
      end
      @(posedge lclk);
      #1 if (sel !== 5'b01000 || {toin, topin, dsel} !== steer_of(3'd3, 2'b01)) begin
        ok = 0;
        why = {why, $sformatf(" after release: sel=%b toin=%b dsel=%b;", sel, toin, dsel)};
      end
      n0 = done_falls;
      wait (done_falls == n0 + 1);
      if (code_at_done !== 5'b01000 ||
          !close(vout_at_done, vout_of(2.0 * itest_of(5'b01000), 3))) begin
        ok = 0;
        why = {why, $sformatf(" first DONE: code=%b vout=%.4f;", code_at_done, vout_at_done)};
      end
      check(ok, "en_low_clears_trip", why);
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
    $display("FAIL timeout: no end of the bench; the last check made was %s", last_check);
    $display("%0d passed, %0d failed", npass, nfail + 1);
    $finish;
  end
endmodule
