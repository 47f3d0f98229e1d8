// ------------------------------------------------------------------
// two_ff.v : two rising-edge flip-flops with an inverter between
// ------------------------------------------------------------------
module two_ff (
    input  wire clk,
    input  wire d,
    output reg  q
);
    reg stage;

    always @(posedge clk) begin
        stage <= d;
        q     <= ~stage;
    end
endmodule
