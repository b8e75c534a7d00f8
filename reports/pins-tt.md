# Pin capacitance at tt

## Written figures

Energy charge over vdd at the reference point, in fF. The scalar of an edge is the
mean over its arc states, or over all states where it has none. The range runs over
all side states.

| cell | pin | capacitance | rise | fall | rise range | fall range | plain rise / fall | device rise / fall |
|---|---|---|---|---|---|---|---|---|
| clkbuf_8 | A | 4.248 | 4.248 | 4.248 | 4.248 to 4.248 | 4.248 to 4.248 | 3.417 / 3.417 | 3.807 / 3.807 |
| mux2i_1 | A0 | 2.442 | 2.443 | 2.442 | 1.644 to 2.443 | 1.624 to 2.442 | 2.056 / 2.056 | 2.246 / 2.246 |
| mux2i_1 | A1 | 2.662 | 2.662 | 2.661 | 1.767 to 2.681 | 1.750 to 2.681 | 2.056 / 2.056 | 2.243 / 2.243 |
| mux2i_1 | S | 4.855 | 4.861 | 4.848 | 4.762 to 4.961 | 4.758 to 4.938 | 3.954 / 3.932 | 4.372 / 4.355 |

## Rise and fall of the written figures

Each pin's written figure whose rise and fall differ most, as a share of the unseen-point
bound. The energy charge is equal for both edges on a closed cycle, so a difference
comes from a node that still creeps when the window ends, or from rounding. A swap of
rise and fall in the writer shows in the unseen-point check only where the share exceeds 1.

| cell | pin | figure | rise | fall | rise - fall | of bound |
|---|---|---|---|---|---|---|
| mux2i_1 | A0 | range min | 1.6436 | 1.6240 | +0.0196 | 0.20 |
| mux2i_1 | A1 | range min | 1.7670 | 1.7500 | +0.0169 | 0.17 |
| mux2i_1 | S | range max | 4.9610 | 4.9384 | +0.0226 | 0.09 |
| clkbuf_8 | A | capacitance | 4.2483 | 4.2483 | +0.0000 | 0.00 |

The largest is mux2i_1 A0 range min, +0.0196 fF, 0.20 of the bound, which is under the bound.

## Edge charge over slew

Charge drawn while the input ramp moves, over vdd, in fF, mean over the edge's arc
states at the reference load, beside the energy charge C. C_e is not written in the
Liberty; C minus C_e is the charge that arrives after the ramp.

### clkbuf_8

| pin | edge | figure | 0.01 ns | 0.0230506 ns | 0.0531329 ns | 0.122474 ns | 0.282311 ns | 0.650743 ns | 1.5 ns |
|---|---|---|---|---|---|---|---|---|---|
| A | rise | C | 4.248 | 4.248 | 4.248 | 4.248 | 4.248 | 4.248 | 4.248 |
| A | rise | C_e | 3.586 | 3.644 | 3.757 | 3.960 | 4.208 | 4.247 | 4.248 |
| A | fall | C | 4.248 | 4.248 | 4.248 | 4.248 | 4.248 | 4.248 | 4.248 |
| A | fall | C_e | 3.431 | 3.468 | 3.525 | 3.642 | 3.822 | 4.230 | 4.246 |

### mux2i_1

| pin | edge | figure | 0.01 ns | 0.0230506 ns | 0.0531329 ns | 0.122474 ns | 0.282311 ns | 0.650743 ns | 1.5 ns |
|---|---|---|---|---|---|---|---|---|---|
| A0 | rise | C | 2.442 | 2.442 | 2.443 | 2.443 | 2.443 | 2.442 | 2.443 |
| A0 | rise | C_e | 1.976 | 2.040 | 2.156 | 2.381 | 2.437 | 2.440 | 2.442 |
| A0 | fall | C | 2.442 | 2.442 | 2.442 | 2.442 | 2.442 | 2.442 | 2.442 |
| A0 | fall | C_e | 1.888 | 1.916 | 1.952 | 2.032 | 2.227 | 2.422 | 2.437 |
| A1 | rise | C | 2.662 | 2.662 | 2.662 | 2.662 | 2.662 | 2.662 | 2.662 |
| A1 | rise | C_e | 2.092 | 2.171 | 2.313 | 2.576 | 2.650 | 2.656 | 2.659 |
| A1 | fall | C | 2.661 | 2.661 | 2.661 | 2.661 | 2.661 | 2.661 | 2.662 |
| A1 | fall | C_e | 1.976 | 2.016 | 2.069 | 2.175 | 2.403 | 2.631 | 2.655 |
| S | rise | C | 4.857 | 4.858 | 4.860 | 4.861 | 4.862 | 4.862 | 4.862 |
| S | rise | C_e | 4.246 | 4.413 | 4.659 | 4.840 | 4.853 | 4.857 | 4.858 |
| S | fall | C | 4.838 | 4.842 | 4.846 | 4.848 | 4.850 | 4.850 | 4.848 |
| S | fall | C_e | 4.085 | 4.159 | 4.277 | 4.491 | 4.768 | 4.835 | 4.840 |

Made by `pincap --build build -j 8 report tt clkbuf_8 mux2i_1` at commit 92dfd6e.
