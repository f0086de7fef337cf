// sukdecade range-search logic.
//
// Ten ranges: the decade resistors R0..R4 (sel) and the half-decade
// resistors R0h..R4h (selh), R_kh = sqrt(10) R_k above R_k. Exactly one of
// the ten lines sel | selh is high at any time. CODE is the decade one-hot
// (R_k and R_kh both give code[k]) and half tells the two apart.
//
// One conversion is a frame of cycles of clk (4 us each): 8 in the decade
// search and in a forced frame, FINE_CYCLES in the fine search. lclk is clk
// delayed by clkgen (rises >= 50 ns after clk, once the three comparators
// have strobed the VOUT of the phase 2 just ended; falls after p1e has
// fallen). Cycle 1 selects R0. The decision at the start of cycle n+1 judges
// the range of cycle n: CMP low (VOUT below VTHR) on a range below R4 selects
// the next resistor, anything else freezes the range (1 to 5 decisions; the
// fifth, at the start of cycle 6, is on R4 and freezes it). OVR high on any
// range but plain R0 (R_k above R0, and every R_kh, R0h included: PC-5)
// returns to R0 and restarts the frame, in both searches. DONE is high in
// phase 2 of the frame's last cycle (clk and lclk both low) when the range is
// final; the host samples VOUT, CODE and half at DONE falling (clk rising).
// CODE and half are registered at the start of the last cycle, before DONE
// rises, and held until the next frame's last cycle.
//
// Search modes: frc = 5 and 7 are the decade search; frc = 6 is the fine
// search (frc3 is ignored with frc = 5..7). The fine search takes the same
// decisions; the one that freezes the range (CMP high on R_k, k < 4, or the
// decision on R4) also reads CMPF (VOUT above VTHF at the same strobe): CMPF
// low selects R_kh for the rest of the frame at that lclk, CMPF high keeps
// R_k. The half move is part of the freezing decision: still at most 5. Its
// frame is FINE_CYCLES long (9..16), DONE in phase 2 of cycle FINE_CYCLES,
// CODE and half registered at its start; the range is final from cycle 6.
//
// Forced range: frc = 0..4 with frc3 = 0 forces R0..R4, with frc3 = 1
// R0h..R4h, for the whole frame (no decisions); the frame is 8 cycles, DONE
// in phase 2 of cycle 8 with CODE = the forced decade and half = frc3. The
// test decade dsel (one-hot, dsel[0] = 1 mA .. dsel[5] = 10 nA) is the forced
// decade k for R_k, and k+1 for R_kh (PC-3: R_kh is trimmed with the next
// decade's smaller current I_(k+1)). Test mode acts only with a forced range:
// tm = 01 steers the test current into iin (toin), tm = 10 to the itest pin
// (topin), 00 and 11 steer it nowhere; with frc = 5..7 or en = 0, toin,
// topin and dsel are low.
//
// Trip (PC-4): OVR in a forced frame on any range but plain R0 (R1..R4 and
// R0h..R4h; the load has stepped up while the host refreshes a range's gain)
// selects R0, turns the test source off (toin, topin and dsel low) and holds
// DONE low, frame after frame (8 cycles each), until the synchronised
// {frc3, frc} changes: a change of tm alone does not release it, so a host
// that alternates tm = 00 and 01 on a range gets no DONE once the load has
// left it. The trip is judged before a frame's start: an OVR at the lclk
// that ends a forced frame's cycle 8, or at the lclk where a synchronised tm
// change would restart the frame, trips it there (else the range would stay
// on for another cycle at full load); a synchronised {frc3, frc} change at
// that lclk wins, and its new range trips on its own sample. The tester's
// own readings (V1_k <= 0.62 V) never trip it. On a forced R0 OVR is
// ignored: there is no lower range.
//
// tm, frc and frc3 pass two-flop synchronisers on lclk. A change of their
// synchronised value (tm, or {frc3, frc}: any change of frc3, with frc = 5..7
// too) restarts the frame at once: cycle 1 on the new range and steering,
// DONE low until that frame's last cycle. A pin change reaches the logic at
// the third lclk after it, so at most one DONE of the old mode can follow
// it; every later DONE is of a frame wholly in the new mode, whose VOUT was
// sampled after the change (DR-3: the trim takes the second DONE after each
// change).
//
// en = 0 clears every flop at once (R0 on, selh low, test source off, DONE
// low, CODE zero, half low, the synchronisers on the decade search with
// frc3 = 0 and tm = 00); its release passes two lclk flops, and the first
// lclk after that starts cycle 1 in the mode on the pins then.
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
    input  logic [2:0] frc,    // 0..4 force a range, 5, 7 decade search, 6 fine
    input  logic       frc3,   // with frc = 0..4: force R_kh instead of R_k
    input  logic       cmp,    // VOUT above VTHR at the last strobe
    input  logic       cmpf,   // VOUT above VTHF at the last strobe
    input  logic       ovr,    // VOUT above VOVR at the last strobe
    output logic [4:0] sel,    // one-hot decade range to the bank, sel[0] = R0
    output logic [4:0] selh,   // one-hot half-decade range, selh[0] = R0h
    output logic [4:0] code,   // one-hot decade of the last conversion
    output logic       half,   // the last conversion's range was R_kh
    output logic       done,   // high in phase 2 of the last cycle when final
    output logic       toin,   // test current into iin
    output logic       topin,  // test current to the itest pin
    output logic [5:0] dsel    // test decade, one-hot: k for R_k, k+1 for R_kh
);
  // Cycles of a fine frame (9..16): the settling of R4h || 1 Mohm on the
  // input node before the sample that DONE marks. R4h comes on at the start
  // of cycle 6 at the latest; the error then shrinks ~4x a cycle (r = 0.23
  // at ss_hot, 63 nA: conv_fine's settle_r), leaving 0.014% at the sample of
  // cycle 11 (0.058% with 10, 0.003% with 12; conv_fine's settle_pct).
  localparam int FINE_CYCLES = 11;
  localparam logic [3:0] LAST_DECADE = 4'd7;                  // cycle 8
  localparam logic [3:0] LAST_FINE   = 4'(FINE_CYCLES - 1);   // cycle FINE_CYCLES

  // en release: two flops, both cleared at once by en = 0.
  logic en_s1, rst_n;
  always_ff @(posedge lclk or negedge en)
    if (!en) {rst_n, en_s1} <= 2'b00;
    else     {rst_n, en_s1} <= {en_s1, 1'b1};

  // tm, frc and frc3: two-flop synchronisers, cleared by en to the decade
  // search with no test current.
  logic [1:0] tm_s1, tm_s2;
  logic [3:0] frc_s1, frc_s2;  // {frc3, frc}
  always_ff @(posedge lclk or negedge en)
    if (!en) {tm_s2, tm_s1, frc_s2, frc_s1} <= {2'b00, 2'b00, 4'd7, 4'd7};
    else     {tm_s2, tm_s1, frc_s2, frc_s1} <= {tm_s1, tm, frc_s1, frc3, frc};

  logic       run;     // a frame is running (cycle 1 has started)
  logic [3:0] cyc;     // cycle of the frame, 0..last for cycles 1..last+1
  logic [2:0] rng;     // decade 0..4
  logic       hrng;    // the range is R_kh (rng = k)
  logic       frozen;  // the range is final
  logic       done_q;  // the result of this frame is valid
  logic       trip;    // OVR tripped a forced frame: R0, no DONE, no test
                       //   current, until {frc3, frc} changes
  logic [1:0] tm_q;    // the mode of this frame: tm and {frc3, frc} as
  logic [3:0] frc_q;   //   synchronised at its cycle 1

  logic new_mode, frc_new, forced, fine, above_r0;
  logic [3:0] last;
  // a change of tm alone, while tripped, only follows the pin (tm_q): the
  // trip holds until {frc3, frc} changes
  assign new_mode = (frc_s2 != frc_q) || (!trip && (tm_s2 != tm_q));
  assign frc_new  = (frc_s2[2:0] <= 3'd4);  // the synchronised frc forces a range
  assign forced   = (frc_q[2:0] <= 3'd4);   // this frame's range is forced
  assign fine     = (frc_q[2:0] == 3'd6);   // this frame is the fine search
  assign last     = fine ? LAST_FINE : LAST_DECADE;
  assign above_r0 = (rng != 3'd0) || hrng;  // any range but plain R0

  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) begin
      run    <= 1'b0;
      cyc    <= 4'd0;
      rng    <= 3'd0;
      hrng   <= 1'b0;
      frozen <= 1'b0;
      done_q <= 1'b0;
      code   <= 5'b00000;
      half   <= 1'b0;
      tm_q   <= 2'b00;
      frc_q  <= 4'd7;
      trip   <= 1'b0;
    end else if (trip) begin
      // tripped: 8-cycle frames go on, on R0 with no DONE, until {frc3, frc}
      // changes
      cyc  <= (cyc == LAST_DECADE) ? 4'd0 : cyc + 4'd1;
      tm_q <= tm_s2;
      if (new_mode) begin
        run    <= 1'b1;
        cyc    <= 4'd0;
        rng    <= frc_new ? frc_s2[2:0] : 3'd0;
        hrng   <= frc_new & frc_s2[3];
        frozen <= frc_new;
        done_q <= 1'b0;
        frc_q  <= frc_s2;
        trip   <= 1'b0;
      end
    end else if (ovr && above_r0 && forced && frc_s2 == frc_q) begin
      // overrange in a forced frame on any range but plain R0, at any lclk
      // of the frame, its end and a tm change included: trip (PC-4)
      cyc    <= 4'd0;
      rng    <= 3'd0;
      hrng   <= 1'b0;
      frozen <= 1'b1;
      done_q <= 1'b0;
      trip   <= 1'b1;
    end else if (!run || cyc == last || new_mode) begin
      // cycle 1 of a frame, at the end of the last one or at once on a new
      // mode: R0 and a new search, or the forced range, frozen from the start
      run    <= 1'b1;
      cyc    <= 4'd0;
      rng    <= frc_new ? frc_s2[2:0] : 3'd0;
      hrng   <= frc_new & frc_s2[3];
      frozen <= frc_new;
      done_q <= 1'b0;
      tm_q   <= tm_s2;
      frc_q  <= frc_s2;
    end else if (ovr && above_r0 && !forced) begin
      // overrange on any range but plain R0 (R0h included, PC-5): back to
      // R0, the frame restarts
      cyc    <= 4'd0;
      rng    <= 3'd0;
      hrng   <= 1'b0;
      frozen <= 1'b0;
      done_q <= 1'b0;
    end else begin
      cyc <= cyc + 4'd1;
      if (!frozen) begin
        if (!cmp && rng < 3'd4) rng <= rng + 3'd1;
        else begin
          // the freezing decision; in the fine search it also moves to R_kh
          // when VOUT is below VTHF
          frozen <= 1'b1;
          if (fine && !cmpf) hrng <= 1'b1;
        end
      end
      if (cyc == last - 4'd1) begin
        // entering the last cycle: the fifth decision, at the start of cycle
        // 6, froze the range at the latest, so it is final here (a forced
        // range is frozen from cycle 1)
        done_q <= frozen;
        code   <= 5'b00001 << rng;
        half   <= hrng;
      end else begin
        done_q <= 1'b0;
      end
    end
  end

  // Steering only with a forced range, untripped; tm_q, frc_q and trip are
  // cleared with en. The trip clears rng and hrng, so dsel is then low.
  assign sel   = hrng ? 5'b00000 : (5'b00001 << rng);
  assign selh  = hrng ? (5'b00001 << rng) : 5'b00000;
  assign done  = done_q & ~clk & ~lclk;
  assign toin  = forced & ~trip & (tm_q == 2'b01);
  assign topin = forced & ~trip & (tm_q == 2'b10);
  assign dsel  = (forced & ~trip) ? (6'b000001 << (rng + {2'b00, hrng})) : 6'b000000;
endmodule
