// The analog stand-in that the logic's benches (benches/ctrl_tb.sv and
// flow/activity_tb.sv) put around rtl/ctrl.sv: the range of a one-hot select,
// and VOUT = VRST + 24 I (R_k || 1 Mohm), R_k = 12.5 ohm x 10^k, at most
// 1.8 V. Included inside a module that declares VRST.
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
