# Device / interconnect split at tt

The device part of a pin is its energy charge over vdd on the device netlist, which
Magic extracts with every wiring capacitance removed, and the interconnect part is the
full figure minus the device part (*On the Design of Ultra-High Density 14nm FinFET
based Transistor-Level Monolithic 3D ICs*, section III). You read each at the reference
point, as the mean over the edge's arc states, or over all states where it has none.
`pincap check split CELL CORNER` runs its own decks on both netlists and compares each
part with the same mean of its direct runs. "of bound" and "verdict" show the worse part.

| cell | pin | edge | full fF | device fF | interconnect fF | interconnect share | direct device fF | device error | of bound | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| clkbuf_8 | A | rise | 4.2483 | 3.8072 | 0.4411 | 10.4 % | 3.8072 | -0.00 % | 0.00 | pass |
| clkbuf_8 | A | fall | 4.2483 | 3.8072 | 0.4412 | 10.4 % | 3.8071 | +0.00 % | 0.00 | pass |
| mux2i_1 | A0 | rise | 2.4425 | 2.2458 | 0.1968 | 8.1 % | 2.2458 | +0.00 % | 0.00 | pass |
| mux2i_1 | A0 | fall | 2.4425 | 2.2457 | 0.1967 | 8.1 % | 2.2457 | +0.00 % | 0.00 | pass |
| mux2i_1 | A1 | rise | 2.6622 | 2.2429 | 0.4193 | 15.8 % | 2.2429 | -0.00 % | 0.00 | pass |
| mux2i_1 | A1 | fall | 2.6614 | 2.2428 | 0.4186 | 15.7 % | 2.2428 | -0.00 % | 0.00 | pass |
| mux2i_1 | S | rise | 4.8614 | 4.3718 | 0.4897 | 10.1 % | 4.3718 | -0.00 % | 0.00 | pass |
| mux2i_1 | S | fall | 4.8482 | 4.3545 | 0.4937 | 10.2 % | 4.3545 | -0.00 % | 0.00 | pass |

Bound: 5 % or 0.1 fF, whichever is larger.

![Device and interconnect parts at tt](split-tt.png)

Made by `pincap --build build -j 8 report tt clkbuf_8 mux2i_1` at commit 92dfd6e.
