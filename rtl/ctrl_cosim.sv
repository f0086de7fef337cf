// ctrl as ngspice's d_cosim sees it: one input vector and one output vector,
// bit 0 first in the instance's bracket lists (spice/sukdecade.spice).
// Synthesis takes ctrl itself; this wrapper only renames ports.
`timescale 10ns / 10ns  // as rtl/ctrl.sv: the shim's tick
module ctrl_cosim (
    input  logic [9:0]  din,   // {ovr, cmp, frc[2:0], tm[1:0], en, clk, lclk}
    output logic [17:0] dout   // {dsel[4:0], topin, toin, done, code[4:0], sel[4:0]}
);
  ctrl u_ctrl (
      .lclk (din[0]),
      .clk  (din[1]),
      .en   (din[2]),
      .tm   (din[4:3]),
      .frc  (din[7:5]),
      .cmp  (din[8]),
      .ovr  (din[9]),
      .sel  (dout[4:0]),
      .code (dout[9:5]),
      .done (dout[10]),
      .toin (dout[11]),
      .topin(dout[12]),
      .dsel (dout[17:13])
  );
endmodule
