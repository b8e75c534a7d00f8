# Miller part at ff

Made by `pincap --build b_sample -j 2 check miller ff clkbuf_8 mux2i_1 ebufn_2 inv_1 nand2_1 --reports /work/main/reports` at commit e592dc3 with uncommitted changes.

The Miller part of an arc is its capacitance less the capacitance of the same arc with every
output clamped by an ideal source at its level before the edge, at the reference point.
C is the energy charge over vdd and C_e the edge charge over vdd, in fF. Both come from the
models that `pincap fit` wrote.

## Check

Each written Miller part against a direct free run less a direct held-output run, both rendered
by the check. Bound: 5 % or 0.1 fF, whichever is larger.

| arc | chosen as | written | direct | error | bound | pass |
|---|---|---|---|---|---|---|
| mux2i_1 A0 A1=0 S=0 rise | named | 0.4733 | 0.4733 | +0.0000 | 0.1000 | yes |
| mux2i_1 A0 A1=1 S=0 rise | named | 0.4733 | 0.4733 | -0.0000 | 0.1000 | yes |
| mux2i_1 A0 A1=0 S=0 fall | named | 0.5696 | 0.5696 | +0.0000 | 0.1000 | yes |
| mux2i_1 A0 A1=1 S=0 fall | named | 0.5695 | 0.5695 | +0.0000 | 0.1000 | yes |
| mux2i_1 A1 A0=0 S=1 fall | largest | 0.6804 | 0.6804 | +0.0000 | 0.1000 | yes |

## Every arc

![Miller part at ff](miller-ff.png)

| cell | pin | state | edge | C free | C held | Miller | C_e free | C_e held | C_e difference |
|---|---|---|---|---|---|---|---|---|---|
| clkbuf_8 | A | - | rise | 4.3096 | 4.3113 | -0.0017 | 4.1598 | 4.2202 | -0.0604 |
| clkbuf_8 | A | - | fall | 4.3095 | 4.3112 | -0.0016 | 3.7627 | 3.7597 | +0.0030 |
| mux2i_1 | A0 | A1=0 S=0 | rise | 2.4825 | 2.0091 | +0.4733 | 2.4746 | 2.0097 | +0.4650 |
| mux2i_1 | A0 | A1=1 S=0 | rise | 2.4825 | 2.0091 | +0.4733 | 2.4722 | 2.0097 | +0.4625 |
| mux2i_1 | A0 | A1=0 S=0 | fall | 2.4825 | 1.9128 | +0.5696 | 2.1541 | 1.9222 | +0.2319 |
| mux2i_1 | A0 | A1=1 S=0 | fall | 2.4824 | 1.9128 | +0.5695 | 2.0707 | 1.9222 | +0.1485 |
| mux2i_1 | A1 | A0=0 S=1 | rise | 2.7216 | 2.1374 | +0.5842 | 2.6998 | 2.1376 | +0.5621 |
| mux2i_1 | A1 | A0=1 S=1 | rise | 2.6827 | 2.1342 | +0.5485 | 2.6714 | 2.1346 | +0.5369 |
| mux2i_1 | A1 | A0=0 S=1 | fall | 2.7216 | 2.0412 | +0.6804 | 2.3163 | 2.0449 | +0.2714 |
| mux2i_1 | A1 | A0=1 S=1 | fall | 2.6815 | 2.0418 | +0.6397 | 2.2221 | 2.0454 | +0.1767 |
| mux2i_1 | S | A0=0 A1=1 | rise | 5.0361 | 4.8947 | +0.1414 | 5.0189 | 4.8898 | +0.1291 |
| mux2i_1 | S | A0=1 A1=0 | rise | 4.8341 | 4.8385 | -0.0045 | 4.8310 | 4.8344 | -0.0034 |
| mux2i_1 | S | A0=0 A1=1 | fall | 5.0182 | 4.7868 | +0.2315 | 4.6848 | 4.6100 | +0.0748 |
| mux2i_1 | S | A0=1 A1=0 | fall | 4.8307 | 4.8347 | -0.0040 | 4.6368 | 4.6424 | -0.0056 |
| ebufn_2 | A | TE_B=0 | rise | 2.0393 | 2.0392 | +0.0000 | 2.0291 | 2.0372 | -0.0081 |
| ebufn_2 | A | TE_B=0 | fall | 2.0393 | 2.0393 | +0.0000 | 1.7989 | 1.7955 | +0.0034 |
| ebufn_2 | TE_B | A=0 | rise | 4.1806 | 4.2196 | -0.0390 | 4.2052 | 4.2183 | -0.0132 |
| ebufn_2 | TE_B | A=1 | rise | 4.3552 | 4.2335 | +0.1217 | 4.2913 | 4.2317 | +0.0596 |
| ebufn_2 | TE_B | A=0 | fall | 4.1806 | 4.2045 | -0.0239 | 3.9681 | 3.9999 | -0.0317 |
| ebufn_2 | TE_B | A=1 | fall | 4.3552 | 4.1225 | +0.2327 | 4.0566 | 3.9438 | +0.1128 |
| inv_1 | A | - | rise | 2.4630 | 2.0873 | +0.3758 | 2.4609 | 2.0870 | +0.3739 |
| inv_1 | A | - | fall | 2.4630 | 2.0690 | +0.3940 | 2.4215 | 2.0683 | +0.3532 |
| nand2_1 | A | B=1 | rise | 2.5236 | 2.0090 | +0.5147 | 2.5165 | 2.0090 | +0.5075 |
| nand2_1 | A | B=1 | fall | 2.5236 | 2.0917 | +0.4319 | 2.4595 | 2.0909 | +0.3686 |
| nand2_1 | B | A=1 | rise | 2.4625 | 2.2571 | +0.2054 | 2.4608 | 2.2553 | +0.2055 |
| nand2_1 | B | A=1 | fall | 2.4476 | 2.1065 | +0.3411 | 2.3381 | 2.1057 | +0.2323 |
