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

Bound: 5 % or 0.1 fF, whichever is larger.

Made by `pincap --build build -j 8 report tt clkbuf_8 mux2i_1` at commit 92dfd6e.
