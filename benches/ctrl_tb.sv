// Bench of rtl/ctrl.sv in Icarus (DR-3, DR-7 logic, DR-8, PC-3, PC-4, PC-5):
// the decade and fine searches, the overrange restart, en, the forced
// ranges R0..R4 and R0h..R4h, the test mode and the trip of a forced frame.
//
// The analog side is a behavioural stand-in: VOUT = VRST + 24 I (R || 1 Mohm)
// with R = R_k = 12.5 ohm x 10^k, or R_kh = sqrt(10) R_k, clipped at 1.8 V,
// where I is the sense current plus the test current 1 mA / 10^j of the
// decade dsel[j] when toin is high (all as they stand at the sample, clk
// falling); CMP = VOUT > VTHR, CMPF = VOUT > VTHF and OVR = VOUT > VOVR,
// strobed at clk rising as the comparators are. clkgen's edges are modelled
// at their least spacings: lclk rises 50 ns after clk and falls 10 ns after
// clk falls; p1e rises 100 ns after clk and falls 3 ns after clk falls. The
// fine frame's length is the logic's FINE_CYCLES, read through the
// hierarchy. Each check prints one line "PASS name" or "FAIL name: why", and
// the last line counts them.
//
// Monitors over the whole run: DONE never with p1e and only in phase 2 of a
// frame's last cycle (8, or FINE_CYCLES in the fine search); no X once en has
// been low; exactly one of the ten range lines sel | selh high; the steering
// (toin, topin, dsel) and a forced range follow the pins from the third lclk
// after a pin change or the en release, and are off while en is low; while
// the bench expects the logic tripped (PC-4: from the lclk that reads OVR
// until {frc3, frc} changes or en falls) the range is R0 and the steering is
// off; every DONE ends a frame in one mode (no steering change in the frame
// before it) and carries the VOUT of that mode (DR-3). Mode changes are made
// at every phase of every cycle of a frame; a read is the second DONE after
// a change, as the trim takes it.
`timescale 1ns / 1ps
module ctrl_tb;
  localparam real VRST = 0.20, VTHR = 0.26, VTHF = 0.39, VOVR = 1.15;
  localparam real TCLK = 4000.0;

  logic clk, lclk, p1e, en, cmp, cmpf, ovr, frc3;
  logic [1:0] tm;
  logic [2:0] frc;
  wire  [4:0] sel, selh, code;
  wire  [5:0] dsel;
  wire        half, done, toin, topin;
  wire  [9:0] rs = {selh, sel};  // the ten range lines, rs[5 + k] = R_kh
  integer FINE;                  // the fine frame's cycles (the logic's own)

  ctrl dut (.lclk, .clk, .en, .tm, .frc, .frc3, .cmp, .cmpf, .ovr, .sel, .selh,
            .code, .half, .done, .toin, .topin, .dsel);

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
  // dsel[j]: 1 mA / 10^j (dsel[5] = 10 nA)
  function automatic real itest_of(input logic [5:0] d);
    integer k;
    k = -1;
    for (int j = 0; j < 6; j++) if (d == (6'b1 << j)) k = j;
    itest_of = (k < 0) ? 0.0 : 1.0e-3 / (10.0 ** k);
  endfunction
  integer k_sampled = 0;
  logic [7:0] steer_sampled;  // {toin, topin, dsel} at the sample
  always @(negedge clk) begin
    k_sampled = rng_of(rs);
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
    cmpf = (vout_held > VTHF);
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
  integer not_one_range = 0;  // not exactly one of sel | selh high
  bit     en_seen_low = 0;
  always @(done or p1e) if (done === 1'b1 && p1e === 1'b1) done_with_p1e++;
  always @(en) if (en === 1'b0) en_seen_low = 1;
  // Outputs are sampled 1 ns after every clk and lclk edge.
  always @(clk or lclk) begin
    #1;
    if (en_seen_low && ((^{sel, selh, code, half, done, toin, topin, dsel}) === 1'bx)) begin
      if (x_after_en == 0) $display("first X at %t: %b %b %b %b %b", $time, sel, selh, code,
                                    half, done);
      x_after_en++;
    end else if (en_seen_low && $countones(rs) != 1) begin
      if (not_one_range == 0) $display("range lines at %t: selh=%b sel=%b", $time, selh, sel);
      not_one_range++;
    end
  end

  // The frame length of a mode: FINE_CYCLES in the fine search (frc = 6),
  // else 8.
  function automatic integer flen_of(input logic [2:0] f);
    flen_of = (f == 3'd6) ? FINE : 8;
  endfunction

  // DONE only in phase 2 of a frame's last cycle (the logic's own cycle
  // counter and the mode of its frame).
  integer done_off_cycle8 = 0;
  always @(posedge done) if (dut.cyc !== flen_of(dut.frc_q[2:0]) - 1 || clk !== 1'b0 ||
                             lclk !== 1'b0)
    done_off_cycle8++;

  // The mode the pins ask for: {toin, topin, dsel}, and the forced range
  // lines {selh, sel}; a forced R_kh tests with decade k + 1 (PC-3).
  function automatic logic [7:0] steer_of(input logic f3, input logic [2:0] f,
                                          input logic [1:0] t);
    if (f <= 3'd4) steer_of = {t == 2'b01, t == 2'b10, 6'b000001 << (f + f3)};
    else           steer_of = 8'b0;
  endfunction
  function automatic logic [9:0] rs_of(input logic f3, input logic [2:0] f);
    rs_of = 10'b1 << (f + (f3 ? 5 : 0));
  endfunction
  // Steering and a forced sel follow the pins from the third lclk after a
  // change or the en release (two synchroniser flops, then the logic acts);
  // everything is off at once while en is low.
  integer since_change = 0, mode_viol = 0;
  bit tb_trip = 0;  // the bench expects the logic tripped (set by the trip cases)
  always @(tm or frc or frc3 or en) since_change = 0;
  always @(posedge lclk) begin
    if (en === 1'b1) since_change++;
    #1;
    if (en === 1'b0 && ({toin, topin, dsel} !== 8'b0 || rs !== 10'd1)) begin
      if (mode_viol == 0) $display("mode at %t: en low, selh=%b sel=%b toin=%b topin=%b dsel=%b",
                                   $time, selh, sel, toin, topin, dsel);
      mode_viol++;
    end else if (en === 1'b1 && since_change >= 3 && (tb_trip ?
                 ({toin, topin, dsel} !== 8'b0 || rs !== 10'd1) :
                 ({toin, topin, dsel} !== steer_of(frc3, frc, tm) ||
                  (frc <= 3'd4 && rs !== rs_of(frc3, frc))))) begin
      if (mode_viol == 0) $display("mode at %t: frc3=%b frc=%0d tm=%b trip=%b selh=%b sel=%b toin=%b topin=%b dsel=%b",
                                   $time, frc3, frc, tm, tb_trip, selh, sel, toin, topin, dsel);
      mode_viol++;
    end
  end
  always @(negedge en) begin
    #1;
    if ({toin, topin, dsel} !== 8'b0 || rs !== 10'd1 || done !== 1'b0 || half !== 1'b0 ||
        code !== 5'b0) mode_viol++;
  end

  // Every DONE ends a frame run in one mode: no steering change in the
  // frame before DONE falls (the frame began 8 cycles before, or FINE_CYCLES
  // in the fine search, 50 ns after clk at its lclk edge), and its VOUT was
  // sampled in that mode. flen_done is the length of the frame of the last
  // DONE, code_at_done and half_at_done what the host reads at its fall.
  realtime t_steer = 0, t_sel = 0, t_done_fall = 0, t_done_prev = 0;
  integer  done_falls = 0, mixed_dones = 0, flen_done = 8, flen_rise = 8;
  always @(toin or topin or dsel) t_steer = $realtime;
  always @(sel or selh) t_sel = $realtime;
  logic [4:0] code_at_done;
  logic       half_at_done;
  real vout_at_done;
  bit done_was_hi = 0;  // a fall from 1, not the X to 0 at the start
  always @(posedge done) if (done === 1'b1) begin
    done_was_hi = 1;
    flen_rise = flen_of(dut.frc_q[2:0]);
  end
  always @(negedge done) if (done_was_hi) begin
    done_was_hi = 0;
    code_at_done = code;
    half_at_done = half;
    vout_at_done = vout_held;
    flen_done = flen_rise;
    t_done_prev = t_done_fall;
    t_done_fall = $realtime;
    done_falls++;
    if (t_steer > t_done_fall - flen_done * TCLK + 100 ||
        steer_sampled !== {toin, topin, dsel}) begin
      if (mixed_dones == 0) $display("mixed DONE at %t", $time);
      mixed_dones++;
    end
  end

  // One frame from a settled start (frame_n, n cycles): counts the range
  // changes from cycle 1 to the end of the frame, checks that DONE comes
  // once, and returns the code, half and VOUT that the host reads at DONE
  // falling, with the decisions: one a decade step, plus the freezing one
  // (a move to R_kh is part of it). bad_moves counts changes that are
  // neither a step R_k -> R_(k+1) nor the last change R_k -> R_kh.
  integer ndone, nchange, bad_moves;
  realtime t_cycle1;

  // Waits for the lclk edge that starts cycle 1 of a frame (the logic's own
  // cycle counter, read through the hierarchy).
  task automatic to_cycle1();
    do begin @(posedge lclk); #1; end while (dut.cyc !== 4'd0);
    t_cycle1 = $realtime;
  endtask

  task automatic frame_n(input real i, input integer n, output logic [4:0] c,
                         output logic h, output real v, output integer decisions,
                         output integer dones);
    logic [9:0] last;
    integer nstep, nhalf, nfall0;
    iin = i;
    ndone = 0;
    c = 'x;
    h = 'x;
    v = 0.0;
    to_cycle1();
    nfall0 = done_falls;
    last = rs;
    nchange = 0;
    nstep = 0;
    nhalf = 0;
    bad_moves = 0;
    dones = 0;
    decisions = 0;
    repeat (n) begin
      fork
        begin @(posedge lclk); end
        begin @(posedge done); dones++; end
      join_any
      disable fork;
      if (rs !== last) begin
        nchange++;
        if (nhalf == 0 && last < 10'd16 && rs === (last << 1)) nstep++;
        else if (nhalf == 0 && last < 10'd32 && rs === (last << 5)) nhalf++;
        else bad_moves++;
        last = rs;
      end
    end
    decisions = nstep + 1;
    // the loop ends at DONE rising: the host reads at its fall
    if (dones > 0) wait (done_falls > nfall0);
    c = code_at_done;
    h = half_at_done;
    v = vout_at_done;
  endtask
  task automatic frame(input real i, output logic [4:0] c, output real v,
                       output integer decisions, output integer dones);
    logic h;
    frame_n(i, 8, c, h, v, decisions, dones);
  endtask

  function automatic logic [4:0] expect_code(input real i);
    if      (i >= 200e-6) expect_code = 5'b00001;
    else if (i >= 20e-6)  expect_code = 5'b00010;
    else if (i >= 2e-6)   expect_code = 5'b00100;
    else if (i >= 200e-9) expect_code = 5'b01000;
    else                  expect_code = 5'b10000;
  endfunction

  // The fine search's range {selh, sel}: the decade search's R_k, moved to
  // R_kh when VOUT on R_k is below VTHF, i.e. V_IN = I (R_k || 1 Mohm) below
  // 190 mV / 24 (I below 633 uA / 10^k on R0..R2, 641 nA on R3, 71.3 nA on
  // R4 with the 1 Mohm).
  function automatic logic [9:0] expect_fine(input real i);
    logic [4:0] ck;
    integer k;
    real rk;
    ck = expect_code(i);
    k = rng_of({5'b0, ck});
    rk = 12.5 * (10.0 ** k);
    rk = rk * 1.0e6 / (rk + 1.0e6);
    expect_fine = (i * rk < (VTHF - VRST) / 24.0) ? {ck, 5'b0} : {5'b0, ck};
  endfunction

  // The range {selh, sel} that mode {f3, f} ends a frame on at current i.
  function automatic logic [9:0] expect_rs(input logic f3, input logic [2:0] f, input real i);
    if (f <= 3'd4)      expect_rs = rs_of(f3, f);
    else if (f == 3'd6) expect_rs = expect_fine(i);
    else                expect_rs = {5'b0, expect_code(i)};
  endfunction
  // CODE and half of a range {selh, sel}
  function automatic logic [5:0] codeh_of(input logic [9:0] r);
    codeh_of = {r[9:5] != 5'b0, r[9:5] | r[4:0]};
  endfunction
  // VOUT at DONE in mode {f3, f, t} at current i: the test current of the
  // mode's decade adds to i with tm = 01 on a forced range
  function automatic real expect_vout(input logic f3, input logic [2:0] f, input logic [1:0] t,
                                      input real i);
    logic [7:0] st;
    st = steer_of(f3, f, t);
    expect_vout = vout_of(i + ((f <= 3'd4 && t == 2'b01) ? itest_of(st[5:0]) : 0.0),
                          rng_of(expect_rs(f3, f, i)));
  endfunction

  // Sets the pins in mid-phase and reads the second DONE after the change,
  // as the trim does: its code, half and VOUT, whether the range stayed put
  // through its frame, and whether it was the only DONE in that frame.
  logic half_read;  // half of read_mode's DONE
  task automatic read_mode3(input logic f3, input logic [2:0] f, input logic [1:0] t,
                            input real i, output logic [4:0] c, output real v,
                            output bit sel_held, output bit one_done);
    integer n0;
    @(posedge lclk);
    #700;
    iin = i;
    frc = f;
    frc3 = f3;
    tm = t;
    n0 = done_falls;
    wait (done_falls == n0 + 2);
    c = code_at_done;
    half_read = half_at_done;
    v = vout_at_done;
    sel_held = (t_sel <= t_done_fall - flen_done * TCLK + 100);
    one_done = (t_done_prev <= t_done_fall - flen_done * TCLK + 1);
  endtask
  task automatic read_mode(input logic [2:0] f, input logic [1:0] t, input real i,
                           output logic [4:0] c, output real v, output bit sel_held,
                           output bit one_done);
    read_mode3(1'b0, f, t, i, c, v, sel_held, one_done);
  endtask

  // A mode change at cycle cy (1 to the frame's last), phase ph (1 or 2) of a
  // frame in mode A = {f3a, fa, ta}: the two lclk edges after it keep mode A,
  // the third starts cycle 1 of mode B = {f3b, fb, tb}; at most one DONE (of
  // mode A) comes before that edge, none after it until the new frame's last
  // cycle, whose DONE carries mode B's code, half, steering and VOUT.
  task automatic change_case3(input string name,
                              input logic f3a, input logic [2:0] fa, input logic [1:0] ta,
                              input logic f3b, input logic [2:0] fb, input logic [1:0] tb,
                              input integer cy, input integer ph, input real i);
    logic [4:0] c;
    logic [9:0] eb, sb;
    real v, vb;
    bit sh, od, ok;
    integer n0, n1, nold, nb;
    realtime t_restart;
    string why;
    read_mode3(f3a, fa, ta, i, c, v, sh, od);
    to_cycle1();
    repeat (cy - 1) @(posedge lclk);
    #((ph == 1) ? 1000 : 3000);
    frc = fb;
    frc3 = f3b;
    tm = tb;
    n0 = done_falls;
    ok = 1;
    why = "";
    repeat (2) begin
      @(posedge lclk);
      #1;
      if ({toin, topin, dsel} !== steer_of(f3a, fa, ta)) begin
        ok = 0; why = {why, " mode B before the third lclk;"};
      end
    end
    @(posedge lclk);
    #1;
    t_restart = $realtime;
    eb = expect_rs(f3b, fb, i);
    sb = (fb <= 3'd4) ? eb : 10'd1;
    nb = flen_of(fb);
    if (dut.cyc !== 4'd0 || {toin, topin, dsel} !== steer_of(f3b, fb, tb) || rs !== sb) begin
      ok = 0;
      why = {why, $sformatf(" third lclk: cyc=%0d selh=%b sel=%b toin=%b topin=%b dsel=%b;",
                            dut.cyc, selh, sel, toin, topin, dsel)};
    end
    // a DONE between the change and the restart is mode A's
    nold = done_falls - n0 + ((done === 1'b1) ? 1 : 0);
    if (nold > 1) begin ok = 0; why = {why, $sformatf(" %0d DONEs before the restart;", nold)}; end
    n1 = done_falls;
    wait (done_falls > n1);
    if (done_falls != n1 + 1 || t_done_fall - t_restart < nb * TCLK - 100 ||
        t_done_fall - t_restart > nb * TCLK) begin
      ok = 0;
      why = {why, $sformatf(" first DONE of mode B %.0f ns after the restart (%0d cycles);",
                            t_done_fall - t_restart, nb)};
    end
    vb = expect_vout(f3b, fb, tb, i);
    if ({half_at_done, code_at_done} !== codeh_of(eb) ||
        steer_sampled !== steer_of(f3b, fb, tb) || !close(vout_at_done, vb)) begin
      ok = 0;
      why = {why, $sformatf(" DONE of mode B: half=%b code=%b expected %b vout=%.4f expected %.4f;",
                            half_at_done, code_at_done, codeh_of(eb), vout_at_done, vb)};
    end
    check(ok, name, why);
  endtask
  task automatic change_case(input string name,
                             input logic [2:0] fa, input logic [1:0] ta,
                             input logic [2:0] fb, input logic [1:0] tb,
                             input integer cy, input integer ph, input real i);
    change_case3(name, 1'b0, fa, ta, 1'b0, fb, tb, cy, ph, i);
  endtask

  function automatic bit close(input real a, input real b);
    close = (a >= b - 1e-9) && (a <= b + 1e-9);
  endfunction

  // ---- the trip of a forced frame (PC-4) ----
  // The bench sets tb_trip at the strobe whose OVR must trip the logic, so
  // that the mode monitor then expects R0 and no steering; a {frc3, frc}
  // change (or en low) clears it.

  // Watches nl lclk edges: DONE rising edges (nrise) and edges after which
  // the range is not R0 or the test source is on (nbad).
  task automatic watch_trip(input integer nl, output integer nrise, output integer nbad);
    integer r, b;
    r = 0;
    b = 0;
    fork
      begin
        repeat (nl) begin
          @(posedge lclk);
          #1 if (rs !== 10'd1 || {toin, topin, dsel} !== 8'b0) b++;
        end
      end
      forever begin @(posedge done); r++; end
    join_any
    disable fork;
    nrise = r;
    nbad = b;
  endtask

  // A load step on forced R_k (h = 0, k = 1..4) or R_kh (h = 1, k = 0..4)
  // with test mode t, from the range's own test current (I_k on R_k,
  // I_(k+1) on R_kh: PC-3; the mode set and a DONE of it read just before):
  // 2 mA from phase 1 of cycle n (1..8) of the next frame. Cycle n's sample
  // is at the rail, so OVR is strobed at the start of the next cycle (the
  // next frame's cycle 1 for n = 8) and must select R0 at that lclk with the
  // test source off; no DONE between the step and that lclk but, for n = 8,
  // the frame's own DONE with VOUT above VOVR (the host drops it); then no
  // DONE and R0 with no steering for two whole frames (17 lclk edges). Check
  // trip_rK[h]_tmTT_stepN. Then tm changes to t2 (phase ph2): still R0, no
  // steering and no DONE for 12 lclk edges, three to reach the logic and a
  // whole frame after (trip_tm_holds_rK[h]_tmTT_stepN).
  task automatic trip_case(input integer k, input logic h, input logic [1:0] t,
                           input integer n, input logic [1:0] t2, input integer ph2);
    logic [9:0] rk;
    logic [7:0] st;
    bit ok;
    string why, tag;
    integer n0, nrise, nbad;
    real vk;
    rk = rs_of(h, k[2:0]);
    st = steer_of(h, k[2:0], t);
    tag = $sformatf("r%0d%s_tm%0d%0d_step%0d", k, h ? "h" : "", t[1], t[0], n);
    ok = 1;
    why = "";
    // the premise: the last DONE read the forced range with its test mode's VOUT
    vk = vout_of(itest_of(st[5:0]) * ((t == 2'b01) ? 2.0 : 1.0), rng_of(rk));
    if ({half_at_done, code_at_done} !== codeh_of(rk) || !close(vout_at_done, vk)) begin
      ok = 0;
      why = $sformatf(" premise: DONE half=%b code=%b vout=%.4f expected %.4f;",
                      half_at_done, code_at_done, vout_at_done, vk);
    end
    to_cycle1();
    repeat (n - 1) @(posedge lclk);
    #700;
    if (rs !== rk || {toin, topin, dsel} !== st) begin
      ok = 0;
      why = {why, $sformatf(" premise: cycle %0d selh=%b sel=%b toin=%b topin=%b dsel=%b;",
                            n, selh, sel, toin, topin, dsel)};
    end
    n0 = done_falls;
    iin = 2e-3;
    @(posedge clk);            // the strobe that reads cycle n's sample
    tb_trip = 1;
    @(posedge lclk);
    #1;
    if (rs !== 10'd1 || {toin, topin, dsel} !== 8'b0) begin
      ok = 0;
      why = {why, $sformatf(" at the lclk after OVR: selh=%b sel=%b toin=%b topin=%b dsel=%b;",
                            selh, sel, toin, topin, dsel)};
    end
    if ((n == 8) ? (done_falls != n0 + 1 || {half_at_done, code_at_done} !== codeh_of(rk) ||
                    vout_at_done <= VOVR)
                 : (done_falls != n0)) begin
      ok = 0;
      why = {why, $sformatf(" %0d DONEs from the step to the trip (last: half=%b code=%b vout=%.3f);",
                            done_falls - n0, half_at_done, code_at_done, vout_at_done)};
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

  // From a tripped state: {frc3, frc} = {f3b, fb} and tm = tb at cycle cy
  // (1..8, the tripped frames' own count), phase ph, with the load at i. The
  // two lclk edges after the change keep R0 with no steering; the third
  // starts cycle 1 of the new mode; no DONE before that, and the first DONE
  // a frame later (8 cycles, FINE_CYCLES in the fine search) carries the new
  // mode's code, half, steering and VOUT.
  task automatic release_case3(input string name, input logic f3b, input logic [2:0] fb,
                               input logic [1:0] tb, input real i, input integer cy,
                               input integer ph);
    logic [9:0] eb, sb;
    real vb;
    bit ok;
    string why;
    integer n0, n1, nb;
    realtime t_restart;
    ok = 1;
    why = "";
    to_cycle1();
    repeat (cy - 1) @(posedge lclk);
    #((ph == 1) ? 1000 : 3000);
    iin = i;
    frc = fb;
    frc3 = f3b;
    tm = tb;
    tb_trip = 0;
    n0 = done_falls;
    repeat (2) begin
      @(posedge lclk);
      #1;
      if (rs !== 10'd1 || {toin, topin, dsel} !== 8'b0) begin
        ok = 0;
        why = {why, $sformatf(" before the third lclk: selh=%b sel=%b toin=%b topin=%b dsel=%b;",
                              selh, sel, toin, topin, dsel)};
      end
    end
    @(posedge lclk);
    #1;
    t_restart = $realtime;
    eb = expect_rs(f3b, fb, i);
    sb = (fb <= 3'd4) ? eb : 10'd1;
    nb = flen_of(fb);
    if (dut.cyc !== 4'd0 || {toin, topin, dsel} !== steer_of(f3b, fb, tb) || rs !== sb) begin
      ok = 0;
      why = {why, $sformatf(" third lclk: cyc=%0d selh=%b sel=%b toin=%b topin=%b dsel=%b;",
                            dut.cyc, selh, sel, toin, topin, dsel)};
    end
    if (done_falls != n0 || done === 1'b1) begin
      ok = 0;
      why = {why, " a DONE while tripped;"};
    end
    n1 = done_falls;
    wait (done_falls > n1);
    if (t_done_fall - t_restart < nb * TCLK - 100 || t_done_fall - t_restart > nb * TCLK) begin
      ok = 0;
      why = {why, $sformatf(" first DONE %.0f ns after the restart;", t_done_fall - t_restart)};
    end
    vb = expect_vout(f3b, fb, tb, i);
    if ({half_at_done, code_at_done} !== codeh_of(eb) ||
        steer_sampled !== steer_of(f3b, fb, tb) || !close(vout_at_done, vb)) begin
      ok = 0;
      why = {why, $sformatf(" first DONE: half=%b code=%b expected %b vout=%.4f expected %.4f;",
                            half_at_done, code_at_done, codeh_of(eb), vout_at_done, vb)};
    end
    check(ok, name, why);
  endtask
  task automatic release_case(input string name, input logic [2:0] fb, input logic [1:0] tb,
                              input real i, input integer cy, input integer ph);
    release_case3(name, 1'b0, fb, tb, i, cy, ph);
  endtask

  // OVR at the very lclk where a synchronised pin change acts, on forced R_k
  // (h = 0) or R_kh (h = 1) with tm = 00: the pins change in phase 1 of
  // cycle 2 (to {frc3, frc} = {hb, fb}, tm = tb) and reach the logic at the
  // lclk of cycle 5; the load steps in phase 1 of cycle 4, so OVR comes at
  // that lclk too. With {frc3, frc} unchanged (a tm change) the trip comes at
  // that lclk; with it changed the new forced range starts there and trips at
  // the next lclk, on its own sample. Then two frames with no DONE, and a
  // release to the search.
  task automatic trip_with_change3(input integer k, input logic h, input logic [2:0] fb,
                                   input logic hb, input logic [1:0] tb);
    logic [9:0] rk, rb;
    logic [4:0] c;
    logic [7:0] st;
    real v;
    bit sh, od, ok, same;
    string why, name;
    integer n0, nrise, nbad;
    rk = rs_of(h, k[2:0]);
    rb = rs_of(hb, fb);
    same = (fb == k && hb == h);
    st = steer_of(h, k[2:0], 2'b01);
    if (same) name = $sformatf("trip_at_tm_change_r%0d%s", k, h ? "h" : "");
    else      name = $sformatf("trip_at_frc_change_r%0d%s_to_r%0d%s", k, h ? "h" : "", fb,
                               hb ? "h" : "");
    read_mode3(h, k[2:0], 2'b00, itest_of(st[5:0]), c, v, sh, od);
    ok = ({half_read, c} === codeh_of(rk)) && sh && od;
    why = "";
    if (!ok) why = $sformatf(" premise: half=%b code=%b;", half_read, c);
    to_cycle1();
    @(posedge lclk);           // cycle 2
    #1000;
    frc = fb;
    frc3 = hb;
    tm = tb;
    repeat (2) @(posedge lclk);   // cycle 4
    #700 iin = 2e-3;
    n0 = done_falls;
    @(posedge clk);
    if (same) tb_trip = 1;
    @(posedge lclk);           // the third lclk after the change, with OVR
    #1;
    if (same) begin
      if (rs !== 10'd1 || {toin, topin, dsel} !== 8'b0) begin
        ok = 0;
        why = {why, $sformatf(" at the change's lclk: selh=%b sel=%b toin=%b topin=%b dsel=%b;",
                              selh, sel, toin, topin, dsel)};
      end
    end else begin
      if (dut.cyc !== 4'd0 || rs !== rb || {toin, topin, dsel} !== steer_of(hb, fb, tb)) begin
        ok = 0;
        why = {why, $sformatf(" at the change's lclk: cyc=%0d selh=%b sel=%b toin=%b topin=%b dsel=%b;",
                              dut.cyc, selh, sel, toin, topin, dsel)};
      end
      @(posedge clk);
      tb_trip = 1;
      @(posedge lclk);
      #1;
      if (rs !== 10'd1 || {toin, topin, dsel} !== 8'b0) begin
        ok = 0;
        why = {why, $sformatf(" at the next lclk: selh=%b sel=%b toin=%b topin=%b dsel=%b;",
                              selh, sel, toin, topin, dsel)};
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
  task automatic trip_with_change(input integer k, input logic [2:0] fb, input logic [1:0] tb);
    trip_with_change3(k, 1'b0, fb, 1'b0, tb);
  endtask

  // the fine search's currents: four a decade, the first two ending on
  // R_k, the last two on R_kh
  real fine_currents[20] = '{2e-3, 1e-3, 400e-6, 210e-6, 150e-6, 70e-6, 60e-6, 21e-6,
                             19e-6, 6.6e-6, 6.1e-6, 2.1e-6, 1.9e-6, 700e-9, 600e-9,
                             210e-9, 190e-9, 80e-9, 63e-9, 20e-9};
  real currents[15] = '{20e-9, 63e-9, 196e-9, 240e-9, 630e-9, 1.96e-6, 2.4e-6,
                        6.3e-6, 19.6e-6, 24e-6, 63e-6, 196e-6, 240e-6, 630e-6, 2e-3};

  initial begin
    logic [4:0] c;
    real v;
    integer d, nd;
    string s;
    bit sh0, od0;
    // Start from X: every input unknown, then en low with no clock running.
    FINE = dut.FINE_CYCLES;
    {en, cmp, cmpf, ovr, tm, frc, frc3} = 'x;
    #100;
    en = 0; tm = 2'b00; frc = 3'd7; frc3 = 0; cmp = 0; cmpf = 0; ovr = 0;
    #10;
    check(((^{sel, selh, code, half, done, toin, topin, dsel}) !== 1'bx) && rs == 10'd1 &&
          code == 5'b0 && half == 0 && done == 0 && toin == 0 && topin == 0 && dsel == 6'b0,
          "en_low_clears_without_clock",
          $sformatf("selh=%b sel=%b code=%b half=%b done=%b toin=%b topin=%b dsel=%b",
                    selh, sel, code, half, done, toin, topin, dsel));

    // en held low for 3 cycles with the clock running, then released.
    run_clk = 1;
    repeat (3) @(posedge clk);
    #1000 en = 1;
    // release passes two lclk flops: sel stays R0 and nothing moves
    iin = 0;
    repeat (2) @(posedge lclk);
    check(rs == 10'd1 && done == 0, "release_two_flops", $sformatf("sel=%b", sel));

    // Each current of the input_node row: decisions, code, window.
    foreach (currents[j]) begin
      frame(currents[j], c, v, d, nd);   // settles the search from this current
      frame(currents[j], c, v, d, nd);   // a whole frame at the same current
      s = $sformatf("i=%g code=%b half=%b expected %b decisions=%0d other moves=%0d dones=%0d vout=%.3f",
                    currents[j], c, half_at_done, expect_code(currents[j]), d, bad_moves, nd, v);
      check(c == expect_code(currents[j]) && half_at_done === 1'b0 && d <= 5 &&
            bad_moves == 0 && nd == 1 &&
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
    check(ndone == 0 && rs == 10'd1, "overrange_restart",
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

    // OVR on plain R0 restarts nothing (there is no lower range), in the
    // decade search (frc = 7) and the fine search (frc = 6): 5 mA drives VOUT
    // to the rail on R0; three frames, each with its DONE at the frame's end,
    // CODE = R0 and half low.
    for (int f = 6; f < 8; f++) begin
      bit sh, od, ok;
      integer n0, novr, nlate;
      read_mode(f[2:0], 2'b00, 5e-3, c, v, sh, od);
      ok = (c === 5'b00001) && !half_read && od;
      n0 = done_falls;
      novr = 0;
      nlate = 0;
      fork
        begin wait (done_falls == n0 + 3); end
        forever begin
          @(posedge lclk);
          if (ovr === 1'b1) novr++;
          #1 if (rs !== 10'd1) ok = 0;
        end
        forever begin
          @(negedge done);
          #0 if (code_at_done !== 5'b00001 || half_at_done !== 1'b0) ok = 0;
          if (t_done_fall - t_done_prev < flen_of(f[2:0]) * TCLK - 1) nlate++;
        end
      join_any
      disable fork;
      check(ok && novr >= 20 && nlate == 0, $sformatf("search_r0_ovr_no_restart_frc%0d", f),
            $sformatf("code=%b half=%b sel=%b, OVR high at %0d lclk edges, %0d short frames",
                      c, half_read, sel, novr, nlate));
    end

    // The fine search (frc = 6) at currents that freeze on each decade with
    // CMPF high (R_k) and low (R_kh), R4's last decision included with CMP
    // low (20 nA), CMP high and CMPF low (63 nA) and CMPF high (80, 190 nA):
    // the range, half and code, at most five decisions (the half move part
    // of the freezing one, no other move), one DONE, at the end of the fine
    // frame (FINE_CYCLES cycles after cycle 1 began), VOUT in 0.30 to 1.0 V.
    // Four currents a decade, each away from the stand-in's VTHR and VTHF
    // edges: the first two end on R_k, the last two on R_kh.
    begin
      read_mode(3'd6, 2'b00, 2e-3, c, v, sh0, od0);
      foreach (fine_currents[j]) begin
        logic h;
        logic [9:0] e;
        realtime tf;
        e = 10'b1 << ((j / 4) + (((j % 4) >= 2) ? 5 : 0));
        frame_n(fine_currents[j], FINE, c, h, v, d, nd);   // settles the search
        frame_n(fine_currents[j], FINE, c, h, v, d, nd);
        tf = t_done_fall - t_cycle1;
        check({h, c} === codeh_of(e) && e === expect_fine(fine_currents[j]) && d <= 5 &&
              bad_moves == 0 && nd == 1 && tf >= FINE * TCLK - 100 && tf <= FINE * TCLK &&
              v >= 0.30 && v <= 1.0,
              $sformatf("fine_%g", fine_currents[j]),
              $sformatf("i=%g half=%b code=%b expected %b decisions=%0d other moves=%0d dones=%0d DONE fell %.0f ns after cycle 1 vout=%.3f",
                        fine_currents[j], h, c, codeh_of(e), d, bad_moves, nd, tf, v));
      end
    end

    // CODE and half are held through the next fine frame until its last
    // cycle: R2h at 3 uA, then 630 uA from cycle 1 of the next frame.
    begin
      logic h;
      frame_n(3e-6, FINE, c, h, v, d, nd);
      frame_n(3e-6, FINE, c, h, v, d, nd);
      iin = 630e-6;
      to_cycle1();
      repeat (FINE - 3) @(posedge lclk);
      #1;
      check(code === 5'b00100 && half === 1'b1 && h === 1'b1, "fine_code_half_held_a_frame",
            $sformatf("code=%b half=%b (the frame before: half=%b)", code, half, h));
    end

    // OVR on every R_kh in the fine search, and on a plain R2 and R4,
    // restarts the frame (PC-5): settled on the range (300 uA / 10^k for
    // R_kh, 63 nA for R4h; 10 uA for R2, 190 nA for R4), 2 mA from phase 1
    // of the cycle after the freezing decision; the next lclk after that
    // cycle's strobe is cycle 1 on R0, no DONE between the step and it, and
    // the next DONE reads R0 with half low (2 mA on R0 is above VTHF).
    for (int r = 0; r < 7; r++) begin
      integer k, n0;
      logic h, hr;
      real i0;
      bit ok;
      string why, nm;
      k = (r < 5) ? r : ((r == 5) ? 2 : 4);
      hr = (r < 5);
      i0 = (r == 4) ? 63e-9 : ((r == 5) ? 10e-6 : ((r == 6) ? 190e-9 : 300e-6 / (10.0 ** k)));
      nm = $sformatf("fine_ovr_r%0d%s_restarts", k, hr ? "h" : "");
      frame_n(i0, FINE, c, h, v, d, nd);
      frame_n(i0, FINE, c, h, v, d, nd);
      ok = ({h, c} === codeh_of(rs_of(hr, k[2:0])));
      why = ok ? "" : $sformatf(" premise: half=%b code=%b;", h, c);
      to_cycle1();
      repeat (k + 2) @(posedge lclk);      // cycle k + 3
      #700;
      if (rs !== rs_of(hr, k[2:0])) begin
        ok = 0;
        why = {why, $sformatf(" premise: selh=%b sel=%b in cycle %0d;", selh, sel, k + 3)};
      end
      n0 = done_falls;
      iin = 2e-3;
      @(posedge clk);
      @(posedge lclk);
      #1;
      if (dut.cyc !== 4'd0 || rs !== 10'd1 || done_falls != n0) begin
        ok = 0;
        why = {why, $sformatf(" at the lclk after OVR: cyc=%0d selh=%b sel=%b, %0d DONEs;",
                              dut.cyc, selh, sel, done_falls - n0)};
      end
      wait (done_falls == n0 + 1);
      if (code_at_done !== 5'b00001 || half_at_done !== 1'b0 ||
          t_done_fall < t_cycle1 + FINE * TCLK - 100) begin
        ok = 0;
        why = {why, $sformatf(" next DONE: half=%b code=%b;", half_at_done, code_at_done)};
      end
      check(ok, nm, why);
    end

    // A load step on R0h in phase 1 of the fine frame's last cycle (PC-5):
    // its DONE carries half and VOUT above VOVR, which the host's rule 2
    // ("CODE above R0, or half, with VOUT above VOVR") discards; the next
    // frame reads R0.
    begin
      logic h;
      frame_n(300e-6, FINE, c, h, v, d, nd);
      frame_n(300e-6, FINE, c, h, v, d, nd);
      to_cycle1();
      repeat (FINE - 1) @(posedge lclk);   // the last cycle, phase 1
      iin = 2e-3;
      @(negedge done);
      #1;
      check(code_at_done === 5'b00001 && half_at_done === 1'b1 && vout_at_done > VOVR,
            "fine_last_cycle_step_r0h_marked_by_rule",
            $sformatf("half=%b code=%b vout=%.3f (host discards: half with VOUT above VOVR)",
                      half_at_done, code_at_done, vout_at_done));
      frame_n(2e-3, FINE, c, h, v, d, nd);
      check(c === 5'b00001 && h === 1'b0 && nd == 1, "fine_last_cycle_step_next_frame",
            $sformatf("half=%b code=%b", h, c));
    end

    // frc3 is ignored with frc = 5..7: the searches with frc3 high read as
    // with it low, with no steering.
    for (int f = 5; f < 8; f++) begin
      real i, ve;
      bit sh, od;
      logic [9:0] e;
      i = (f == 6) ? 600e-9 : 60e-6;
      read_mode3(1'b1, f[2:0], 2'b01, i, c, v, sh, od);
      e = expect_rs(1'b0, f[2:0], i);
      ve = vout_of(i, rng_of(e));
      check({half_read, c} === codeh_of(e) && od && {toin, topin, dsel} === 8'b0 && close(v, ve),
            $sformatf("search_frc%0d_frc3_ignored", f),
            $sformatf("i=%g half=%b code=%b expected %b toin=%b topin=%b dsel=%b vout=%.4f expected %.4f",
                      i, half_read, c, codeh_of(e), toin, topin, dsel, v, ve));
    end

    // Forced R0h..R4h (frc3 = 1, frc = k) with each test mode, from the
    // decade search: CODE = k with half high, selh[k] through the whole
    // frame, one DONE, the test decade k + 1 (PC-3; dsel[5] = 10 nA for R4h),
    // the steering, and VOUT with I_(k+1) in it only for tm = 01. The sense
    // current is off with tm = 01; otherwise 63 nA, and 100 nA on R4h (where
    // the fine search would pick R4; VOUT 0.88 V, under VOVR).
    for (int k = 0; k < 5; k++)
      for (int t = 0; t < 4; t++) begin
        real i, ve;
        bit sh, od;
        logic [9:0] e;
        logic [5:0] de;
        i = (t == 1) ? 0.0 : ((k == 4) ? 100e-9 : 63e-9);
        read_mode(3'd7, 2'b00, 63e-9, c, v, sh, od);
        read_mode3(1'b1, k[2:0], t[1:0], i, c, v, sh, od);
        e = rs_of(1'b1, k[2:0]);
        de = 6'b000001 << (k + 1);
        ve = vout_of(i + ((t == 1) ? itest_of(de) : 0.0), k + 5);
        check({half_read, c} === codeh_of(e) && sh && od && rs === e && dsel === de &&
              toin === (t == 1) && topin === (t == 2) && close(v, ve),
              $sformatf("forced_r%0dh_tm%0d%0d", k, t / 2, t % 2),
              $sformatf("half=%b code=%b selh=%b sel=%b held=%b one_done=%b dsel=%b toin=%b topin=%b vout=%.4f expected %.4f",
                        half_read, c, selh, sel, sh, od, dsel, toin, topin, v, ve));
      end

    // The trip of a forced R_kh frame (PC-4), R0h included: R0h..R4h with
    // tm = 00, 01 and 10, a load step to 2 mA in each cycle 1..8 of a frame,
    // from the range's trim current I_(k+1); after each trip a tm change,
    // then {frc3, frc} changes to the next R_kh (the release; its first DONE
    // is that case's premise). After R4h the release goes to the fine search
    // or to forced R0 (plain: OVR ignored) with the load still at 2 mA.
    begin
      logic [1:0] tms[3];
      integer idx, g;
      tms = '{2'b00, 2'b01, 2'b10};
      idx = 0;
      g = 0;
      for (int n = 1; n <= 8; n++)
        for (int ti = 0; ti < 3; ti++) begin
          bit sh, od;
          read_mode3(1'b1, 3'd0, tms[ti], itest_of(6'b000010), c, v, sh, od);
          for (int k = 0; k <= 4; k++) begin
            logic [1:0] t2;
            integer cy, ph, fb;
            logic hb;
            string nm;
            t2 = (tms[ti] == 2'b01) ? 2'b00 : 2'b01;
            trip_case(k, 1'b1, tms[ti], n, t2, 1 + (idx % 2));
            cy = 1 + (idx % 8);
            ph = 1 + ((idx / 8) % 2);
            fb = (k < 4) ? k + 1 : ((g % 2 == 0) ? 6 : 0);
            hb = (k < 4);
            if (fb == 6)      nm = "fine";
            else if (k == 4)  nm = "r0";
            else              nm = $sformatf("r%0dh", fb);
            nm = $sformatf("trip_release_r%0dh_tm%0d%0d_step%0d_to_%s_c%0dp%0d", k,
                           tms[ti][1], tms[ti][0], n, nm, cy, ph);
            release_case3(nm, hb, fb[2:0], tms[ti],
                          (k < 4) ? itest_of(6'b000001 << (fb + 1)) : 2e-3, cy, ph);
            idx++;
          end
          g++;
        end
    end

    // OVR at the lclk where a synchronised pin change acts, on forced R_kh:
    // a tm change on R2h (the trip wins), a frc3 change R2h -> R2 and R1 ->
    // R1h (the change wins, the new range trips at the next lclk).
    trip_with_change3(2, 1'b1, 3'd2, 1'b1, 2'b01);
    trip_with_change3(2, 1'b1, 3'd2, 1'b0, 2'b00);
    trip_with_change3(1, 1'b0, 3'd1, 1'b1, 2'b00);

    // en low in a fine frame on R2h and on a forced R3h with the test
    // current into iin: sel R0, selh, half, CODE, DONE and the steering all
    // low at once; released with the pins still forced to R3h, the first
    // frame runs R3h with test decade 4 after the two release flops.
    begin
      logic h;
      bit sh, od, ok;
      integer n0;
      string why;
      read_mode(3'd6, 2'b00, 3e-6, c, v, sh, od);
      to_cycle1();
      repeat (6) @(posedge lclk);
      #500 en = 0;
      #1;
      check(rs === 10'd1 && half === 1'b0 && code === 5'b0 && done === 1'b0 && half_read === 1'b1,
            "en_low_fine", $sformatf("selh=%b sel=%b half=%b code=%b (read before: half=%b)",
                                     selh, sel, half, code, half_read));
      repeat (2) @(posedge clk);
      #1000 en = 1;
      read_mode3(1'b1, 3'd3, 2'b01, 0.0, c, v, sh, od);
      to_cycle1();
      repeat (3) @(posedge lclk);
      #500 en = 0;
      #1;
      ok = (rs === 10'd1 && half === 1'b0 && code === 5'b0 && {toin, topin, dsel} === 8'b0);
      why = $sformatf("en low: selh=%b sel=%b half=%b code=%b toin=%b dsel=%b;",
                      selh, sel, half, code, toin, dsel);
      check(ok, "en_low_forced_half", why);
      repeat (3) @(posedge clk);
      #1000 en = 1;
      ok = 1;
      repeat (2) begin
        @(posedge lclk);
        #1 if (rs !== 10'd1 || {toin, topin, dsel} !== 8'b0) ok = 0;
      end
      @(posedge lclk);
      #1 if (rs !== rs_of(1'b1, 3'd3) || {toin, topin, dsel} !== steer_of(1'b1, 3'd3, 2'b01)) ok = 0;
      n0 = done_falls;
      wait (done_falls == n0 + 1);
      check(ok && code_at_done === 5'b01000 && half_at_done === 1'b1 &&
            close(vout_at_done, vout_of(itest_of(6'b010000), 8)), "release_forced_half",
            $sformatf("first DONE half=%b code=%b vout=%.4f, release order %s", half_at_done,
                      code_at_done, vout_at_done, ok ? "right" : "wrong"));
    end

    // Mode changes at each phase of each cycle of a frame, between the
    // decade search, the fine search and forced R_k / R_kh frames: a frame
    // in the fine search is changed at each of its FINE_CYCLES cycles.
    for (int cy = 1; cy <= FINE; cy++)
      for (int ph = 1; ph <= 2; ph++) begin
        if (cy <= 8) begin
          change_case3($sformatf("decade_to_fine_c%0dp%0d", cy, ph),
                       1'b0, 3'd7, 2'b00, 1'b0, 3'd6, 2'b00, cy, ph, 400e-9);
          change_case3($sformatf("forced_half_to_fine_c%0dp%0d", cy, ph),
                       1'b1, 3'd3, 2'b10, 1'b0, 3'd6, 2'b10, cy, ph, 400e-9);
          change_case3($sformatf("frc3_on_forced_c%0dp%0d", cy, ph),
                       1'b0, 3'd2, 2'b01, 1'b1, 3'd2, 2'b01, cy, ph, 400e-9);
          change_case3($sformatf("frc3_off_forced_c%0dp%0d", cy, ph),
                       1'b1, 3'd4, 2'b01, 1'b0, 3'd4, 2'b01, cy, ph, 63e-9);
          change_case3($sformatf("frc3_on_search_c%0dp%0d", cy, ph),
                       1'b0, 3'd7, 2'b00, 1'b1, 3'd7, 2'b00, cy, ph, 400e-9);
        end
        change_case3($sformatf("fine_to_decade_c%0dp%0d", cy, ph),
                     1'b0, 3'd6, 2'b00, 1'b0, 3'd5, 2'b00, cy, ph, 400e-9);
        change_case3($sformatf("fine_to_forced_half_c%0dp%0d", cy, ph),
                     1'b0, 3'd6, 2'b01, 1'b1, 3'd1, 2'b01, cy, ph, 400e-9);
        change_case3($sformatf("fine_tm_c%0dp%0d", cy, ph),
                     1'b0, 3'd6, 2'b01, 1'b0, 3'd6, 2'b10, cy, ph, 63e-9);
      end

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
        check(c === ce && half_read === 1'b0 && sh && od && rs === {5'b0, ce} &&
              dsel === {1'b0, ce} &&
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
            trip_case(k, 1'b0, tms[ti], n, t2, 1 + (idx % 2));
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
          #1 if (rs !== 10'd1 || {toin, topin, dsel} !== steer_of(1'b0, 3'd0, t[1:0])) ok = 0;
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
      ok = (rs === 10'd1) && ({toin, topin, dsel} === 8'b0);
      why = $sformatf("tripped: sel=%b toin=%b dsel=%b;", sel, toin, dsel);
      #500 en = 0;
      tb_trip = 0;
      #1;
      if (rs !== 10'd1 || done !== 0 || code !== 5'b0 || {toin, topin, dsel} !== 8'b0) begin
        ok = 0;
        why = {why, $sformatf(" en low: sel=%b code=%b toin=%b dsel=%b;", sel, code, toin, dsel)};
      end
      iin = itest_of(5'b01000);
      repeat (3) @(posedge clk);
      #1000 en = 1;
      repeat (2) begin
        @(posedge lclk);
        #1 if (rs !== 10'd1 || {toin, topin, dsel} !== 8'b0) ok = 0;
      end
      @(posedge lclk);
      #1 if (rs !== 10'b01000 || {toin, topin, dsel} !== steer_of(1'b0, 3'd3, 2'b01)) begin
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
    // range with its test current on: the searched code (and half in the
    // fine search, frc = 6), no steering, and at most five decisions.
    for (int f = 5; f < 8; f++)
      for (int t = 0; t < 4; t++) begin
        real i, ve;
        bit sh, od;
        logic [9:0] ce;
        i = currents[(4 * f + 3 * t) % 15];
        read_mode(3'd2, 2'b01, 0.0, c, v, sh, od);
        read_mode(f[2:0], t[1:0], i, c, v, sh, od);
        ce = expect_rs(1'b0, f[2:0], i);
        ve = vout_of(i, rng_of(ce));
        check({half_read, c} === codeh_of(ce) && od && {toin, topin, dsel} === 8'b0 &&
              v >= ve - 1e-9 && v <= ve + 1e-9,
              $sformatf("search_frc%0d_tm%0d%0d", f, t / 2, t % 2),
              $sformatf("i=%g half=%b code=%b expected %b toin=%b topin=%b dsel=%b vout=%.4f expected %.4f",
                        i, half_read, c, codeh_of(ce), toin, topin, dsel, v, ve));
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
    check(rs == 10'd1 && done == 0 && code == 5'b0, "en_low_mid_frame",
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
    check(rs === 10'd1 && done === 0 && code === 5'b0 && {toin, topin, dsel} === 8'b0,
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
        #1 if (rs !== 10'd1 || {toin, topin, dsel} !== 8'b0) ok = 0;
      end
      @(posedge lclk);
      #1 if (rs !== 10'b01000 || {toin, topin, dsel} !== steer_of(1'b0, 3'd3, 2'b10)) ok = 0;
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
    check(not_one_range == 0, "one_range_line", $sformatf("%0d times", not_one_range));
    $display("%0d passed, %0d failed", npass, nfail);
    $finish;
  end

  initial begin
    #2000ms;
    $display("FAIL timeout: no end of the bench; the last check made was %s", last_check);
    $display("%0d passed, %0d failed", npass, nfail + 1);
    $finish;
  end
endmodule
