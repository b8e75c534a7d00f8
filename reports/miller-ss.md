# Miller part at ss

Made by `pincap --build b_sample -j 2 check miller ss clkbuf_8 mux2i_1 ebufn_2 inv_1 nand2_1 --reports /work/main/reports` at commit e592dc3 with uncommitted changes.

The Miller part of an arc is its capacitance less the capacitance of the same arc with every
output clamped by an ideal source at its level before the edge, at the reference point.
C is the energy charge over vdd and C_e the edge charge over vdd, in fF. Both come from the
models that `pincap fit` wrote.

## Check

Each written Miller part against a direct free run less a direct held-output run, both rendered
by the check. Bound: 5 % or 0.1 fF, whichever is larger.

| arc | chosen as | written | direct | error | bound | pass |
|---|---|---|---|---|---|---|
| mux2i_1 A0 A1=0 S=0 rise | named | 0.4376 | 0.4377 | -0.0000 | 0.1000 | yes |
| mux2i_1 A0 A1=1 S=0 rise | named | 0.4377 | 0.4377 | -0.0000 | 0.1000 | yes |
| mux2i_1 A0 A1=0 S=0 fall | named | 0.5314 | 0.5314 | +0.0000 | 0.1000 | yes |
| mux2i_1 A0 A1=1 S=0 fall | named | 0.5313 | 0.5313 | -0.0000 | 0.1000 | yes |
| mux2i_1 A1 A0=0 S=1 fall | largest | 0.6443 | 0.6443 | +0.0000 | 0.1000 | yes |

## Every arc

![Miller part at ss](miller-ss.png)

| cell | pin | state | edge | C free | C held | Miller | C_e free | C_e held | C_e difference |
|---|---|---|---|---|---|---|---|---|---|
| clkbuf_8 | A | - | rise | 4.1640 | 4.1657 | -0.0017 | 3.8854 | 3.8834 | +0.0020 |
| clkbuf_8 | A | - | fall | 4.1640 | 4.1657 | -0.0017 | 3.6066 | 3.5972 | +0.0094 |
| mux2i_1 | A0 | A1=0 S=0 | rise | 2.3912 | 1.9535 | +0.4376 | 2.3442 | 1.9549 | +0.3893 |
| mux2i_1 | A0 | A1=1 S=0 | rise | 2.3912 | 1.9535 | +0.4377 | 2.3120 | 1.9549 | +0.3571 |
| mux2i_1 | A0 | A1=0 S=0 | fall | 2.3912 | 1.8598 | +0.5314 | 2.0532 | 1.8674 | +0.1858 |
| mux2i_1 | A0 | A1=1 S=0 | fall | 2.3911 | 1.8598 | +0.5313 | 1.9748 | 1.8674 | +0.1074 |
| mux2i_1 | A1 | A0=0 S=1 | rise | 2.6311 | 2.0817 | +0.5494 | 2.5414 | 2.0828 | +0.4587 |
| mux2i_1 | A1 | A0=1 S=1 | rise | 2.5917 | 2.0788 | +0.5129 | 2.5052 | 2.0800 | +0.4252 |
| mux2i_1 | A1 | A0=0 S=1 | fall | 2.6311 | 1.9868 | +0.6443 | 2.2065 | 1.9907 | +0.2159 |
| mux2i_1 | A1 | A0=1 S=1 | fall | 2.5899 | 1.9877 | +0.6022 | 2.1191 | 1.9912 | +0.1279 |
| mux2i_1 | S | A0=0 A1=1 | rise | 4.8631 | 4.7311 | +0.1320 | 4.8202 | 4.7255 | +0.0946 |
| mux2i_1 | S | A0=1 A1=0 | rise | 4.6672 | 4.6714 | -0.0042 | 4.6637 | 4.6659 | -0.0023 |
| mux2i_1 | S | A0=0 A1=1 | fall | 4.8379 | 4.6330 | +0.2049 | 4.4774 | 4.4341 | +0.0433 |
| mux2i_1 | S | A0=1 A1=0 | fall | 4.6634 | 4.6665 | -0.0031 | 4.4523 | 4.4516 | +0.0008 |
| ebufn_2 | A | TE_B=0 | rise | 1.9608 | 1.9608 | +0.0000 | 1.8797 | 1.8803 | -0.0006 |
| ebufn_2 | A | TE_B=0 | fall | 1.9608 | 1.9608 | +0.0000 | 1.7096 | 1.7047 | +0.0049 |
| ebufn_2 | TE_B | A=0 | rise | 4.0626 | 4.1026 | -0.0401 | 4.0666 | 4.0871 | -0.0205 |
| ebufn_2 | TE_B | A=1 | rise | 4.2347 | 4.1166 | +0.1182 | 4.1831 | 4.1024 | +0.0807 |
| ebufn_2 | TE_B | A=0 | fall | 4.0626 | 4.0860 | -0.0235 | 3.8452 | 3.8704 | -0.0252 |
| ebufn_2 | TE_B | A=1 | fall | 4.2347 | 4.0290 | +0.2057 | 3.9408 | 3.8289 | +0.1118 |
| inv_1 | A | - | rise | 2.3717 | 2.0286 | +0.3431 | 2.3694 | 2.0285 | +0.3408 |
| inv_1 | A | - | fall | 2.3717 | 1.9757 | +0.3961 | 2.3121 | 1.9753 | +0.3367 |
| nand2_1 | A | B=1 | rise | 2.4324 | 1.9531 | +0.4793 | 2.4133 | 1.9536 | +0.4596 |
| nand2_1 | A | B=1 | fall | 2.4324 | 1.9984 | +0.4340 | 2.3439 | 1.9979 | +0.3460 |
| nand2_1 | B | A=1 | rise | 2.3787 | 2.1852 | +0.1935 | 2.3711 | 2.1837 | +0.1875 |
| nand2_1 | B | A=1 | fall | 2.3570 | 2.0132 | +0.3438 | 2.2150 | 2.0128 | +0.2023 |
