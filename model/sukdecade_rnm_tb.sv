// sukdecade_rnm_tb: runs the real-number model (model/sukdecade_rnm.sv, with
// rtl/ctrl.sv) through a list of jobs, one a line in +jobs=FILE, and prints
// one result line for each (read by benches/model.py and benches/trim.py):
//
// Ranges are numbered 0..9: K = 0..4 the decades R0..R4 (frc = K,
// frc3 = 0), K = 5 + k the half-decade resistor R_kh (frc = k, frc3 = 1).
// RANGE in a result is the one-hot CODE's decade, plus 5 when half is high
// (-1 when CODE is not one-hot).
//
//   conv I       en low for 3 cycles, the sense current I (A), automatic
//                decade search (frc = 7); at DONE falling:
//                "conv I RANGE VOUT V_SAMPLE VIN_MAX"
//   convf I      the same in fine mode (frc = 6, the fine search):
//                "convf I RANGE VOUT V_SAMPLE VIN_MAX"
//   force K I    the same with range K forced (tm = 00):
//                "force I RANGE VOUT V_SAMPLE VIN_MAX"
//   forcet K I   the same with the test current into iin too (tm = 01: a
//                refresh's V1' point; the test decade is the logic's, K for
//                R_K and k+1 for R_kh):
//                "forcet I RANGE VOUT V_SAMPLE VIN_MAX"
//                (force and forcet: "force I nodone" when no DONE comes
//                within 20 cycles: OVR tripped the forced frame)
//   trim K       the tester's sequence on range K, sense current off: range K
//                forced with tm = 00, 10 and 01 in turn, each read at the
//                second DONE after the change (architecture, Trim and
//                reading): "trim K V0 I_PIN V1 VIN_MAX VOUT_MAX", the last
//                two the highest v(iin) and VOUT from the forced range's
//                first frame to the last reading (PC-3), or "trim K nodone"
//                when a step's DONEs do not come within 20 cycles each (OVR
//                tripped the forced frame: the tester rejects the part)
//   avg N        the jobs after it stand for the mean of N frames: each
//                sample's noise is scaled by 1/sqrt(N) (the short form of
//                benches/trim.py; without it, 1): "avg N"
//   convn I N    as conv, then N frames in a row, the automatic search
//                running on: "convn I N RANGE_1 VOUT_1 ... RANGE_N VOUT_N"
//   convfn I N   the same in fine mode: "convfn I N RANGE_1 VOUT_1 ..."
//   trimn K N    as trim, with V0 and V1 each the mean of the VOUT of N
//                frames in a row from the second DONE after the change:
//                "trimn K V0 I_PIN V1 VIN_MAX VOUT_MAX" (convn, convfn and
//                trimn: the long form)
//
// A DONE that does not come within 40 cycles ends the run with exit 1.
`timescale 1ns / 1ps
module sukdecade_rnm_tb;
  real i_sense = 0.0;
  logic clk = 0, en = 0;
  logic [1:0] tm = 2'b00;
  logic [2:0] frc = 3'd7;
  logic frc3 = 1'b0;
  real vout, v_iin, v_hi, v_sample, i_itest;
  logic [4:0] code;
  logic half, done;

  sukdecade_rnm dut (.i_sense(i_sense), .clk(clk), .en(en), .tm(tm), .frc(frc),
                     .frc3(frc3), .vout(vout), .v_iin(v_iin), .v_hi(v_hi),
                     .v_sample(v_sample), .i_itest(i_itest), .code(code),
                     .half(half), .done(done));

  always #2000 clk = ~clk;   // 250 kHz, phase 1 = clk high

  real vin_max = 0.0, vout_max = 0.0;
  logic watch = 0;
  // the node's highest value over each of the model's advances, and VOUT's
  always @(v_hi) if (watch && v_hi > vin_max) vin_max = v_hi;
  always @(vout) if (watch && vout > vout_max) vout_max = vout;

  // the range of the last conversion: CODE's decade, + 5 for R_kh
  function automatic int range_of(input logic [4:0] c, input logic h);
    int k;
    for (k = 0; k < 5; k++) if (c == (5'b1 << k)) return h ? 5 + k : k;
    return -1;
  endfunction

  // force range K (0..9)
  task automatic force_range(input int k);
    frc = (k >= 5) ? k - 5 : k;
    frc3 = (k >= 5);
  endtask

  // the n-th DONE falling edge from now, within 20 cycles each; got = 0 when
  // none came (a forced frame tripped by OVR: R0, DONE low until frc
  // changes), else 1
  logic got;
  task automatic try_done(input int n);
    got = 1'b0;
    fork : t
      begin
        repeat (n) @(negedge done);
        got = 1'b1;
        disable t;
      end
      begin
        repeat (20 * n) @(posedge clk);
        disable t;
      end
    join
  endtask

  // the n-th DONE falling edge from now
  task automatic wait_done(input int n);
    int m;
    m = 0;
    fork : w
      begin
        repeat (n) @(negedge done);
        disable w;
      end
      begin
        repeat (40 * n) @(posedge clk);
        $display("rnm_tb: no DONE within %0d cycles", 40 * n);
        $finish_and_return(1);
      end
    join
  endtask

  // en low for 3 cycles, released in phase 2 (clk low), as the decks do
  task automatic restart;
    en = 0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    #500 en = 1;
  endtask

  initial begin
    string fname, op;
    int fd, n, k, nf, f;
    real x, v0, v1, ip;
    if (!$value$plusargs("jobs=%s", fname)) begin
      $display("rnm_tb: no +jobs=FILE"); $finish_and_return(1);
    end
    fd = $fopen(fname, "r");
    if (fd == 0) begin $display("rnm_tb: cannot open %s", fname); $finish_and_return(1); end
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s", op);
      if (n != 1) break;
      if (op == "conv" || op == "convf") begin
        n = $fscanf(fd, "%f", x);
        if (n != 1) begin $display("rnm_tb: %s without a current", op); $finish_and_return(1); end
        tm = 2'b00; frc3 = 1'b0; i_sense = x;
        frc = (op == "convf") ? 3'd6 : 3'd7;
        restart();
        vin_max = v_iin; watch = 1;
        wait_done(1);
        watch = 0;
        $display("%s %g %0d %.9g %.9g %.9g", op, x, range_of(code, half), vout, v_sample, vin_max);
      end else if (op == "force" || op == "forcet") begin
        n = $fscanf(fd, "%d %f", k, x);
        if (n != 2 || k < 0 || k > 9) begin $display("rnm_tb: %s without a range 0..9 and a current", op); $finish_and_return(1); end
        tm = (op == "forcet") ? 2'b01 : 2'b00; i_sense = x;
        force_range(k);
        restart();
        vin_max = v_iin; watch = 1;
        try_done(1);
        watch = 0;
        if (got) $display("%s %g %0d %.9g %.9g %.9g", op, x, range_of(code, half), vout, v_sample, vin_max);
        else     $display("%s %g nodone", op, x);
      end else if (op == "trim") begin
        n = $fscanf(fd, "%d", k);
        if (n != 1 || k < 0 || k > 9) begin $display("rnm_tb: trim without a range 0..9"); $finish_and_return(1); end
        i_sense = 0.0; tm = 2'b00; frc = 3'd7; frc3 = 1'b0;
        restart();
        force_range(k); tm = 2'b00;
        vin_max = v_iin; vout_max = vout; watch = 1;
        try_done(2); v0 = vout;
        if (got) begin tm = 2'b10; try_done(2); ip = i_itest; end
        if (got) begin tm = 2'b01; try_done(2); v1 = vout; end
        watch = 0;
        if (got) $display("trim %0d %.9g %.9g %.9g %.9g %.9g", k, v0, ip, v1, vin_max, vout_max);
        else     $display("trim %0d nodone", k);
      end else if (op == "avg") begin
        n = $fscanf(fd, "%d", nf);
        if (n != 1 || nf < 1) begin $display("rnm_tb: avg without a count"); $finish_and_return(1); end
        dut.noise_scale = 1.0 / $sqrt(nf);
        $display("avg %0d", nf);
      end else if (op == "convn" || op == "convfn") begin
        n = $fscanf(fd, "%f %d", x, nf);
        if (n != 2 || nf < 1) begin $display("rnm_tb: %s without a current and count", op); $finish_and_return(1); end
        tm = 2'b00; frc3 = 1'b0; i_sense = x;
        frc = (op == "convfn") ? 3'd6 : 3'd7;
        restart();
        $write("%s %g %0d", op, x, nf);
        for (f = 0; f < nf; f++) begin
          wait_done(1);
          $write(" %0d %.9g", range_of(code, half), vout);
        end
        $display("");
      end else if (op == "trimn") begin
        n = $fscanf(fd, "%d %d", k, nf);
        if (n != 2 || nf < 1) begin $display("rnm_tb: trimn without a range and count"); $finish_and_return(1); end
        if (k < 0 || k > 9) begin $display("rnm_tb: trimn without a range 0..9"); $finish_and_return(1); end
        i_sense = 0.0; tm = 2'b00; frc = 3'd7; frc3 = 1'b0;
        restart();
        force_range(k); tm = 2'b00;
        vin_max = v_iin; vout_max = vout; watch = 1;
        wait_done(1);
        v0 = 0.0;
        for (f = 0; f < nf; f++) begin wait_done(1); v0 = v0 + vout / nf; end
        tm = 2'b10;
        wait_done(2); ip = i_itest;
        tm = 2'b01;
        wait_done(1);
        v1 = 0.0;
        for (f = 0; f < nf; f++) begin wait_done(1); v1 = v1 + vout / nf; end
        watch = 0;
        $display("trimn %0d %.9g %.9g %.9g %.9g %.9g", k, v0, ip, v1, vin_max, vout_max);
      end else begin
        $display("rnm_tb: unknown job %s", op); $finish_and_return(1);
      end
    end
    $fclose(fd);
    $display("rnm_tb: end");
    $finish;
  end
endmodule
