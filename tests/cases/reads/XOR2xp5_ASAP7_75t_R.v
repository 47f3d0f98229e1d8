// ------------------------------------------------------------------
// XOR2xp5_ASAP7_75t_R.v : XOR2 model as the Verilog writer emits it
// ------------------------------------------------------------------
// specparams: tt values at input transition 40 ps and load 2 fF
`timescale 1ps/1fs
`celldefine
module XOR2xp5_ASAP7_75t_R (A, B, Y);
  input  A;
  input  B;
  output Y;

  wire   function_Y;

  assign function_Y = (A ^ B);
  buf (Y, function_Y);

  specify
    specparam tpd_A_Y_rise_B0 = 16.100;
    specparam tpd_A_Y_fall_B0 = 17.200;
    specparam tpd_A_Y_rise_B1 = 18.300;
    specparam tpd_A_Y_fall_B1 = 19.400;
    specparam tpd_B_Y_rise_A0 = 20.500;
    specparam tpd_B_Y_fall_A0 = 21.600;
    specparam tpd_B_Y_rise_A1 = 22.700;
    specparam tpd_B_Y_fall_A1 = 23.800;
    if (B == 1'b0) (A => Y) = (tpd_A_Y_rise_B0, tpd_A_Y_fall_B0);
    if (B == 1'b1) (A => Y) = (tpd_A_Y_rise_B1, tpd_A_Y_fall_B1);
    if (A == 1'b0) (B => Y) = (tpd_B_Y_rise_A0, tpd_B_Y_fall_A0);
    if (A == 1'b1) (B => Y) = (tpd_B_Y_rise_A1, tpd_B_Y_fall_A1);
  endspecify
endmodule
`endcelldefine
