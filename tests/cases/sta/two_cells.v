// Two interface cells: clkbuf_8 drives mux2i_1 A0
module two_cells (a, b, s, y);
  input a;
  input b;
  input s;
  output y;
  wire n1;

  sky130_fd_sc_hd__clkbuf_8 buffer (.A(a), .X(n1));
  sky130_fd_sc_hd__mux2i_1 mux (.A0(n1), .A1(b), .S(s), .Y(y));
endmodule
