// sukdecade range-search logic.
//
// One conversion is a frame of 8 cycles of clk (4 us each). lclk is clk
// delayed by clkgen (rises >= 50 ns after clk, once both comparators have
// strobed the VOUT of the phase 2 just ended; falls after p1e has fallen).
// Cycle 1 selects R0. The decision at the start of cycle n+1 judges the range
// of cycle n: CMP low (VOUT below VTHR) on a range below R4 selects the next
// resistor, anything else freezes the range (1 to 5 decisions). OVR high on a
// range above R0 returns to R0 and restarts the frame. DONE is high in phase 2
// of cycle 8 (clk and lclk both low) when the range is final; the host samples
// VOUT and CODE at DONE falling (clk rising). CODE is registered at the start
// of cycle 8, before DONE rises, and held until the next frame's cycle 8.
//
// Forced range: frc = 0..4 forces R0..R4 for the whole frame (no decisions);
// the frame is the same, DONE in phase 2 of cycle 8 with CODE = the forced
// range. frc = 5..7 is the automatic search. The test decade dsel is the
// forced range. Test mode acts only with a forced range: tm = 01 steers the
// test current into iin (toin), tm = 10 to the itest pin (topin), 00 and 11
// steer it nowhere; with frc = 5..7 or en = 0, toin, topin and dsel are low.
//
// Trip (PC-4): OVR in a forced frame on a range above R0 (the load has
// stepped up while the host refreshes a range's gain) selects R0, turns the
// test source off (toin, topin and dsel low) and holds DONE low, frame after
// frame, until the synchronised frc changes: a change of tm alone does not
// release it, so a host that alternates tm = 00 and 01 on a range gets no
// DONE once the load has left it. The trip is judged before a frame's start:
// an OVR at the lclk that ends a forced frame's cycle 8, or at the lclk where
// a synchronised tm change would restart the frame, trips it there (else the
// range would stay on for another cycle at full load); a synchronised frc
// change at that lclk wins, and its new range trips on its own sample. The
// tester's own readings (V1_k <= 0.62 V) never trip it. On a forced R0 OVR
// is ignored: there is no lower range.
//
// tm and frc pass two-flop synchronisers on lclk. A change of their
// synchronised value restarts the frame at once: cycle 1 on the new range
// and steering, DONE low until that frame's cycle 8. A pin change reaches the
// logic at the third lclk after it, so at most one DONE of the old mode can
// follow it; every later DONE is of a frame wholly in the new mode, whose
// VOUT was sampled after the change (DR-3: the trim takes the second DONE
// after each change).
//
// en = 0 clears every flop at once (R0 on, test source off, DONE low, CODE
// zero, the synchronisers on the automatic search with tm = 00); its release
// passes two lclk flops, and the first lclk after that starts cycle 1 in the
// mode on the pins then.
// Time unit and precision 10 ns: ngspice's Icarus shim takes the simulation
// precision as its tick, and reports an error when the analog solver steps
// back by more than one tick after the logic has moved on (it does, by up to
// a 10 ns step, when it rejects a step after a logic event). The logic has no
// delays, so the tick only quantises when its outputs move: by at most one
// tick after lclk, far inside the 50 ns before p1e.
`timescale 10ns / 10ns
module ctrl (
    input  logic       lclk,   // logic clock, from clkgen
    input  logic       clk,    // phase clock: high = phase 1
    input  logic       en,     // 0: clear at once
    input  logic [1:0] tm,     // test mode: 01 into iin, 10 to itest
    input  logic [2:0] frc,    // forced range: 0..4 force R0..R4, 5..7 search
    input  logic       cmp,    // VOUT above VTHR at the last strobe
    input  logic       ovr,    // VOUT above VOVR at the last strobe
    output logic [4:0] sel,    // one-hot range to the bank, sel[0] = R0
    output logic [4:0] code,   // one-hot final range of the last conversion
    output logic       done,   // high in phase 2 of cycle 8 when final
    output logic       toin,   // test current into iin
    output logic       topin,  // test current to the itest pin
    output logic [4:0] dsel    // test decade, one-hot: the forced range
);
  // en release: two flops, both cleared at once by en = 0.
  logic en_s1, rst_n;
  always_ff @(posedge lclk or negedge en)
    if (!en) {rst_n, en_s1} <= 2'b00;
    else     {rst_n, en_s1} <= {en_s1, 1'b1};

  // tm and frc: two-flop synchronisers, cleared by en to the automatic
  // search with no test current.
  logic [1:0] tm_s1, tm_s2;
  logic [2:0] frc_s1, frc_s2;
  always_ff @(posedge lclk or negedge en)
    if (!en) {tm_s2, tm_s1, frc_s2, frc_s1} <= {2'b00, 2'b00, 3'd7, 3'd7};
    else     {tm_s2, tm_s1, frc_s2, frc_s1} <= {tm_s1, tm, frc_s1, frc};

  logic       run;     // a frame is running (cycle 1 has started)
  logic [2:0] cyc;     // cycle of the frame, 0..7 for cycles 1..8
  logic [2:0] rng;     // range 0..4
  logic       frozen;  // the range is final
  logic       done_q;  // the result of this frame is valid
  logic       trip;    // OVR tripped a forced frame: R0, no DONE, no test
                       //   current, until frc changes
  logic [1:0] tm_q;    // the mode of this frame: tm and frc as synchronised
  logic [2:0] frc_q;   //   at its cycle 1

  logic new_mode, frc_new, forced;
  // a change of tm alone, while tripped, only follows the pin (tm_q): the
  // trip holds until frc changes
  assign new_mode = (frc_s2 != frc_q) || (!trip && (tm_s2 != tm_q));
  assign frc_new  = (frc_s2 <= 3'd4);  // the synchronised frc forces a range
  assign forced   = (frc_q <= 3'd4);   // this frame's range is forced

  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) begin
      run    <= 1'b0;
      cyc    <= 3'd0;
      rng    <= 3'd0;
      frozen <= 1'b0;
      done_q <= 1'b0;
      code   <= 5'b00000;
      tm_q   <= 2'b00;
      frc_q  <= 3'd7;
      trip   <= 1'b0;
    end else if (trip) begin
      // tripped: frames go on, on R0 with no DONE, until frc changes
      cyc  <= cyc + 3'd1;
      tm_q <= tm_s2;
      if (new_mode) begin
        run    <= 1'b1;
        cyc    <= 3'd0;
        rng    <= frc_new ? frc_s2 : 3'd0;
        frozen <= frc_new;
        done_q <= 1'b0;
        frc_q  <= frc_s2;
        trip   <= 1'b0;
      end
    end else if (ovr && rng != 3'd0 && forced && frc_s2 == frc_q) begin
      // overrange in a forced frame above R0, at any lclk of the frame, its
      // end and a tm change included: trip (PC-4)
      cyc    <= 3'd0;
      rng    <= 3'd0;
      frozen <= 1'b1;
      done_q <= 1'b0;
      trip   <= 1'b1;
    end else if (!run || cyc == 3'd7 || new_mode) begin
      // cycle 1 of a frame, at the end of the last one or at once on a new
      // mode: R0 and a new search, or the forced range, frozen from the start
      run    <= 1'b1;
      cyc    <= 3'd0;
      rng    <= frc_new ? frc_s2 : 3'd0;
      frozen <= frc_new;
      done_q <= 1'b0;
      tm_q   <= tm_s2;
      frc_q  <= frc_s2;
    end else if (ovr && rng != 3'd0 && !forced) begin
      // overrange on a range above R0: back to R0, the frame restarts
      cyc    <= 3'd0;
      rng    <= 3'd0;
      frozen <= 1'b0;
      done_q <= 1'b0;
    end else begin
      cyc <= cyc + 3'd1;
      if (!frozen) begin
        if (!cmp && rng < 3'd4) rng <= rng + 3'd1;
        else                    frozen <= 1'b1;
      end
      if (cyc == 3'd6) begin
        // entering cycle 8: the fifth decision, at the start of cycle 6, froze
        // the range at the latest, so it is final here (a forced range is
        // frozen from cycle 1)
        done_q <= frozen;
        code   <= sel;
      end else begin
        done_q <= 1'b0;
      end
    end
  end

  // Steering only with a forced range, untripped; tm_q, frc_q and trip are
  // cleared with en.
  assign sel   = 5'b00001 << rng;
  assign done  = done_q & ~clk & ~lclk;
  assign toin  = forced & ~trip & (tm_q == 2'b01);
  assign topin = forced & ~trip & (tm_q == 2'b10);
  assign dsel  = (forced & ~trip) ? sel : 5'b00000;
endmodule
