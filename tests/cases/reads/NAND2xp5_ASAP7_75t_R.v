// ------------------------------------------------------------------
// NAND2xp5_ASAP7_75t_R.v : NAND2 model as the Verilog writer emits it
// ------------------------------------------------------------------
`timescale 1ps/1fs
`celldefine
module NAND2xp5_ASAP7_75t_R (A, B, Y);
  input  A;
  input  B;
  output Y;

  wire   function_Y;
  assign function_Y = ~(A & B);
  buf (Y, function_Y);

  specify
    specparam tpd_A_Y_rise = 11.000;
    specparam tpd_A_Y_fall = 10.000;
    specparam tpd_B_Y_rise = 12.000;
    specparam tpd_B_Y_fall = 13.000;
    (A => Y) = (tpd_A_Y_rise, tpd_A_Y_fall);
    (B => Y) = (tpd_B_Y_rise, tpd_B_Y_fall);
  endspecify
endmodule
`endcelldefine
