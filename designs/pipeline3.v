// ------------------------------------------------------------------
// pipeline3.v : three rising-edge registers, a deep and a shallow stage
// ------------------------------------------------------------------
// The XOR2 is instanced because ABC otherwise rebuilds it from NAND2 and
// NOR2 gates whose cone reconverges from R1, and such a path cannot be
// sensitised on one transition.
module pipeline3 (
    input  wire clk,
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    input  wire e,
    output wire y
);
    reg  R1, R2, R3;
    wire gated, parity;

    // stage 1: NAND2, XOR2, NOR2
    assign gated = ~(R1 & b);
    XOR2xp5_ASAP7_75t_R u_parity (.A(gated), .B(c), .Y(parity));

    // registers
    always @(posedge clk) begin
        R1 <= a;
        R2 <= ~(parity | d);
        R3 <= ~(R2 & e);
    end

    assign y = ~R3;
endmodule
