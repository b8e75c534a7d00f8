# Kit median check, hand-made case

A hand-made report in the form of `pincap check kit-median`, for the test of
`probes/kit_median_subset.py`. Each kit figure is 2 fF, so each error is the
share by which ours differs from 2 fF.

## Written library

### Written library, full netlists

Median of abs(error) 8.00 % over 5 of the population's 5 pins, bound 10 %.
The largest error is ebufn_2 A fall_capacitance, -50.00 %.

| Cell | Source | Pins | Median of abs(error) % |
|---|---|---|---|
| clkbuf_8 | written | 1 | 6.00 |

| Cell | Pin | Attribute | Source | Ours fF | Kit fF | Error % |
|---|---|---|---|---|---|---|
| clkbuf_8 | A | capacitance | written | 2.2000 | 2.0000 | +10.00 |
| clkbuf_8 | A | rise_capacitance | written | 2.0400 | 2.0000 | +2.00 |
| clkbuf_8 | A | fall_capacitance | written | 1.8800 | 2.0000 | -6.00 |
| mux2i_1 | A0 | capacitance | written | 2.0800 | 2.0000 | +4.00 |
| mux2i_1 | A0 | rise_capacitance | written | 1.9800 | 2.0000 | -1.00 |
| mux2i_1 | A0 | fall_capacitance | written | 2.1600 | 2.0000 | +8.00 |
| mux2i_1 | A1 | capacitance | written | 2.2400 | 2.0000 | +12.00 |
| mux2i_1 | A1 | rise_capacitance | written | 2.0600 | 2.0000 | +3.00 |
| mux2i_1 | A1 | fall_capacitance | written | 1.6000 | 2.0000 | -20.00 |
| mux2i_1 | S | capacitance | written | 2.1000 | 2.0000 | +5.00 |
| mux2i_1 | S | rise_capacitance | written | 2.1400 | 2.0000 | +7.00 |
| mux2i_1 | S | fall_capacitance | written | 1.8200 | 2.0000 | -9.00 |
| ebufn_2 | A | capacitance | written | 2.6000 | 2.0000 | +30.00 |
| ebufn_2 | A | rise_capacitance | written | 2.8000 | 2.0000 | +40.00 |
| ebufn_2 | A | fall_capacitance | written | 1.0000 | 2.0000 | -50.00 |

### Written library, plain netlists

Median of abs(error) 50.00 % over 1 of the population's 1 pins, bound 25 %.

| Cell | Pin | Attribute | Source | Ours fF | Kit fF | Error % |
|---|---|---|---|---|---|---|
| clkbuf_8 | A | capacitance | written | 1.0000 | 2.0000 | -50.00 |
| clkbuf_8 | A | rise_capacitance | written | 1.0000 | 2.0000 | -50.00 |
| clkbuf_8 | A | fall_capacitance | written | 1.0000 | 2.0000 | -50.00 |
