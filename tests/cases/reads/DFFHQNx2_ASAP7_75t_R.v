// ------------------------------------------------------------------
// DFFHQNx2_ASAP7_75t_R.v : flip-flop model as the Verilog writer emits it
// ------------------------------------------------------------------
`timescale 1ps/1fs
`celldefine
module DFFHQNx2_ASAP7_75t_R (CLK, D, QN);
  input  CLK;
  input  D;
  output QN;

  reg    notifier;
  wire   delayed_CLK;
  wire   delayed_D;
  reg    IQ;
  reg    IQN;

  always @(posedge delayed_CLK) begin
    IQ  <= delayed_D;
    IQN <= ~delayed_D;
  end
  always @(notifier) begin
    IQ  <= 1'bx;
    IQN <= 1'bx;
  end
  buf (QN, IQN);

  specify
    specparam tpd_CLK_QN_rise = 20.500;
    specparam tpd_CLK_QN_fall = 18.250;
    specparam tsetup_D_rise   = 14.192;
    specparam thold_D_rise    = 14.467;
    specparam tsetup_D_fall   = 18.768;
    specparam thold_D_fall    = 19.529;
    (posedge CLK => (QN : D)) = (tpd_CLK_QN_rise, tpd_CLK_QN_fall);
    $setuphold(posedge CLK, posedge D, tsetup_D_rise, thold_D_rise, notifier, , , delayed_CLK, delayed_D);
    $setuphold(posedge CLK, negedge D, tsetup_D_fall, thold_D_fall, notifier, , , delayed_CLK, delayed_D);
  endspecify
endmodule
`endcelldefine
