# Device / interconnect split at ss

The device part of a pin is its energy charge over vdd on the device netlist, which
Magic extracts with every wiring capacitance removed, and the interconnect part is the
full figure minus the device part (*On the Design of Ultra-High Density 14nm FinFET
based Transistor-Level Monolithic 3D ICs*, section III). You read each at the reference
point, as the mean over the edge's arc states, or over all states where it has none.
`pincap check split CELL CORNER` runs its own decks on both netlists and compares each
part with the same mean of its direct runs. "of bound" and "verdict" show the worse part.

| cell | pin | edge | full fF | device fF | interconnect fF | interconnect share | direct device fF | device error | of bound | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| clkbuf_8 | A | rise | 4.1640 | 3.7229 | 0.4411 | 10.6 % | 3.7229 | +0.00 % | 0.00 | pass |
| clkbuf_8 | A | fall | 4.1640 | 3.7229 | 0.4411 | 10.6 % | 3.7229 | +0.00 % | 0.00 | pass |
| mux2i_1 | A0 | rise | 2.3912 | 2.1944 | 0.1967 | 8.2 % | 2.1944 | +0.00 % | 0.00 | pass |
| mux2i_1 | A0 | fall | 2.3912 | 2.1944 | 0.1967 | 8.2 % | 2.1944 | +0.00 % | 0.00 | pass |
| mux2i_1 | A1 | rise | 2.6114 | 2.1915 | 0.4199 | 16.1 % | 2.1915 | +0.00 % | 0.00 | pass |
| mux2i_1 | A1 | fall | 2.6105 | 2.1915 | 0.4190 | 16.1 % | 2.1915 | +0.00 % | 0.00 | pass |
| mux2i_1 | S | rise | 4.7652 | 4.2752 | 0.4899 | 10.3 % | 4.2752 | +0.00 % | 0.00 | pass |
| mux2i_1 | S | fall | 4.7506 | 4.2574 | 0.4933 | 10.4 % | 4.2574 | +0.00 % | 0.00 | pass |

Bound: 5 % or 0.1 fF, whichever is larger.

![Device and interconnect parts at ss](split-ss.png)

Made by `pincap --build build -j 8 report ss clkbuf_8 mux2i_1` at commit 92dfd6e.
