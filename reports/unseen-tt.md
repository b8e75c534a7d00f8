# Unseen points at tt

Each pin's model (energy and edge charge, every state and edge) and its written
figures against direct ngspice runs at the unseen points of cells.toml and at the
reference point. The bound is the larger of the relative and absolute limits of
spec/accuracy.toml. The worst item of each pin is shown, as a share of its bound.

| cell | pin | verdict | worst item | ours (fF) | direct (fF) | error | of bound |
|---|---|---|---|---|---|---|---|
| clkbuf_8 | A | pass | model edge, rise, -, 0.2 ns, 0.04 pF | 4.1061 | 4.1549 | -1.18 % | 0.24 |
| mux2i_1 | A0 | pass | model edge, rise, A1=0 S=0, 0.2 ns, 0.009 pF | 2.2400 | 2.1959 | +2.01 % | 0.40 |
| mux2i_1 | A1 | pass | model edge, rise, A0=0 S=1, 0.2 ns, 0.009 pF | 2.4296 | 2.3812 | +2.03 % | 0.41 |
| mux2i_1 | S | pass | model edge, fall, A0=0 A1=0, 0.2 ns, 0.009 pF | 4.6455 | 4.6749 | -0.63 % | 0.13 |
| ebufn_2 | A | pass | model edge, rise, TE_B=0, 0.2 ns, 0.016 pF | 1.9723 | 1.9990 | -1.34 % | 0.27 |
| ebufn_2 | TE_B | pass | model edge, fall, A=1, 0.2 ns, 0.016 pF | 4.0149 | 3.9888 | +0.66 % | 0.13 |
| ebufn_2 | Z | pass | model edge, rise, A=1 TE_B=1, 0.035 ns, 0 pF | 3.4904 | 3.4395 | +1.48 % | 0.30 |
| fa_1 | A | pass | model edge, rise, B=0 CIN=0, 0.2 ns, 0.015 pF | 7.1097 | 7.1376 | -0.39 % | 0.08 |
| fa_1 | B | pass | model edge, fall, A=1 CIN=0, 1 ns, 0.1 pF | 6.4107 | 6.3273 | +1.32 % | 0.26 |
| fa_1 | CIN | pass | model edge, fall, A=1 B=0, 1 ns, 0.1 pF | 4.7733 | 4.6697 | +2.22 % | 0.44 |
| a2bb2o_4 | A1_N | pass | model edge, rise, A2_N=0 B1=1 B2=1, 0.035 ns, 0.003 pF | 4.7338 | 4.7010 | +0.70 % | 0.14 |
| a2bb2o_4 | A2_N | pass | model edge, fall, A1_N=0 B1=1 B2=1, 0.2 ns, 0.03 pF | 4.2478 | 4.1845 | +1.51 % | 0.30 |
| a2bb2o_4 | B1 | pass | model edge, rise, A1_N=1 A2_N=1 B2=1, 0.2 ns, 0.03 pF | 4.9375 | 4.9777 | -0.81 % | 0.16 |
| a2bb2o_4 | B2 | pass | model edge, rise, A1_N=1 A2_N=1 B1=1, 0.2 ns, 0.03 pF | 4.4047 | 4.4961 | -2.03 % | 0.41 |
| sdfxtp_1 | CLK | pass | model edge, rise, D=1 SCD=1 SCE=1 Q=0, 0.2 ns, 0.015 pF | 1.9725 | 2.0101 | -1.87 % | 0.37 |
| sdfxtp_1 | D | pass | model edge, fall, SCD=1 SCE=0 CLK=1 Q=0, 0.2 ns, 0.015 pF | 1.5937 | 1.5709 | +1.45 % | 0.23 |
| sdfxtp_1 | SCD | pass | model edge, rise, D=0 SCE=1 CLK=1 Q=0, 0.2 ns, 0.015 pF | 1.9150 | 1.9422 | -1.40 % | 0.27 |
| sdfxtp_1 | SCE | pass | model edge, fall, D=1 SCD=0 CLK=1 Q=0, 0.2 ns, 0.015 pF | 3.4871 | 3.5428 | -1.57 % | 0.31 |
| inv_1 | A | pass | model edge, rise, -, 1 ns, 0.1 pF | 2.2898 | 2.2550 | +1.54 % | 0.31 |
| nand2_1 | A | pass | model edge, rise, B=1, 1 ns, 0.1 pF | 2.2000 | 2.1353 | +3.03 % | 0.61 |
| nand2_1 | B | pass | model edge, rise, A=1, 1 ns, 0.1 pF | 2.3202 | 2.2935 | +1.16 % | 0.23 |

Bound: 5 % or 0.1 fF, whichever is larger.

Made by `pincap --build build -j 6 report tt clkbuf_8 mux2i_1 ebufn_2 fa_1 a2bb2o_4 sdfxtp_1 inv_1 nand2_1 --held '' --reports build/reports` at commit 5c44ed7.
