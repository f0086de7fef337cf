// ctrl as ngspice's d_cosim sees it: one input vector and one output vector,
// highest bit first in the instance's bracket lists (spice/sukdecade.spice).
// Synthesis takes ctrl itself; this wrapper only renames ports.
`timescale 10ns / 10ns  // as rtl/ctrl.sv: the shim's tick
module ctrl_cosim (
    input  logic [11:0] din,   // {ovr, cmp, cmpf, frc3, frc[2:0], tm[1:0], en, clk, lclk}
    output logic [24:0] dout   // {dsel[5:0], topin, toin, done, half, code[4:0], selh[4:0], sel[4:0]}
);
  ctrl u_ctrl (
      .lclk (din[0]),
      .clk  (din[1]),
      .en   (din[2]),
      .tm   (din[4:3]),
      .frc  (din[7:5]),
      .frc3 (din[8]),
      .cmpf (din[9]),
      .cmp  (din[10]),
      .ovr  (din[11]),
      .sel  (dout[4:0]),
      .selh (dout[9:5]),
      .code (dout[14:10]),
      .half (dout[15]),
      .done (dout[16]),
      .toin (dout[17]),
      .topin(dout[18]),
      .dsel (dout[24:19])
  );
endmodule
