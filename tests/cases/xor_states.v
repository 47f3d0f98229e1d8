// ------------------------------------------------------------------
// xor_states.v : one XOR2 between ports, for the side state reads
// ------------------------------------------------------------------
module xor_states (a, b, y);
  input  a;
  input  b;
  output y;

  XOR2xp5_ASAP7_75t_R u_xor (.A(a), .B(b), .Y(y));
endmodule
