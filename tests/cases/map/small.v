// Small design for the mapping check
//
// Yosys maps it with each written library and proves the result against this
// RTL. Each output needs a different kind of cell: an inverting mux, an and-or
// with inverted inputs and a three-input XOR.
module small (
    input  a0,
    input  a1,
    input  s,
    input  c1_n,
    input  c2_n,
    input  d1,
    input  d2,
    input  x0,
    input  x1,
    input  x2,
    output y_mux,
    output y_andor,
    output y_xor
);
    // Inverting mux
    assign y_mux = ~(s ? a1 : a0);

    // And-or with inverted inputs
    assign y_andor = (~c1_n & ~c2_n) | (d1 & d2);

    // Three-input XOR
    assign y_xor = x0 ^ x1 ^ x2;
endmodule
