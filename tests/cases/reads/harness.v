// ------------------------------------------------------------------
// harness.v : test harness with every cell pin on a port
// ------------------------------------------------------------------
module harness (u_dffhqnx2_CLK, u_dffhqnx2_D, u_dffhqnx2_QN,
                u_invx1_A, u_invx1_Y,
                u_nand2xp5_A, u_nand2xp5_B, u_nand2xp5_Y);
  input  u_dffhqnx2_CLK;
  input  u_dffhqnx2_D;
  output u_dffhqnx2_QN;
  input  u_invx1_A;
  output u_invx1_Y;
  input  u_nand2xp5_A;
  input  u_nand2xp5_B;
  output u_nand2xp5_Y;

  DFFHQNx2_ASAP7_75t_R u_dffhqnx2 (.CLK(u_dffhqnx2_CLK), .D(u_dffhqnx2_D), .QN(u_dffhqnx2_QN));
  INVx1_ASAP7_75t_R    u_invx1    (.A(u_invx1_A), .Y(u_invx1_Y));
  NAND2xp5_ASAP7_75t_R u_nand2xp5 (.A(u_nand2xp5_A), .B(u_nand2xp5_B), .Y(u_nand2xp5_Y));
endmodule
