// ------------------------------------------------------------------
// two_stage.v : two registers with an inverter and a NAND2 between
// ------------------------------------------------------------------
module two_stage (clk, a, b, y);
  input  clk;
  input  a;
  input  b;
  output y;
  wire   launched;
  wire   inverted;
  wire   gated;
  DFFHQNx2_ASAP7_75t_R R1 (
    .CLK(clk),
    .D(a),
    .QN(launched)
  );
  INVx1_ASAP7_75t_R u_inv (
    .A(launched),
    .Y(inverted)
  );
  NAND2xp5_ASAP7_75t_R u_nand (
    .A(b),
    .B(inverted),
    .Y(gated)
  );
  DFFHQNx2_ASAP7_75t_R R2 (
    .CLK(clk),
    .D(gated),
    .QN(y)
  );
endmodule
