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

Bound: 5 % or 0.1 fF, whichever is larger.

Made by `pincap --build build -j 8 report ss clkbuf_8 mux2i_1` at commit 92dfd6e.
