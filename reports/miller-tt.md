# Miller part at tt

Made by `pincap --build b_sample -j 2 check miller tt clkbuf_8 mux2i_1 ebufn_2 inv_1 nand2_1 --reports /work/main/reports` at commit e592dc3 with uncommitted changes.

The Miller part of an arc is its capacitance less the capacitance of the same arc with every
output clamped by an ideal source at its level before the edge, at the reference point.
C is the energy charge over vdd and C_e the edge charge over vdd, in fF. Both come from the
models that `pincap fit` wrote.

## Check

Each written Miller part against a direct free run less a direct held-output run, both rendered
by the check. Bound: 5 % or 0.1 fF, whichever is larger.

| arc | chosen as | written | direct | error | bound | pass |
|---|---|---|---|---|---|---|
| mux2i_1 A0 A1=0 S=0 rise | named | 0.4569 | 0.4569 | -0.0000 | 0.1000 | yes |
| mux2i_1 A0 A1=1 S=0 rise | named | 0.4569 | 0.4569 | +0.0000 | 0.1000 | yes |
| mux2i_1 A0 A1=0 S=0 fall | named | 0.5559 | 0.5559 | +0.0000 | 0.1000 | yes |
| mux2i_1 A0 A1=1 S=0 fall | named | 0.5559 | 0.5559 | -0.0000 | 0.1000 | yes |
| mux2i_1 A1 A0=0 S=1 fall | largest | 0.6672 | 0.6672 | -0.0000 | 0.1000 | yes |

## Every arc

![Miller part at tt](miller-tt.png)

| cell | pin | state | edge | C free | C held | Miller | C_e free | C_e held | C_e difference |
|---|---|---|---|---|---|---|---|---|---|
| clkbuf_8 | A | - | rise | 4.2483 | 4.2500 | -0.0017 | 3.9597 | 3.9619 | -0.0023 |
| clkbuf_8 | A | - | fall | 4.2483 | 4.2500 | -0.0017 | 3.6418 | 3.6339 | +0.0079 |
| mux2i_1 | A0 | A1=0 S=0 | rise | 2.4425 | 1.9856 | +0.4569 | 2.3954 | 1.9867 | +0.4087 |
| mux2i_1 | A0 | A1=1 S=0 | rise | 2.4425 | 1.9856 | +0.4569 | 2.3669 | 1.9867 | +0.3801 |
| mux2i_1 | A0 | A1=0 S=0 | fall | 2.4425 | 1.8866 | +0.5559 | 2.0691 | 1.8970 | +0.1721 |
| mux2i_1 | A0 | A1=1 S=0 | fall | 2.4424 | 1.8866 | +0.5559 | 1.9940 | 1.8970 | +0.0971 |
| mux2i_1 | A1 | A0=0 S=1 | rise | 2.6815 | 2.1138 | +0.5677 | 2.5914 | 2.1146 | +0.4768 |
| mux2i_1 | A1 | A0=1 S=1 | rise | 2.6429 | 2.1107 | +0.5322 | 2.5601 | 2.1117 | +0.4484 |
| mux2i_1 | A1 | A0=0 S=1 | fall | 2.6814 | 2.0142 | +0.6672 | 2.2163 | 2.0190 | +0.1974 |
| mux2i_1 | A1 | A0=1 S=1 | fall | 2.6413 | 2.0149 | +0.6264 | 2.1332 | 2.0195 | +0.1137 |
| mux2i_1 | S | A0=0 A1=1 | rise | 4.9610 | 4.8242 | +0.1368 | 4.9203 | 4.8185 | +0.1019 |
| mux2i_1 | S | A0=1 A1=0 | rise | 4.7619 | 4.7662 | -0.0043 | 4.7589 | 4.7610 | -0.0021 |
| mux2i_1 | S | A0=0 A1=1 | fall | 4.9384 | 4.7192 | +0.2191 | 4.4956 | 4.4592 | +0.0365 |
| mux2i_1 | S | A0=1 A1=0 | fall | 4.7581 | 4.7616 | -0.0035 | 4.4861 | 4.4845 | +0.0016 |
| ebufn_2 | A | TE_B=0 | rise | 2.0047 | 2.0047 | -0.0000 | 1.9312 | 1.9328 | -0.0016 |
| ebufn_2 | A | TE_B=0 | fall | 2.0047 | 2.0047 | +0.0000 | 1.7316 | 1.7263 | +0.0052 |
| ebufn_2 | TE_B | A=0 | rise | 4.1341 | 4.1734 | -0.0393 | 4.1497 | 4.1620 | -0.0123 |
| ebufn_2 | TE_B | A=1 | rise | 4.3065 | 4.1881 | +0.1184 | 4.2357 | 4.1778 | +0.0580 |
| ebufn_2 | TE_B | A=0 | fall | 4.1340 | 4.1578 | -0.0238 | 3.8876 | 3.9066 | -0.0190 |
| ebufn_2 | TE_B | A=1 | fall | 4.3065 | 4.0837 | +0.2228 | 3.9272 | 3.8501 | +0.0770 |
| inv_1 | A | - | rise | 2.4230 | 2.0626 | +0.3605 | 2.4205 | 2.0623 | +0.3581 |
| inv_1 | A | - | fall | 2.4230 | 2.0199 | +0.4031 | 2.3300 | 2.0193 | +0.3108 |
| nand2_1 | A | B=1 | rise | 2.4837 | 1.9853 | +0.4984 | 2.4660 | 1.9856 | +0.4803 |
| nand2_1 | A | B=1 | fall | 2.4837 | 2.0426 | +0.4410 | 2.3516 | 2.0418 | +0.3097 |
| nand2_1 | B | A=1 | rise | 2.4264 | 2.2263 | +0.2001 | 2.4198 | 2.2241 | +0.1957 |
| nand2_1 | B | A=1 | fall | 2.4075 | 2.0575 | +0.3500 | 2.2295 | 2.0567 | +0.1728 |
