# Pin capacitance at ff

## Written figures

Energy charge over vdd at the reference point, in fF. The scalar of an edge is the
mean over its arc states, or over all states where it has none. The range runs over
all side states.

| cell | pin | capacitance | rise | fall | rise range | fall range | plain rise / fall | device rise / fall |
|---|---|---|---|---|---|---|---|---|
| clkbuf_8 | A | 4.310 | 4.310 | 4.310 | 4.310 to 4.310 | 4.310 to 4.310 | 3.479 / 3.479 | 3.868 / 3.868 |
| mux2i_1 | A0 | 2.482 | 2.482 | 2.482 | 1.663 to 2.482 | 1.644 to 2.482 | 2.096 / 2.096 | 2.286 / 2.286 |
| mux2i_1 | A1 | 2.702 | 2.702 | 2.702 | 1.786 to 2.722 | 1.770 to 2.722 | 2.096 / 2.096 | 2.283 / 2.283 |
| mux2i_1 | S | 4.930 | 4.935 | 4.924 | 4.834 to 5.036 | 4.831 to 5.018 | 4.031 / 4.011 | 4.446 / 4.430 |

## Rise and fall of the written figures

Each pin's written figure whose rise and fall differ most, as a share of the unseen-point
bound. The energy charge is equal for both edges on a closed cycle, so a difference
comes from a node that still creeps when the window ends, or from rounding. A swap of
rise and fall in the writer shows in the unseen-point check only where the share exceeds 1.

| cell | pin | figure | rise | fall | rise - fall | of bound |
|---|---|---|---|---|---|---|
| mux2i_1 | A0 | range min | 1.6634 | 1.6443 | +0.0190 | 0.19 |
| mux2i_1 | A1 | range min | 1.7862 | 1.7698 | +0.0164 | 0.16 |
| mux2i_1 | S | range max | 5.0361 | 5.0182 | +0.0179 | 0.07 |
| clkbuf_8 | A | capacitance | 4.3096 | 4.3095 | +0.0000 | 0.00 |

The largest is mux2i_1 A0 range min, +0.0190 fF, 0.19 of the bound, which is under the bound.

## Edge charge over slew

Charge drawn while the input ramp moves, over vdd, in fF, mean over the edge's arc
states at the reference load, beside the energy charge C. C_e is not written in the
Liberty; C minus C_e is the charge that arrives after the ramp.

### clkbuf_8

| pin | edge | figure | 0.01 ns | 0.0230506 ns | 0.0531329 ns | 0.122474 ns | 0.282311 ns | 0.650743 ns | 1.5 ns |
|---|---|---|---|---|---|---|---|---|---|
| A | rise | C | 4.310 | 4.310 | 4.310 | 4.310 | 4.310 | 4.310 | 4.310 |
| A | rise | C_e | 3.650 | 3.742 | 3.906 | 4.160 | 4.307 | 4.309 | 4.309 |
| A | fall | C | 4.309 | 4.310 | 4.310 | 4.310 | 4.310 | 4.310 | 4.310 |
| A | fall | C_e | 3.520 | 3.564 | 3.632 | 3.763 | 3.992 | 4.303 | 4.307 |

### mux2i_1

| pin | edge | figure | 0.01 ns | 0.0230506 ns | 0.0531329 ns | 0.122474 ns | 0.282311 ns | 0.650743 ns | 1.5 ns |
|---|---|---|---|---|---|---|---|---|---|
| A0 | rise | C | 2.482 | 2.482 | 2.482 | 2.482 | 2.482 | 2.482 | 2.482 |
| A0 | rise | C_e | 2.026 | 2.132 | 2.324 | 2.473 | 2.479 | 2.481 | 2.482 |
| A0 | fall | C | 2.482 | 2.482 | 2.482 | 2.482 | 2.482 | 2.482 | 2.482 |
| A0 | fall | C_e | 1.932 | 1.960 | 2.009 | 2.112 | 2.370 | 2.470 | 2.478 |
| A1 | rise | C | 2.702 | 2.702 | 2.702 | 2.702 | 2.702 | 2.702 | 2.702 |
| A1 | rise | C_e | 2.149 | 2.279 | 2.500 | 2.686 | 2.695 | 2.698 | 2.700 |
| A1 | fall | C | 2.702 | 2.702 | 2.702 | 2.702 | 2.702 | 2.702 | 2.702 |
| A1 | fall | C_e | 2.018 | 2.062 | 2.133 | 2.269 | 2.556 | 2.686 | 2.696 |
| S | rise | C | 4.930 | 4.932 | 4.934 | 4.935 | 4.936 | 4.935 | 4.935 |
| S | rise | C_e | 4.373 | 4.593 | 4.864 | 4.925 | 4.929 | 4.931 | 4.932 |
| S | fall | C | 4.916 | 4.919 | 4.923 | 4.924 | 4.925 | 4.924 | 4.922 |
| S | fall | C_e | 4.184 | 4.272 | 4.413 | 4.661 | 4.886 | 4.912 | 4.916 |

Made by `pincap --build build -j 8 report ff clkbuf_8 mux2i_1` at commit 92dfd6e.
