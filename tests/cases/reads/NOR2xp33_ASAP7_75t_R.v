// ------------------------------------------------------------------
// NOR2xp33_ASAP7_75t_R.v : NOR2 model as the Verilog writer emits it
// ------------------------------------------------------------------
// specparams: tt values at input transition 40 ps and load 2 fF
`timescale 1ps/1fs
`celldefine
module NOR2xp33_ASAP7_75t_R (A, B, Y);
  input  A;
  input  B;
  output Y;

  wire   function_Y;

  assign function_Y = ~(A | B);
  buf (Y, function_Y);

  specify
    specparam tpd_A_Y_rise = 14.000;
    specparam tpd_A_Y_fall = 12.000;
    specparam tpd_B_Y_rise = 15.000;
    specparam tpd_B_Y_fall = 13.000;
    (A => Y) = (tpd_A_Y_rise, tpd_A_Y_fall);
    (B => Y) = (tpd_B_Y_rise, tpd_B_Y_fall);
  endspecify
endmodule
`endcelldefine
