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

Bound: 5 % or 0.1 fF, whichever is larger.

Made by `pincap --build build -j 8 report ff clkbuf_8 mux2i_1` at commit 92dfd6e.
