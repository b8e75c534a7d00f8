// Design with a flop, for a library that holds none
module flop (
    input      clk,
    input      d,
    output reg q
);
    // Register the inverted input
    always @(posedge clk)
        q <= ~d;
endmodule
