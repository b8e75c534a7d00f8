# Unseen points at ss

Each pin's model (energy and edge charge, every state and edge) and its written
figures against direct ngspice runs at the unseen points of cells.toml and at the
reference point. The bound is the larger of the relative and absolute limits of
spec/accuracy.toml. The worst item of each pin is shown, as a share of its bound.

| cell | pin | verdict | worst item | ours (fF) | direct (fF) | error | of bound |
|---|---|---|---|---|---|---|---|
| clkbuf_8 | A | pass | model edge, rise, -, 0.4 ns, 0.06 pF | 4.0244 | 4.0900 | -1.60 % | 0.32 |
| mux2i_1 | A0 | pass | model edge, rise, A1=0 S=0, 0.4 ns, 0.012 pF | 2.1883 | 2.1268 | +2.89 % | 0.58 |
| mux2i_1 | A1 | pass | model edge, rise, A0=0 S=1, 0.4 ns, 0.012 pF | 2.3773 | 2.3124 | +2.81 % | 0.56 |
| mux2i_1 | S | pass | model edge, fall, A0=0 A1=0, 0.4 ns, 0.012 pF | 4.5805 | 4.6448 | -1.39 % | 0.28 |
| ebufn_2 | A | pass | model edge, rise, TE_B=0, 0.4 ns, 0.02 pF | 1.9234 | 1.9553 | -1.64 % | 0.32 |
| ebufn_2 | TE_B | pass | model edge, fall, A=1, 0.05 ns, 0.005 pF | 3.6016 | 3.5816 | +0.56 % | 0.11 |
| ebufn_2 | Z | pass | model edge, rise, A=1 TE_B=1, 0.05 ns, 0 pF | 3.5375 | 3.4317 | +3.09 % | 0.62 |
| fa_1 | A | pass | model edge, rise, B=0 CIN=0, 0.4 ns, 0.02 pF | 6.9318 | 6.9682 | -0.52 % | 0.10 |
| fa_1 | B | pass | model edge, rise, A=0 CIN=1, 0.4 ns, 0.02 pF | 6.4146 | 6.4591 | -0.69 % | 0.14 |
| fa_1 | CIN | pass | model edge, rise, A=0 B=0, 0.4 ns, 0.02 pF | 4.8502 | 4.9139 | -1.30 % | 0.26 |
| a2bb2o_4 | A1_N | pass | model edge, fall, A2_N=0 B1=0 B2=0, 0.4 ns, 0.04 pF | 4.7613 | 4.8230 | -1.28 % | 0.26 |
| a2bb2o_4 | A2_N | pass | model edge, fall, A1_N=0 B1=0 B2=1, 0.4 ns, 0.04 pF | 4.1981 | 4.1529 | +1.09 % | 0.22 |
| a2bb2o_4 | B1 | pass | model edge, rise, A1_N=1 A2_N=1 B2=1, 0.4 ns, 0.04 pF | 4.8482 | 4.8981 | -1.02 % | 0.20 |
| a2bb2o_4 | B2 | pass | model edge, rise, A1_N=0 A2_N=1 B1=1, 0.4 ns, 0.04 pF | 4.3124 | 4.4350 | -2.76 % | 0.55 |
| sdfxtp_1 | CLK | pass | model edge, rise, D=1 SCD=1 SCE=1 Q=0, 0.4 ns, 0.02 pF | 1.9257 | 1.9682 | -2.16 % | 0.42 |
| sdfxtp_1 | D | pass | model edge, fall, SCD=1 SCE=0 CLK=1 Q=0, 0.4 ns, 0.02 pF | 1.6069 | 1.5745 | +2.06 % | 0.32 |
| sdfxtp_1 | SCD | pass | model edge, rise, D=0 SCE=1 CLK=1 Q=0, 0.4 ns, 0.02 pF | 1.8603 | 1.8967 | -1.92 % | 0.36 |
| sdfxtp_1 | SCE | pass | model edge, fall, D=1 SCD=0 CLK=1 Q=1, 0.4 ns, 0.02 pF | 3.4602 | 3.5439 | -2.36 % | 0.47 |
| inv_1 | A | pass | model edge, rise, -, 3 ns, 0.2 pF | 2.2350 | 2.1937 | +1.88 % | 0.38 |
| nand2_1 | A | pass | model edge, rise, B=1, 3 ns, 0.2 pF | 2.1448 | 2.0750 | +3.36 % | 0.67 |
| nand2_1 | B | pass | model edge, rise, A=1, 3 ns, 0.2 pF | 2.2696 | 2.2410 | +1.28 % | 0.26 |

Bound: 5 % or 0.1 fF, whichever is larger.

Made by `pincap --build build -j 6 report ss clkbuf_8 mux2i_1 ebufn_2 fa_1 a2bb2o_4 sdfxtp_1 inv_1 nand2_1 --held '' --reports build/reports` at commit 5c44ed7.
