// sukdecade_rnm: real-number model of sukdecade, with the chip's own logic
// (rtl/ctrl.sv). Icarus (-g2012). Each term is one of the circuit's, with its
// value at one corner read from a parameter file that model/characterise.py
// writes from short transistor runs of the blocks at that corner:
//
//   input node   C dv/dt = i_sense + i_test(v) - I_k(v) - v / R_src
//                C = C_src + C_node            (phase 2: Cs off iin)
//                C = C_src + C_node + C_share  (phase 1: S1 puts Cs on iin)
//     I_k(v)     the bank's DC current on range k, tabulated from the
//                transistors (the off devices' leakage and the off test
//                source included), linear between the table's points; ten
//                ranges: k = 0..4 the decades R0..R4 (sel), k = 5..9 the
//                half-decade resistors R0h..R4h (selh, fine mode); R0
//                when en = 0 or no sel or selh line is high
//     R_src, C_src  the specification's bench source: 1 Mohm || 5 pF
//     C_node     the extracted input node (bank drains, S1, itest), AC
//     C_share    what phase 1 adds (Cs through S1, x held by the OTA)
//     i_test     the test source's current into iin (tm = 01), linear in v;
//                six decades (dsel[5:0]: 1 mA .. 10 nA)
//   p1 rising    Cs, emptied to vss in phase 2, joins iin: charge sharing
//                v <- v (C_src + C_node) / (C_src + C_node + C_share)
//   p1e falling  S3 opens: the sample V_S = v + e (bottom-plate sampling),
//                e the conversion's input-referred noise (below)
//   p2 rising    VOUT = VRST + ped + gain V_S + gain_curv V_S^2, clipped at
//                vout_max: pedestal, finite gain (24 Cs/Cf less the OTA's
//                loss) and curvature, all from the amplifier on clkgen's
//                phases, read at the end of phase 2
//   p1e rising   VOUT = VRST + ped (reset)
//   strb rising  CMP = VOUT > VTHR, OVR = VOUT > VOVR, CMPF = VOUT > VTHF
//   clkgen       every edge after clk rising (or falling) by the delays that
//                the transistor clkgen shows at the corner
//   itest pin    the current that the tester's 0 V ammeter reads, tm = 10
//
// Noise: each sample carries e = noise_scale x sigma_k x z, z a standard
// normal draw ($dist_normal on the seed), sigma_k the input-referred rms of
// one conversion on the range k that is on (+noise_uv=s0,...,s4 in uV for
// the decades, or s0,...,s9 for all ten ranges: sampled kT/C and the OTA
// noise stored in phase 1, the OTA in phase 2, from .noise at the corner),
// and the seed +seed=N (one a part). Without +noise_uv the model is
// noiseless; with five values, a sample on R_kh ends the run with exit 1. noise_scale (1 unless the bench sets
// it) lets one sample stand for the mean of N frames: 1/sqrt(N).
//
// The input node is integrated exactly: I_k, i_test and the source are
// linear in v inside one segment of the bank's table, so the node relaxes
// there as
//   v <- v_inf + (v - v_inf) exp(-h G / C),  G = dI_k/dv - di_test/dv + 1/R_src,
//   v_inf = (i_sense + i_test(0) - I_k(0)) / G   (the segment's lines at v = 0),
// and a step that would leave the segment stops where it meets the
// segment's edge, after h = (C/G) ln((v - v_inf)/(v_edge - v_inf)), and
// goes on in the next. The node is advanced at every event that changes its
// equation (range, en, sense current, test source, p1) and at each sample;
// between them nothing reads it. Stable for R0's 60 ps and R4's 1 us time
// constants alike.
`timescale 1ns / 1ps
module sukdecade_rnm #(
    parameter real R_SRC  = 1.0e6,     // bench source: 1 Mohm
    parameter real C_SRC  = 5.0e-12    // and 5 pF
) (
    input  real        i_sense,   // sense current into iin, A
    input  logic       clk,       // 250 kHz, phase 1 = high
    input  logic       en,
    input  logic [1:0] tm,
    input  logic [2:0] frc,
    input  logic       frc3,      // with frc = 0..4: force R_kh
    output real        vout,      // V
    output real        v_iin,     // the input node, V (after each advance)
    output real        v_hi,      // its highest value over the last advance, V
    output real        v_sample,  // the last sample V_S, V
    output real        i_itest,   // current into the itest pin (0 V), A
    output logic [4:0] code,
    output logic       half,      // the last conversion's range was R_kh
    output logic       done
);
  // ---- parameters at the corner (read from the file +params=FILE) ----
  real vdd, vrst, vthr, vovr, vthf, vout_max;
  real c_node, c_share, ped, gain, gain_curv;
  real t_strb_rise, t_strb_fall, t_lclk_rise, t_lclk_fall;
  real t_p1e_rise, t_p1e_fall, t_p2_fall, t_p2_rise, t_p1_rise, t_p1_fall;
  localparam int NR = 10;   // ranges: R0..R4, R0h..R4h
  localparam int ND = 6;    // test decades
  real it_in0[0:ND-1], it_in25[0:ND-1], it_pin[0:ND-1];
  localparam int NB = 64;
  real bv[0:NB-1];          // bank table: node voltage
  real bi[0:NR-1][0:NB-1];  // and current into range k
  int nb;

  `define RD(name) n = $fscanf(fd, "%s %f", key, x); \
      if (n != 2 || key != `"name`") begin \
        $display("rnm: %s: expected name, read %s", fname, key); $finish_and_return(1); end \
      name = x;
  task automatic read_params;
    string fname, key;
    int fd, n, k, j;
    real x, ik;
    if (!$value$plusargs("params=%s", fname)) begin
      $display("rnm: no +params=FILE"); $finish_and_return(1);
    end
    fd = $fopen(fname, "r");
    if (fd == 0) begin
      $display("rnm: cannot open %s", fname); $finish_and_return(1);
    end
    n = $fscanf(fd, "%s %f", key, x);  // corner_NAME 0
    `RD(vdd) `RD(vrst) `RD(vthr) `RD(vovr) `RD(vthf) `RD(vout_max)
    `RD(c_node) `RD(c_share) `RD(ped) `RD(gain) `RD(gain_curv)
    `RD(t_strb_rise) `RD(t_strb_fall) `RD(t_lclk_rise) `RD(t_lclk_fall)
    `RD(t_p1e_rise) `RD(t_p1e_fall) `RD(t_p2_fall) `RD(t_p2_rise)
    `RD(t_p1_rise) `RD(t_p1_fall)
    for (k = 0; k < ND; k++) begin
      n = $fscanf(fd, "%s %f %f", key, it_in0[k], it_in25[k]);
      if (n != 3) begin $display("rnm: it_in%0d unread", k); $finish_and_return(1); end
      n = $fscanf(fd, "%s %f", key, it_pin[k]);
      if (n != 2) begin $display("rnm: it_pin%0d unread", k); $finish_and_return(1); end
    end
    n = $fscanf(fd, "%s %d", key, nb);
    if (n != 2 || key != "bank_points" || nb > NB || nb < 2) begin
      $display("rnm: bank table unread"); $finish_and_return(1);
    end
    for (j = 0; j < nb; j++) begin
      n = $fscanf(fd, "%f", x);
      if (n != 1) begin $display("rnm: bank row %0d unread", j); $finish_and_return(1); end
      bv[j] = x;
      for (k = 0; k < NR; k++) begin
        n = $fscanf(fd, "%f", ik);
        if (n != 1) begin $display("rnm: bank row %0d, range %0d unread", j, k); $finish_and_return(1); end
        bi[k][j] = ik;
      end
    end
    $fclose(fd);
  endtask

  // ---- clkgen: the phases from clk, with the transistor clkgen's delays ----
  logic p1 = 0, p1e = 1, p2 = 1, strb = 0, lclk = 0;
  always @(posedge clk) begin
    fork
      #(t_strb_rise * 1e9) strb = 1;
      #(t_strb_fall * 1e9) strb = 0;
      #(t_lclk_rise * 1e9) lclk = 1;
      #(t_p1e_rise  * 1e9) p1e = 1;
      #(t_p2_fall   * 1e9) p2 = 0;
      #(t_p1_rise   * 1e9) p1 = 1;
    join_none
  end
  // falling-edge delays are measured from clk rising too (clk falls at 2 us)
  always @(negedge clk) begin
    fork
      #((t_p1e_fall  - 2.0e-6) * 1e9) p1e = 0;
      #((t_p1_fall   - 2.0e-6) * 1e9) p1 = 0;
      #((t_p2_rise   - 2.0e-6) * 1e9) p2 = 1;
      #((t_lclk_fall - 2.0e-6) * 1e9) lclk = 0;
    join_none
  end

  // ---- the logic, as on the chip ----
  logic cmp = 0, ovr = 0, cmpf = 0;
  logic [4:0] sel, selh;
  logic [5:0] dsel;
  logic toin, topin;
  ctrl u_ctrl (.lclk(lclk), .clk(clk), .en(en), .tm(tm), .frc(frc), .frc3(frc3),
               .cmp(cmp), .cmpf(cmpf), .ovr(ovr), .sel(sel), .selh(selh),
               .code(code), .half(half), .done(done), .toin(toin),
               .topin(topin), .dsel(dsel));

  // ---- bank: I_k(v) by linear interpolation in the table ----
  function automatic int range_on(input logic [4:0] s, input logic [4:0] sh,
                                  input logic e);
    // the bank's drivers: R0 when en = 0, sel0 is high, or no line is high;
    // the logic keeps the ten lines one-hot
    int k;
    if (!e || (s == 5'b0 && sh == 5'b0) || s[0]) return 0;
    for (k = 1; k < 5; k++) if (s[k]) return k;
    for (k = 0; k < 5; k++) if (sh[k]) return 5 + k;
    return 0;
  endfunction

  // The bank's table as segments of the whole v axis: segment s >= 0 holds
  // v in [bv[s], bv[s+1]], s < 0 its mirror [-bv[-s], -bv[-s-1]] (below 0 V
  // the bank is taken as odd-symmetric, like a resistor: its drains pass
  // 0 V only in the charge-sharing dip's ringing, by millivolts). The last
  // segment on each side goes on with its slope beyond the table.
  function automatic int seg_of(input real vv);
    int j;
    real u;
    u = (vv < 0.0) ? -vv : vv;
    j = 0;
    while (j < nb - 2 && u > bv[j+1]) j++;
    return (vv < 0.0) ? -j - 1 : j;
  endfunction

  // range k's current on segment s as a line: i = i0 + g v; and its edges
  task automatic seg_line(input int k, input int s, output real i0, output real g,
                          output real lo, output real hi, output logic lo_inf,
                          output logic hi_inf);
    int j;
    j = (s >= 0) ? s : -s - 1;
    g = (bi[k][j+1] - bi[k][j]) / (bv[j+1] - bv[j]);
    if (s >= 0) begin
      i0 = bi[k][j] - g * bv[j];
      lo = bv[j]; hi = bv[j+1];
      lo_inf = 0; hi_inf = (j == nb - 2);
    end else begin
      i0 = -(bi[k][j] - g * bv[j]);
      lo = -bv[j+1]; hi = -bv[j];
      lo_inf = (j == nb - 2); hi_inf = 0;
    end
  endtask

  // ---- the input node ----
  real v = 0.0;          // v(iin)
  int  sg = 0;           // the segment v is on
  logic cs_on = 0;       // S1 on: Cs on iin
  real t_last = 0.0;     // time of v, s
  int  rng;              // the range on

  // The node's equation holds these until it has been advanced to the
  // event that changes them: the sense current, and the test source's state
  real i_s = 0.0;
  logic t_en = 0, t_in = 0, t_pin = 0;
  logic [5:0] t_dsel = 6'b0;

  // the test source's current into iin (tm = 01) as a line: a + b v
  task automatic i_test_line(output real a, output real b);
    int k;
    a = 0.0; b = 0.0;
    if (t_en && t_in && !t_pin)
      for (k = 0; k < ND; k++)
        if (t_dsel == (6'b1 << k)) begin
          a = it_in0[k];
          b = (it_in25[k] - it_in0[k]) / 0.025;
        end
  endtask

  task automatic advance;   // integrate v exactly from t_last to now
    real t, h, i0, gk, lo, hi, a, b, g, c, vinf, ve, te;
    logic lo_inf, hi_inf;
    int n, back;
    t = $realtime * 1e-9;
    i_test_line(a, b);
    c = C_SRC + c_node + (cs_on ? c_share : 0.0);
    v_hi = v;
    back = 0;             // the direction of the last edge crossed
    for (n = 0; t_last < t; n++) begin
      h = t - t_last;
      seg_line(rng, sg, i0, gk, lo, hi, lo_inf, hi_inf);
      g = gk - b + 1.0 / R_SRC;
      vinf = (i_s + a - i0) / g;
      if (vinf > hi && !hi_inf && back >= 0 && n < 4 * NB) begin
        ve = hi;
      end else if (vinf < lo && !lo_inf && back <= 0 && n < 4 * NB) begin
        ve = lo;
      end else begin
        // v_inf inside the segment (or the edge just crossed is where the
        // lines meet): relax to the end of the step
        if (vinf > hi && !hi_inf) vinf = hi;
        if (vinf < lo && !lo_inf) vinf = lo;
        v = vinf + (v - vinf) * $exp(-h * g / c);
        t_last = t;
        if (v > v_hi) v_hi = v;
        break;
      end
      te = (c / g) * $ln((v - vinf) / (ve - vinf));
      if (te < 0.0) te = 0.0;   // v on the edge already (rounding)
      if (te >= h) begin
        v = vinf + (v - vinf) * $exp(-h * g / c);
        t_last = t;
        if (v > v_hi) v_hi = v;
        break;
      end
      // reach the edge, go on in the next segment
      v = ve;
      t_last = t_last + te;
      if (v > v_hi) v_hi = v;
      if (ve == hi) begin sg = sg + 1; back = 1; end
      else begin sg = sg - 1; back = -1; end
    end
    v_iin = v;
  endtask

  // advance to the event with the old equation, then take the new one
  always @(sel or selh or en or i_sense or toin or topin or dsel) begin
    advance();
    rng = range_on(sel, selh, en);
    i_s = i_sense;
    t_en = en; t_in = toin; t_pin = topin; t_dsel = dsel;
  end

  always @(posedge p1) begin
    advance();
    v = v * (C_SRC + c_node) / (C_SRC + c_node + c_share);  // charge sharing
    sg = seg_of(v);
    v_iin = v;
    cs_on = 1;
  end
  always @(negedge p1) begin advance(); cs_on = 0; end

  // ---- noise of one conversion, input-referred ----
  real sigma[0:NR-1];     // rms on each range, V
  int  n_sigma = 0;       // ranges with a sigma (5: the decades, or 10)
  real noise_scale = 1.0; // 1/sqrt(N): one sample for the mean of N frames
  int  seed;
  logic noisy = 0;
  function automatic real noise_draw(input int k);
    int z;
    if (!noisy) return 0.0;
    if (k >= n_sigma) begin
      $display("rnm: a noisy sample on range %0d, with +noise_uv for ranges 0..%0d only",
               k, n_sigma - 1);
      $finish_and_return(1);
    end
    z = $dist_normal(seed, 0, 1000000);
    return noise_scale * sigma[k] * z * 1.0e-6;
  endfunction

  // ---- the amplifier ----
  real vs = 0.0;
  always @(negedge p1e) begin
    advance();
    vs = v + noise_draw(rng);  // bottom-plate sample, with its noise
    v_sample = vs;
  end
  always @(posedge p2) begin  // amplify: charge of Cs onto Cf
    vout = vrst + ped + gain * vs + gain_curv * vs * vs;
    if (vout > vout_max) vout = vout_max;
    if (vout < 0.0) vout = 0.0;
  end
  always @(posedge p1e) vout = vrst + ped;

  // ---- comparators ----
  always @(posedge strb) begin
    cmp = vout > vthr;
    ovr = vout > vovr;
    cmpf = vout > vthf;
  end

  // ---- the itest pin ----
  always @* begin
    int k;
    i_itest = 0.0;
    if (en && topin && !toin)
      for (k = 0; k < ND; k++)
        if (dsel == (6'b1 << k)) i_itest = it_pin[k];
  end

  initial begin
    string ns;
    int nn;
    read_params();
    if ($value$plusargs("noise_uv=%s", ns)) begin
      nn = $sscanf(ns, "%f,%f,%f,%f,%f,%f,%f,%f,%f,%f", sigma[0], sigma[1], sigma[2],
                   sigma[3], sigma[4], sigma[5], sigma[6], sigma[7], sigma[8], sigma[9]);
      if (nn != 5 && nn != NR) begin
        $display("rnm: +noise_uv=%s: five or ten rms values (uV) expected", ns); $finish_and_return(1);
      end
      n_sigma = nn;
      for (nn = 0; nn < n_sigma; nn++) sigma[nn] = sigma[nn] * 1.0e-6;
      if (!$value$plusargs("seed=%d", seed)) begin
        $display("rnm: +noise_uv without +seed=N"); $finish_and_return(1);
      end
      noisy = 1;
    end
    rng = 0;
    vout = vrst + ped;
    v_iin = 0.0;
    v_hi = 0.0;
    v_sample = 0.0;
  end
endmodule
