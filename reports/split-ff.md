# Device / interconnect split at ff

The device part of a pin is its energy charge over vdd on the device netlist, which
Magic extracts with every wiring capacitance removed, and the interconnect part is the
full figure minus the device part (*On the Design of Ultra-High Density 14nm FinFET
based Transistor-Level Monolithic 3D ICs*, section III). You read each at the reference
point, as the mean over the edge's arc states, or over all states where it has none.
`pincap check split CELL CORNER` runs its own decks on both netlists and compares each
part with the same mean of its direct runs. "of bound" and "verdict" show the worse part.

| cell | pin | edge | full fF | device fF | interconnect fF | interconnect share | direct device fF | device error | of bound | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| clkbuf_8 | A | rise | 4.3096 | 3.8684 | 0.4411 | 10.2 % | 3.8684 | +0.00 % | 0.00 | pass |
| clkbuf_8 | A | fall | 4.3095 | 3.8683 | 0.4412 | 10.2 % | 3.8683 | +0.00 % | 0.00 | pass |
| mux2i_1 | A0 | rise | 2.4825 | 2.2857 | 0.1968 | 7.9 % | 2.2857 | +0.00 % | 0.00 | pass |
| mux2i_1 | A0 | fall | 2.4824 | 2.2857 | 0.1968 | 7.9 % | 2.2857 | +0.00 % | 0.00 | pass |
| mux2i_1 | A1 | rise | 2.7021 | 2.2828 | 0.4193 | 15.5 % | 2.2828 | +0.00 % | 0.00 | pass |
| mux2i_1 | A1 | fall | 2.7016 | 2.2828 | 0.4188 | 15.5 % | 2.2828 | -0.00 % | 0.00 | pass |
| mux2i_1 | S | rise | 4.9351 | 4.4455 | 0.4895 | 9.9 % | 4.4455 | -0.00 % | 0.00 | pass |
| mux2i_1 | S | fall | 4.9245 | 4.4301 | 0.4944 | 10.0 % | 4.4301 | +0.00 % | 0.00 | pass |

Bound: 5 % or 0.1 fF, whichever is larger.

![Device and interconnect parts at ff](split-ff.png)

Made by `pincap --build build -j 8 report ff clkbuf_8 mux2i_1` at commit 92dfd6e.
