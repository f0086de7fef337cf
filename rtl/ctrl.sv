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
// en = 0 clears every flop at once (R0 on, test source off, DONE low, CODE
// zero); its release passes two lclk flops, and the first lclk after that
// starts cycle 1.
//
// Not built yet: forced range (frc) and test-mode steering (tm); the inputs
// are present and unused, toin, topin and dsel are held low.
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
    /* verilator lint_off UNUSEDSIGNAL */  // tm and frc: not built yet
    input  logic [1:0] tm,     // test mode (not built yet)
    input  logic [2:0] frc,    // forced range (not built yet)
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       cmp,    // VOUT above VTHR at the last strobe
    input  logic       ovr,    // VOUT above VOVR at the last strobe
    output logic [4:0] sel,    // one-hot range to the bank, sel[0] = R0
    output logic [4:0] code,   // one-hot final range of the last conversion
    output logic       done,   // high in phase 2 of cycle 8 when final
    output logic       toin,   // test current into iin (not built yet: 0)
    output logic       topin,  // test current to the itest pin (not built yet: 0)
    output logic [4:0] dsel    // test decade (not built yet: 0)
);
  // en release: two flops, both cleared at once by en = 0.
  logic en_s1, rst_n;
  always_ff @(posedge lclk or negedge en)
    if (!en) {rst_n, en_s1} <= 2'b00;
    else     {rst_n, en_s1} <= {en_s1, 1'b1};

  logic       run;     // a frame is running (cycle 1 has started)
  logic [2:0] cyc;     // cycle of the frame, 0..7 for cycles 1..8
  logic [2:0] rng;     // range 0..4
  logic       frozen;  // the range is final
  logic       done_q;  // the result of this frame is valid

  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) begin
      run    <= 1'b0;
      cyc    <= 3'd0;
      rng    <= 3'd0;
      frozen <= 1'b0;
      done_q <= 1'b0;
      code   <= 5'b00000;
    end else if (!run || cyc == 3'd7) begin
      // cycle 1 of a frame: R0, a new search
      run    <= 1'b1;
      cyc    <= 3'd0;
      rng    <= 3'd0;
      frozen <= 1'b0;
      done_q <= 1'b0;
    end else if (ovr && rng != 3'd0) begin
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
        // the range at the latest, so it is final here
        done_q <= frozen;
        code   <= sel;
      end else begin
        done_q <= 1'b0;
      end
    end
  end

  assign sel   = 5'b00001 << rng;
  assign done  = done_q & ~clk & ~lclk;
  assign toin  = 1'b0;
  assign topin = 1'b0;
  assign dsel  = 5'b00000;
endmodule
