# Pin capacitance at ss

## Written figures

Energy charge over vdd at the reference point, in fF. The scalar of an edge is the
mean over its arc states, or over all states where it has none. The range runs over
all side states.

| cell | pin | capacitance | rise | fall | rise range | fall range | plain rise / fall | device rise / fall |
|---|---|---|---|---|---|---|---|---|
| clkbuf_8 | A | 4.164 | 4.164 | 4.164 | 4.164 to 4.164 | 4.164 to 4.164 | 3.333 / 3.333 | 3.723 / 3.723 |
| mux2i_1 | A0 | 2.391 | 2.391 | 2.391 | 1.619 to 2.391 | 1.601 to 2.391 | 2.005 / 2.005 | 2.194 / 2.194 |
| mux2i_1 | A1 | 2.611 | 2.611 | 2.610 | 1.743 to 2.631 | 1.727 to 2.631 | 2.005 / 2.005 | 2.192 / 2.191 |
| mux2i_1 | S | 4.758 | 4.765 | 4.751 | 4.667 to 4.863 | 4.663 to 4.838 | 3.858 / 3.835 | 4.275 / 4.257 |

## Rise and fall of the written figures

Each pin's written figure whose rise and fall differ most, as a share of the unseen-point
bound. The energy charge is equal for both edges on a closed cycle, so a difference
comes from a node that still creeps when the window ends, or from rounding. A swap of
rise and fall in the writer shows in the unseen-point check only where the share exceeds 1.

| cell | pin | figure | rise | fall | rise - fall | of bound |
|---|---|---|---|---|---|---|
| mux2i_1 | A0 | range min | 1.6194 | 1.6011 | +0.0183 | 0.18 |
| mux2i_1 | A1 | range min | 1.7429 | 1.7271 | +0.0158 | 0.16 |
| mux2i_1 | S | range max | 4.8631 | 4.8379 | +0.0252 | 0.10 |
| clkbuf_8 | A | capacitance | 4.1640 | 4.1640 | +0.0000 | 0.00 |

The largest is mux2i_1 A0 range min, +0.0183 fF, 0.18 of the bound, which is under the bound.

## Edge charge over slew

Charge drawn while the input ramp moves, over vdd, in fF, mean over the edge's arc
states at the reference load, beside the energy charge C. C_e is not written in the
Liberty; C minus C_e is the charge that arrives after the ramp.

### clkbuf_8

| pin | edge | figure | 0.01 ns | 0.0281727 ns | 0.0793701 ns | 0.223607 ns | 0.629961 ns | 1.77477 ns | 5 ns |
|---|---|---|---|---|---|---|---|---|---|
| A | rise | C | 4.164 | 4.164 | 4.164 | 4.164 | 4.164 | 4.164 | 4.164 |
| A | rise | C_e | 3.507 | 3.551 | 3.652 | 3.885 | 4.149 | 4.163 | 4.164 |
| A | fall | C | 4.164 | 4.164 | 4.164 | 4.164 | 4.164 | 4.164 | 4.164 |
| A | fall | C_e | 3.348 | 3.385 | 3.446 | 3.607 | 3.971 | 4.161 | 4.163 |

### mux2i_1

| pin | edge | figure | 0.01 ns | 0.0281727 ns | 0.0793701 ns | 0.223607 ns | 0.629961 ns | 1.77477 ns | 5 ns |
|---|---|---|---|---|---|---|---|---|---|
| A0 | rise | C | 2.391 | 2.391 | 2.391 | 2.391 | 2.391 | 2.391 | 2.391 |
| A0 | rise | C_e | 1.926 | 1.977 | 2.082 | 2.328 | 2.387 | 2.390 | 2.391 |
| A0 | fall | C | 2.391 | 2.391 | 2.391 | 2.391 | 2.391 | 2.391 | 2.391 |
| A0 | fall | C_e | 1.847 | 1.878 | 1.914 | 2.014 | 2.305 | 2.385 | 2.389 |
| A1 | rise | C | 2.611 | 2.611 | 2.611 | 2.611 | 2.611 | 2.611 | 2.612 |
| A1 | rise | C_e | 2.038 | 2.101 | 2.231 | 2.523 | 2.601 | 2.607 | 2.609 |
| A1 | fall | C | 2.610 | 2.610 | 2.610 | 2.610 | 2.611 | 2.611 | 2.611 |
| A1 | fall | C_e | 1.934 | 1.978 | 2.031 | 2.163 | 2.495 | 2.603 | 2.608 |
| S | rise | C | 4.759 | 4.761 | 4.763 | 4.765 | 4.766 | 4.766 | 4.766 |
| S | rise | C_e | 4.109 | 4.261 | 4.519 | 4.742 | 4.757 | 4.761 | 4.763 |
| S | fall | C | 4.738 | 4.743 | 4.748 | 4.751 | 4.752 | 4.752 | 4.751 |
| S | fall | C_e | 3.977 | 4.049 | 4.181 | 4.465 | 4.719 | 4.742 | 4.745 |

Made by `pincap --build build -j 8 report ss clkbuf_8 mux2i_1` at commit 92dfd6e.
