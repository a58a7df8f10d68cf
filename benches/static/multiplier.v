module multiplier #(parameter BITS = 4) (
    input clock,
    input [BITS-1:0] a,
    input [BITS-1:0] b,
    output reg [2*BITS-1:0] p
);
    reg [BITS-1:0] a_held, b_held;

    always @(posedge clock) begin
        a_held <= a;
        b_held <= b;
        p <= a_held * b_held;
    end
endmodule
