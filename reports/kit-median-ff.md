# Kit median check, corner ff

This report compares the pin capacitance of the interface cells with the kit's
Liberty of corner ff. For each input pin and each of `capacitance`,
`rise_capacitance` and `fall_capacitance` the check takes error = (ours - kit) / kit,
and it judges the median of abs(error) over all pins and attributes against the
bounds of `spec/accuracy.toml`. The written-library gate reads the merged library
and the model files. The own-decks gate runs its own reference-point decks on
every cell of `cells.toml`, every side state of every pin.

You read the verdict first, then any failed points, then each pin in the tables.
You make a gate's part again with the command it names.

## Verdict

| Gate | Netlists | Pins | Median of abs(error) % | Bound % | Result |
|---|---|---|---|---|---|
| Written library | - | - | - | - | not run |
| Own decks | full | 17 | 7.05 | 10 | pass |
| Own decks | plain | 17 | 19.80 | 25 | pass |

## Own decks

Made by `pincap --build build -j 8 check kit-median --gates own tt ss ff` at commit 3c8b5dd.
The decks of all corners of that run took 4 s.

### Own decks, full netlists

Median of abs(error) 7.05 % over 17 pins, bound 10 %.
The largest error is mux2i_1 A1 fall_capacitance, +24.98 %.

| Cell | Pin | Attribute | Ours fF | Kit fF | Error % |
|---|---|---|---|---|---|
| clkbuf_8 | A | capacitance | 4.3095 | 3.9570 | +8.91 |
| clkbuf_8 | A | rise_capacitance | 4.3096 | 4.1900 | +2.85 |
| clkbuf_8 | A | fall_capacitance | 4.3095 | 3.7240 | +15.72 |
| mux2i_1 | A0 | capacitance | 2.4824 | 2.2110 | +12.28 |
| mux2i_1 | A0 | rise_capacitance | 2.4825 | 2.3190 | +7.05 |
| mux2i_1 | A0 | fall_capacitance | 2.4824 | 2.1030 | +18.04 |
| mux2i_1 | A1 | capacitance | 2.7012 | 2.2680 | +19.10 |
| mux2i_1 | A1 | rise_capacitance | 2.7015 | 2.3750 | +13.75 |
| mux2i_1 | A1 | fall_capacitance | 2.7009 | 2.1610 | +24.98 |
| mux2i_1 | S | capacitance | 4.9286 | 4.6850 | +5.20 |
| mux2i_1 | S | rise_capacitance | 4.9343 | 4.8700 | +1.32 |
| mux2i_1 | S | fall_capacitance | 4.9228 | 4.5000 | +9.40 |
| ebufn_2 | A | capacitance | 2.0393 | 1.8820 | +8.36 |
| ebufn_2 | A | rise_capacitance | 2.0393 | 1.9560 | +4.26 |
| ebufn_2 | A | fall_capacitance | 2.0393 | 1.8080 | +12.79 |
| ebufn_2 | TE_B | capacitance | 4.2678 | 4.0650 | +4.99 |
| ebufn_2 | TE_B | rise_capacitance | 4.2678 | 4.3770 | -2.49 |
| ebufn_2 | TE_B | fall_capacitance | 4.2678 | 3.7520 | +13.75 |
| a2bb2o_4 | A1_N | capacitance | 5.1676 | 4.9060 | +5.33 |
| a2bb2o_4 | A1_N | rise_capacitance | 5.1677 | 5.1530 | +0.28 |
| a2bb2o_4 | A1_N | fall_capacitance | 5.1675 | 4.6590 | +10.92 |
| a2bb2o_4 | A2_N | capacitance | 4.8215 | 4.4620 | +8.06 |
| a2bb2o_4 | A2_N | rise_capacitance | 4.8215 | 4.7500 | +1.50 |
| a2bb2o_4 | A2_N | fall_capacitance | 4.8215 | 4.1740 | +15.51 |
| a2bb2o_4 | B1 | capacitance | 5.1231 | 4.7840 | +7.09 |
| a2bb2o_4 | B1 | rise_capacitance | 5.1402 | 5.0160 | +2.48 |
| a2bb2o_4 | B1 | fall_capacitance | 5.1061 | 4.5530 | +12.15 |
| a2bb2o_4 | B2 | capacitance | 4.7095 | 4.3940 | +7.18 |
| a2bb2o_4 | B2 | rise_capacitance | 4.7095 | 4.5890 | +2.63 |
| a2bb2o_4 | B2 | fall_capacitance | 4.7095 | 4.2000 | +12.13 |
| fa_1 | A | capacitance | 7.4910 | 6.9880 | +7.20 |
| fa_1 | A | rise_capacitance | 7.5056 | 7.1680 | +4.71 |
| fa_1 | A | fall_capacitance | 7.4763 | 6.8080 | +9.82 |
| fa_1 | B | capacitance | 6.4975 | 6.2660 | +3.69 |
| fa_1 | B | rise_capacitance | 6.4987 | 6.2840 | +3.42 |
| fa_1 | B | fall_capacitance | 6.4963 | 6.2490 | +3.96 |
| fa_1 | CIN | capacitance | 4.9737 | 4.6750 | +6.39 |
| fa_1 | CIN | rise_capacitance | 4.9532 | 4.7600 | +4.06 |
| fa_1 | CIN | fall_capacitance | 4.9943 | 4.5900 | +8.81 |
| sdfxtp_1 | CLK | capacitance | 2.0719 | 1.8500 | +11.99 |
| sdfxtp_1 | CLK | rise_capacitance | 2.0719 | 1.9520 | +6.14 |
| sdfxtp_1 | CLK | fall_capacitance | 2.0719 | 1.7490 | +18.46 |
| sdfxtp_1 | D | capacitance | 1.5892 | 1.7460 | -8.98 |
| sdfxtp_1 | D | rise_capacitance | 1.5815 | 1.8240 | -13.30 |
| sdfxtp_1 | D | fall_capacitance | 1.5969 | 1.6680 | -4.26 |
| sdfxtp_1 | SCD | capacitance | 1.8459 | 1.8690 | -1.24 |
| sdfxtp_1 | SCD | rise_capacitance | 1.8477 | 1.9620 | -5.83 |
| sdfxtp_1 | SCD | fall_capacitance | 1.8441 | 1.7750 | +3.89 |
| sdfxtp_1 | SCE | capacitance | 3.9312 | 3.8390 | +2.40 |
| sdfxtp_1 | SCE | rise_capacitance | 3.9194 | 3.9710 | -1.30 |
| sdfxtp_1 | SCE | fall_capacitance | 3.9429 | 3.7060 | +6.39 |

### Own decks, plain netlists

Median of abs(error) 19.80 % over 17 pins, bound 25 %.
The largest error is fa_1 CIN rise_capacitance, -43.98 %.

| Cell | Pin | Attribute | Ours fF | Kit fF | Error % |
|---|---|---|---|---|---|
| clkbuf_8 | A | capacitance | 3.4786 | 3.9570 | -12.09 |
| clkbuf_8 | A | rise_capacitance | 3.4786 | 4.1900 | -16.98 |
| clkbuf_8 | A | fall_capacitance | 3.4785 | 3.7240 | -6.59 |
| mux2i_1 | A0 | capacitance | 2.0963 | 2.2110 | -5.19 |
| mux2i_1 | A0 | rise_capacitance | 2.0963 | 2.3190 | -9.60 |
| mux2i_1 | A0 | fall_capacitance | 2.0963 | 2.1030 | -0.32 |
| mux2i_1 | A1 | capacitance | 2.0963 | 2.2680 | -7.57 |
| mux2i_1 | A1 | rise_capacitance | 2.0963 | 2.3750 | -11.73 |
| mux2i_1 | A1 | fall_capacitance | 2.0963 | 2.1610 | -2.99 |
| mux2i_1 | S | capacitance | 4.0193 | 4.6850 | -14.21 |
| mux2i_1 | S | rise_capacitance | 4.0295 | 4.8700 | -17.26 |
| mux2i_1 | S | fall_capacitance | 4.0090 | 4.5000 | -10.91 |
| ebufn_2 | A | capacitance | 1.3657 | 1.8820 | -27.43 |
| ebufn_2 | A | rise_capacitance | 1.3657 | 1.9560 | -30.18 |
| ebufn_2 | A | fall_capacitance | 1.3657 | 1.8080 | -24.46 |
| ebufn_2 | TE_B | capacitance | 3.2961 | 4.0650 | -18.91 |
| ebufn_2 | TE_B | rise_capacitance | 3.2962 | 4.3770 | -24.69 |
| ebufn_2 | TE_B | fall_capacitance | 3.2961 | 3.7520 | -12.15 |
| a2bb2o_4 | A1_N | capacitance | 4.1327 | 4.9060 | -15.76 |
| a2bb2o_4 | A1_N | rise_capacitance | 4.1327 | 5.1530 | -19.80 |
| a2bb2o_4 | A1_N | fall_capacitance | 4.1327 | 4.6590 | -11.30 |
| a2bb2o_4 | A2_N | capacitance | 4.1927 | 4.4620 | -6.04 |
| a2bb2o_4 | A2_N | rise_capacitance | 4.1927 | 4.7500 | -11.73 |
| a2bb2o_4 | A2_N | fall_capacitance | 4.1927 | 4.1740 | +0.45 |
| a2bb2o_4 | B1 | capacitance | 4.0396 | 4.7840 | -15.56 |
| a2bb2o_4 | B1 | rise_capacitance | 4.0544 | 5.0160 | -19.17 |
| a2bb2o_4 | B1 | fall_capacitance | 4.0249 | 4.5530 | -11.60 |
| a2bb2o_4 | B2 | capacitance | 4.1316 | 4.3940 | -5.97 |
| a2bb2o_4 | B2 | rise_capacitance | 4.1316 | 4.5890 | -9.97 |
| a2bb2o_4 | B2 | fall_capacitance | 4.1316 | 4.2000 | -1.63 |
| fa_1 | A | capacitance | 4.0301 | 6.9880 | -42.33 |
| fa_1 | A | rise_capacitance | 4.0457 | 7.1680 | -43.56 |
| fa_1 | A | fall_capacitance | 4.0145 | 6.8080 | -41.03 |
| fa_1 | B | capacitance | 3.7290 | 6.2660 | -40.49 |
| fa_1 | B | rise_capacitance | 3.7468 | 6.2840 | -40.37 |
| fa_1 | B | fall_capacitance | 3.7112 | 6.2490 | -40.61 |
| fa_1 | CIN | capacitance | 2.6829 | 4.6750 | -42.61 |
| fa_1 | CIN | rise_capacitance | 2.6665 | 4.7600 | -43.98 |
| fa_1 | CIN | fall_capacitance | 2.6993 | 4.5900 | -41.19 |
| sdfxtp_1 | CLK | capacitance | 1.3657 | 1.8500 | -26.18 |
| sdfxtp_1 | CLK | rise_capacitance | 1.3657 | 1.9520 | -30.03 |
| sdfxtp_1 | CLK | fall_capacitance | 1.3657 | 1.7490 | -21.91 |
| sdfxtp_1 | D | capacitance | 1.1231 | 1.7460 | -35.68 |
| sdfxtp_1 | D | rise_capacitance | 1.1169 | 1.8240 | -38.77 |
| sdfxtp_1 | D | fall_capacitance | 1.1293 | 1.6680 | -32.30 |
| sdfxtp_1 | SCD | capacitance | 1.2489 | 1.8690 | -33.18 |
| sdfxtp_1 | SCD | rise_capacitance | 1.2512 | 1.9620 | -36.23 |
| sdfxtp_1 | SCD | fall_capacitance | 1.2467 | 1.7750 | -29.76 |
| sdfxtp_1 | SCE | capacitance | 2.4449 | 3.8390 | -36.32 |
| sdfxtp_1 | SCE | rise_capacitance | 2.4345 | 3.9710 | -38.69 |
| sdfxtp_1 | SCE | fall_capacitance | 2.4552 | 3.7060 | -33.75 |

## Written library

The written-library gate has not run at ff: it needs the merged library
`lib/ff/iris_pincap__ff.lib` in the build folder.
