// ------------------------------------------------------------------
// INVx1_ASAP7_75t_R.v : inverter model as the Verilog writer emits it
// ------------------------------------------------------------------
`timescale 1ps/1fs
`celldefine
module INVx1_ASAP7_75t_R (A, Y);
  input  A;
  output Y;

  wire   function_Y;
  assign function_Y = ~A;
  buf (Y, function_Y);

  specify
    specparam tpd_A_Y_rise = 9.000;
    specparam tpd_A_Y_fall = 8.000;
    (A => Y) = (tpd_A_Y_rise, tpd_A_Y_fall);
  endspecify
endmodule
`endcelldefine
