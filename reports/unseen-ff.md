# Unseen points at ff

Each pin's model (energy and edge charge, every state and edge) and its written
figures against direct ngspice runs at the unseen points of cells.toml and at the
reference point. The bound is the larger of the relative and absolute limits of
spec/accuracy.toml. The worst item of each pin is shown, as a share of its bound.

| cell | pin | verdict | worst item | ours (fF) | direct (fF) | error | of bound |
|---|---|---|---|---|---|---|---|
| clkbuf_8 | A | pass | model edge, fall, -, 0.2 ns, 0.04 pF | 3.9159 | 3.8868 | +0.75 % | 0.15 |
| mux2i_1 | A0 | pass | model edge, rise, A1=0 S=0, 0.2 ns, 0.009 pF | 2.3806 | 2.4248 | -1.83 % | 0.37 |
| mux2i_1 | A1 | pass | model edge, rise, A0=0 S=1, 0.2 ns, 0.009 pF | 2.5899 | 2.6390 | -1.86 % | 0.37 |
| mux2i_1 | S | pass | model edge, fall, A0=0 A1=0, 0.2 ns, 0.009 pF | 4.7626 | 4.8099 | -0.98 % | 0.20 |
| ebufn_2 | A | pass | model edge, fall, TE_B=0, 0.2 ns, 0.016 pF | 1.8851 | 1.8717 | +0.72 % | 0.13 |
| ebufn_2 | TE_B | pass | model edge, fall, A=1, 1 ns, 0.1 pF | 4.2208 | 4.1857 | +0.84 % | 0.17 |
| ebufn_2 | Z | pass | model edge, fall, A=0 TE_B=1, 0.015 ns, 0 pF | 3.2823 | 3.3197 | -1.13 % | 0.23 |
| fa_1 | A | pass | model edge, rise, B=0 CIN=1, 0.2 ns, 0.015 pF | 7.7426 | 7.8288 | -1.10 % | 0.22 |
| fa_1 | B | pass | model edge, rise, A=0 CIN=1, 0.2 ns, 0.015 pF | 6.7436 | 6.8293 | -1.25 % | 0.25 |
| fa_1 | CIN | pass | model edge, rise, A=1 B=0, 0.2 ns, 0.015 pF | 5.0129 | 5.1022 | -1.75 % | 0.35 |
| a2bb2o_4 | A1_N | pass | model edge, rise, A2_N=0 B1=0 B2=1, 0.035 ns, 0.003 pF | 4.9969 | 4.9779 | +0.38 % | 0.08 |
| a2bb2o_4 | A2_N | pass | model edge, fall, A1_N=0 B1=1 B2=0, 0.2 ns, 0.03 pF | 4.3362 | 4.2877 | +1.13 % | 0.23 |
| a2bb2o_4 | B1 | pass | model edge, rise, A1_N=1 A2_N=1 B2=1, 0.2 ns, 0.03 pF | 5.0812 | 5.0950 | -0.27 % | 0.05 |
| a2bb2o_4 | B2 | pass | model edge, rise, A1_N=1 A2_N=0 B1=1, 0.2 ns, 0.03 pF | 4.6357 | 4.6673 | -0.68 % | 0.14 |
| sdfxtp_1 | CLK | pass | model edge, rise, D=0 SCD=0 SCE=0 Q=0, 0.035 ns, 0.002 pF | 1.7872 | 1.7777 | +0.54 % | 0.10 |
| sdfxtp_1 | D | pass | model edge, fall, SCD=1 SCE=0 CLK=0 Q=1, 1 ns, 0.1 pF | 1.7903 | 1.8142 | -1.32 % | 0.24 |
| sdfxtp_1 | SCD | pass | model edge, fall, D=1 SCE=1 CLK=0 Q=0, 1 ns, 0.1 pF | 1.9537 | 1.9685 | -0.75 % | 0.15 |
| sdfxtp_1 | SCE | pass | model edge, rise, D=1 SCD=0 CLK=1 Q=0, 0.2 ns, 0.015 pF | 3.6834 | 3.6356 | +1.32 % | 0.26 |
| inv_1 | A | pass | model edge, rise, -, 0.2 ns, 0.015 pF | 2.4112 | 2.4452 | -1.39 % | 0.28 |
| nand2_1 | A | pass | model edge, rise, B=1, 1 ns, 0.1 pF | 2.3285 | 2.2797 | +2.14 % | 0.43 |
| nand2_1 | B | pass | model edge, fall, A=1, 1 ns, 0.1 pF | 2.2088 | 2.1935 | +0.70 % | 0.14 |

Bound: 5 % or 0.1 fF, whichever is larger.

Made by `pincap --build build -j 6 report ff clkbuf_8 mux2i_1 ebufn_2 fa_1 a2bb2o_4 sdfxtp_1 inv_1 nand2_1 --held '' --reports build/reports` at commit 5c44ed7.
