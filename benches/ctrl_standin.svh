// The analog stand-in that the logic's benches (benches/ctrl_tb.sv and
// flow/activity_tb.sv) put around rtl/ctrl.sv: the range of the ten one-hot
// select lines, and VOUT = VRST + 24 I (R || 1 Mohm), R = R_k = 12.5 ohm x
// 10^k on R0..R4 and R_kh = sqrt(10) R_k on R0h..R4h, at most 1.8 V.
// Included inside a module that declares VRST.
//
// rng_of({selh, sel}): 0..4 for R0..R4, 5..9 for R0h..R4h, -1 unless exactly
// one line is high.
function automatic integer rng_of(input logic [9:0] s);
  rng_of = -1;
  for (int k = 0; k < 10; k++) if (s == (10'b1 << k)) rng_of = k;
endfunction
function automatic real vout_of(input real i, input integer r);
  real rk, v;
  rk = 12.5 * (10.0 ** (r % 5));
  if (r >= 5) rk = rk * $sqrt(10.0);
  rk = rk * 1.0e6 / (rk + 1.0e6);
  v = VRST + 24.0 * i * rk;
  vout_of = (v > 1.8) ? 1.8 : v;
endfunction
