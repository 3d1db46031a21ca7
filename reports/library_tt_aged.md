# Characterization at tt_025C_1v80_aged

Written by `apex-drift derate --corner tt` with ngspice-45 : Circuit level simulation program.

| Cell | Function | Arc groups | Decks |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | (!A) | A negative_unate (1 side state) | 14 |
| sky130_fd_sc_hd__nor3_1 | (!A&!B&!C) | A negative_unate (1 side state), B negative_unate (1 side state), C negative_unate (1 side state) | 22 |
| sky130_fd_sc_hd__a21oi_2 | (!A1&!B1) \| (!A2&!B1) | A1 negative_unate (1 side state), A2 negative_unate (1 side state), B1 negative_unate (3 side states) | 44 |
| sky130_fd_sc_hd__mux2i_1 | (!A0&!S) \| (!A1&S) | A0 negative_unate (2 side states), A1 negative_unate (2 side states), S positive_unate (1 side state), S negative_unate (1 side state) | 46 |
| sky130_fd_sc_hd__xor2_1 | (!A&B) \| (A&!B) | A positive_unate (1 side state), A negative_unate (1 side state), B positive_unate (1 side state), B negative_unate (1 side state) | 28 |

| Run | Value |
| --- | --- |
| ngspice runs | 0 |
| transients simulated for the tables | 0 |
| transients simulated to judge the cells | 0 |
| cache hits | 304 |
| retries after a missed crossing | 0 |
| workers | 8 |
| wall time (s) | 1.6 |

## Cells written

A cell is written when its worst unseen-point error is at most the bound. The corner is unlike the kit's by design, so its median error against the kit's tables is given and not judged.

| Cell | Kit median (%) | Points | Worst unseen-point error over bound | Points | Written |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | 5.05 | 780 | 0.335 | 208 | yes |
| sky130_fd_sc_hd__nor3_1 | 11.46 | 1248 | 0.392 | 588 | yes |
| sky130_fd_sc_hd__a21oi_2 | 4.92 | 3744 | 0.371 | 784 | yes |
| sky130_fd_sc_hd__mux2i_1 | 6.73 | 4608 | 0.378 | 1176 | yes |
| sky130_fd_sc_hd__xor2_1 | 13.17 | 1584 | 0.473 | 784 | yes |

A conditional timing group (one side state under `when`) is judged at its own unseen points. One over the bound is left out and its default group, the slowest state, is kept.

| Cell | Arc | when | Worst unseen-point error over bound | Points | Written |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | `!A1&!A2` | 0.362 | 196 | yes |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | `A1&!A2` | 0.327 | 196 | yes |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | `!A1&A2` | 0.355 | 196 | yes |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | `!A1&!S` | 0.283 | 196 | yes |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | `A1&!S` | 0.364 | 196 | yes |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | `!A0&S` | 0.225 | 196 | yes |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | `A0&S` | 0.264 | 196 | yes |

## Conditional timing groups

An arc group that more than one side state sensitizes has, besides its default group (the slowest state at every point), one timing group per side state under `when` and `sdf_cond`, from the same table runs. Delays are interpolated from the characterized tables at the kit's middle point, the middle value of each of the kit's axes. The spread is (slowest - fastest) / slowest over the states of one arc group. The default group carries the slowest state's own transition, so a faster state's transition can lie above it, and OpenSTA without case analysis hands on the largest transition of every group of an arc. The last two columns give the largest such excess over the grid's points.

| Cell | Arc | when | sdf_cond | Middle point | cell_rise (ps) | cell_fall (ps) | Rise transition over the default's (ps) | Fall transition over the default's (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | `!A1&!A2` | `A1 == 1'b0 && A2 == 1'b0` | 0.1225 ns, 0.008006 pF | 127.05 | 59.84 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | `A1&!A2` | `A1 == 1'b1 && A2 == 1'b0` | 0.1225 ns, 0.008006 pF | 170.92 | 60.58 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | `!A1&A2` | `A1 == 1'b0 && A2 == 1'b1` | 0.1225 ns, 0.008006 pF | 148.18 | 60.21 | 0.00 | 0.00 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | `!A1&!S` | `A1 == 1'b0 && S == 1'b0` | 0.1225 ns, 0.00586 pF | 185.09 | 101.26 | 65.97 | 0.00 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | `A1&!S` | `A1 == 1'b1 && S == 1'b0` | 0.1225 ns, 0.00586 pF | 216.68 | 91.87 | 0.00 | 76.76 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | `!A0&S` | `A0 == 1'b0 && S == 1'b1` | 0.1225 ns, 0.00586 pF | 188.63 | 104.79 | 115.19 | 0.00 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | `A0&S` | `A0 == 1'b1 && S == 1'b1` | 0.1225 ns, 0.00586 pF | 219.87 | 92.50 | 0.00 | 73.65 |

| Cell | Arc | States | cell_rise spread (%) | cell_fall spread (%) |
| --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | 3 | 25.7 | 1.2 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | 2 | 14.6 | 9.3 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | 2 | 14.2 | 11.7 |

## Pin capacitance

`rise_capacitance` and `fall_capacitance` are written by the delay matching balanced over fanouts and receiver loads, and `capacitance` is their mean. Each value is in fF as rise / fall. The whole swing is the charge from DC to DC over the supply. The window is the charge from the start of the input ramp to its 50 % point over half the supply. Both are taken at the kit's middle input transition with the output on the grid's lightest load. Delay matching is the capacitor that gives sky130_fd_sc_hd__a21oi_2 (through A1) at the same transition the same 50 % delay as copies of the pin. On one copy, its output on the lightest load, it is the largest over the pin's side states. Balanced, it is matched on one copy and on as many copies as load the driver to its largest table load (at most 64), with the copies' outputs on the lightest and on the cell's largest table load and the copy that a path goes on through on either. Each net is matched on the driver's own delay, and on the delay through that copy to its output, where each capacitor of the sweep drives a copy through a unit-gain buffer; the second error is scaled to the driver's stage delay. The written value is the one whose worst of these errors over every side state, count and load is the least. The kit's shipped values are shown for comparison only.

| Cell | Pin | Whole swing | Window | Matched on one copy | Balanced over fanouts and loads | Written | Shipped |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A | 9.537 / 9.538 | 8.753 / 7.464 | 8.884 / 7.410 | 9.794 / 8.782 | 9.794 / 8.782 | 9.408 / 8.600 |
| sky130_fd_sc_hd__nor3_1 | A | 2.571 / 2.590 | 2.338 / 2.054 | 2.311 / 2.053 | 2.628 / 2.242 | 2.628 / 2.242 | 2.551 / 2.331 |
| sky130_fd_sc_hd__nor3_1 | B | 2.701 / 2.719 | 2.314 / 2.065 | 2.250 / 2.043 | 2.746 / 2.360 | 2.746 / 2.360 | 2.530 / 2.231 |
| sky130_fd_sc_hd__nor3_1 | C | 2.494 / 2.496 | 2.179 / 1.954 | 2.086 / 1.932 | 2.575 / 2.188 | 2.575 / 2.188 | 2.495 / 2.155 |
| sky130_fd_sc_hd__a21oi_2 | A1 | 4.616 / 4.660 | 4.274 / 3.735 | 4.222 / 3.717 | 4.635 / 4.215 | 4.635 / 4.215 | 4.606 / 4.279 |
| sky130_fd_sc_hd__a21oi_2 | A2 | 5.022 / 5.035 | 4.689 / 4.091 | 4.639 / 4.090 | 5.220 / 4.569 | 5.220 / 4.569 | 5.052 / 4.609 |
| sky130_fd_sc_hd__a21oi_2 | B1 | 4.790 / 4.790 | 4.389 / 3.801 | 4.281 / 3.771 | 5.032 / 4.338 | 5.032 / 4.338 | 4.707 / 4.119 |
| sky130_fd_sc_hd__mux2i_1 | A0 | 2.426 / 2.427 | 2.189 / 1.940 | 2.127 / 1.911 | 2.422 / 2.184 | 2.422 / 2.184 | 2.315 / 2.099 |
| sky130_fd_sc_hd__mux2i_1 | A1 | 2.661 / 2.681 | 2.301 / 2.057 | 2.237 / 2.022 | 2.631 / 2.373 | 2.631 / 2.373 | 2.364 / 2.155 |
| sky130_fd_sc_hd__mux2i_1 | S | 4.933 / 4.919 | 4.505 / 3.936 | 4.451 / 3.925 | 5.218 / 4.455 | 5.218 / 4.455 | 4.829 / 4.476 |
| sky130_fd_sc_hd__xor2_1 | A | 4.397 / 4.395 | 4.326 / 3.763 | 4.280 / 3.768 | 4.513 / 4.012 | 4.513 / 4.012 | 4.544 / 4.210 |
| sky130_fd_sc_hd__xor2_1 | B | 4.295 / 4.354 | 4.540 / 3.945 | 4.481 / 3.924 | 4.384 / 3.935 | 4.384 / 3.935 | 4.509 / 4.170 |

The window depends on the input transition, because a slower edge lets more Miller charge in before its 50 % point. The table gives it at the kit's first, middle and last transitions, with the output on the lightest load.

| Cell | Pin | 0.01 ns | 0.122474 ns | 1.5 ns |
| --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A | 7.097 / 6.963 | 8.753 / 7.464 | 10.910 / 7.571 |
| sky130_fd_sc_hd__nor3_1 | A | 2.179 / 1.958 | 2.338 / 2.054 | 2.551 / 2.090 |
| sky130_fd_sc_hd__nor3_1 | B | 2.067 / 1.929 | 2.314 / 2.065 | 2.680 / 2.112 |
| sky130_fd_sc_hd__nor3_1 | C | 1.932 / 1.827 | 2.179 / 1.954 | 2.599 / 1.985 |
| sky130_fd_sc_hd__a21oi_2 | A1 | 4.023 / 3.466 | 4.274 / 3.735 | 4.669 / 3.794 |
| sky130_fd_sc_hd__a21oi_2 | A2 | 4.350 / 3.968 | 4.689 / 4.091 | 5.170 / 4.153 |
| sky130_fd_sc_hd__a21oi_2 | B1 | 3.674 / 3.597 | 4.389 / 3.801 | 5.273 / 3.855 |
| sky130_fd_sc_hd__mux2i_1 | A0 | 1.959 / 1.789 | 2.189 / 1.940 | 2.521 / 1.979 |
| sky130_fd_sc_hd__mux2i_1 | A1 | 2.033 / 1.889 | 2.301 / 2.057 | 2.698 / 2.101 |
| sky130_fd_sc_hd__mux2i_1 | S | 4.122 / 3.748 | 4.505 / 3.936 | 5.084 / 3.984 |
| sky130_fd_sc_hd__xor2_1 | A | 4.013 / 3.610 | 4.326 / 3.763 | 4.563 / 3.812 |
| sky130_fd_sc_hd__xor2_1 | B | 4.091 / 3.730 | 4.540 / 3.945 | 5.037 / 3.983 |

### Single-stage checks

Every pin in every side state is driven by sky130_fd_sc_hd__inv_4 (through A) and sky130_fd_sc_hd__nor3_1 (through A) at input transitions of 0.0531329 ns and 0.282311 ns, rising and falling, into one copy with the pin's own output on 0.0005 pF, 0.0167788 pF, 0.00510857 pF, 0.00800574 pF, 0.0058598 pF and 0.00620138 pF, and into as many copies as load the driver to its largest table load (at most 16) with each output on the first of them. Error is the driver's delay into the written capacitors against its delay into the copies, so a negative error makes STA fast. A row gives the largest error in size over drivers, transitions, loads, copies, edges and side states.

| Cell | Pin | Whole swing (%) | Window (%) | Matched on one copy (%) | Balanced over fanouts and loads (%) | Worst case of the written method |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A | +21.2 | -21.9 | -20.9 | -13.8 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 5 copies, rising, output on 0.0005 pF: 1354.75 ps against 1571.3 ps |
| sky130_fd_sc_hd__nor3_1 | A | +18.4 | -8.6 | -9.5 | +8.0 | sky130_fd_sc_hd__inv_4 at 0.0531329 ns into 16 copies, rising, !B&!C, output on 0.0005 pF: 121.824 ps against 112.766 ps |
| sky130_fd_sc_hd__nor3_1 | B | +22.4 | -20.1 | -22.0 | +12.1 | sky130_fd_sc_hd__inv_4 at 0.0531329 ns into 16 copies, rising, !A&!C, output on 0.0005 pF: 125.503 ps against 111.981 ps |
| sky130_fd_sc_hd__nor3_1 | C | +19.3 | -19.5 | -22.4 | +11.6 | sky130_fd_sc_hd__inv_4 at 0.0531329 ns into 16 copies, rising, !A&!B, output on 0.0005 pF: 120.175 ps against 107.662 ps |
| sky130_fd_sc_hd__a21oi_2 | A1 | +18.3 | -11.2 | -12.1 | +9.2 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 11 copies, falling, A2&!B1, output on 0.0005 pF: 193.342 ps against 177.026 ps |
| sky130_fd_sc_hd__a21oi_2 | A2 | +16.8 | -9.4 | -10.2 | +8.4 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 9 copies, falling, A1&!B1, output on 0.0005 pF: 176.109 ps against 162.535 ps |
| sky130_fd_sc_hd__a21oi_2 | B1 | +19.2 | -21.3 | -23.0 | -11.2 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 10 copies, rising, !A1&A2, output on 0.0005 pF: 1387.92 ps against 1563.03 ps |
| sky130_fd_sc_hd__mux2i_1 | A0 | +17.4 | -13.4 | -15.5 | +8.5 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 16 copies, falling, !A1&!S, output on 0.0005 pF: 155.801 ps against 143.586 ps |
| sky130_fd_sc_hd__mux2i_1 | A1 | +21.4 | -15.7 | -17.7 | +10.6 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 16 copies, falling, !A0&S, output on 0.0005 pF: 165.755 ps against 149.877 ps |
| sky130_fd_sc_hd__mux2i_1 | S | +18.4 | -13.9 | -14.8 | +10.8 | sky130_fd_sc_hd__inv_4 at 0.0531329 ns into 16 copies, rising, A0&!A1, output on 0.0005 pF: 202.396 ps against 182.593 ps |
| sky130_fd_sc_hd__xor2_1 | A | +13.0 | -5.7 | -6.6 | +5.2 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 11 copies, falling, B, output on 0.0005 pF: 185.998 ps against 176.855 ps |
| sky130_fd_sc_hd__xor2_1 | B | -16.9 | +14.2 | -13.7 | -15.4 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 11 copies, rising, !A, output on 0.0005 pF: 1336.42 ps against 1578.98 ps |

| Method | Worst error (%) | Where |
| --- | --- | --- |
| whole swing | +22.4 | B of sky130_fd_sc_hd__nor3_1, sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 16 copies, falling, !A&!C, output on 0.0005 pF: 183.921 ps against 150.213 ps |
| window to the input's 50 % point | -21.9 | A of sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 5 copies, rising, output on 0.0005 pF: 1227.21 ps against 1571.3 ps |
| delay matching on one copy | -23.0 | B1 of sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 10 copies, rising, !A1&A2, output on 0.0005 pF: 1203.77 ps against 1563.03 ps |
| delay matching balanced over fanouts and receiver loads | -15.4 | B of sky130_fd_sc_hd__xor2_1, sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 11 copies, rising, !A, output on 0.0005 pF: 1336.42 ps against 1578.98 ps |

## Unseen points

Written by `apex-drift unseen --corner tt --aged --gate`: the written tables against direct runs of the table deck at points that neither the grid nor its refinement simulated, drawn in log transition and log load with one point in the last interval of both axes. Error is |table - direct| over 5 % of direct or 2 ps, whichever is larger; the specification holds it to at most 1. 2554 transients.

| Cell | Arc | Grid | Refinement rounds | Points | Worst error over bound | Table | Transition (ns) | Load (pF) | Table (ps) | Direct (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A negative_unate | 13 x 15 | 4 | 52 | 0.335 | cell_fall | 0.3337 | 0.002087 | 31.09 | 31.76 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | 13 x 8 | 3 | 49 | 0.349 | fall_transition | 0.3153 | 0.03127 | 181.09 | 177.99 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | 13 x 8 | 3 | 49 | 0.390 | cell_fall | 1.296 | 0.03643 | 473.48 | 482.90 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | 13 x 8 | 3 | 49 | 0.392 | cell_fall | 0.5708 | 0.03008 | 296.88 | 302.82 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | 13 x 12 | 3 | 49 | 0.371 | fall_transition | 0.03766 | 0.001033 | 24.79 | 24.05 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | 13 x 12 | 3 | 49 | 0.251 | cell_fall | 0.3761 | 0.01144 | 150.91 | 152.83 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | 13 x 12 | 3 | 49 | 0.332 | cell_fall | 0.3835 | 0.07134 | 266.76 | 271.26 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when !A1&!A2 | 13 x 12 | 3 | 49 | 0.362 | cell_fall | 0.3607 | 0.001915 | 46.20 | 47.06 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when A1&!A2 | 13 x 12 | 3 | 49 | 0.327 | cell_fall | 0.405 | 0.003763 | 62.86 | 63.90 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when !A1&A2 | 13 x 12 | 3 | 49 | 0.355 | cell_fall | 0.341 | 0.0007824 | 36.46 | 37.17 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | 12 x 12 | 3 | 49 | 0.248 | cell_fall | 0.3638 | 0.001577 | 106.25 | 107.59 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when !A1&!S | 12 x 12 | 3 | 49 | 0.283 | cell_fall | 0.3592 | 0.007479 | 169.58 | 172.01 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when A1&!S | 12 x 12 | 3 | 49 | 0.364 | fall_transition | 0.03625 | 0.001347 | 38.74 | 38.01 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | 12 x 12 | 3 | 49 | 0.378 | fall_transition | 0.03676 | 0.0006192 | 28.26 | 27.50 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when !A0&S | 12 x 12 | 3 | 49 | 0.225 | cell_fall | 0.3784 | 0.005088 | 156.67 | 158.45 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when A0&S | 12 x 12 | 3 | 49 | 0.264 | cell_fall | 1.261 | 0.003743 | 139.14 | 141.00 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | 12 x 12 | 3 | 49 | 0.121 | fall_transition | 0.8019 | 0.001121 | 38.52 | 38.76 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | 12 x 12 | 3 | 49 | 0.152 | cell_fall | 0.9302 | 0.01651 | 333.14 | 335.69 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | 11 x 9 | 3 | 49 | 0.186 | cell_rise | 0.865 | 0.001156 | 209.81 | 211.78 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | 11 x 9 | 3 | 49 | 0.376 | cell_fall | 1.29 | 0.04656 | 627.72 | 639.76 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | 11 x 9 | 3 | 49 | 0.193 | fall_transition | 1.097 | 0.0473 | 233.51 | 231.28 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | 11 x 9 | 3 | 49 | 0.473 | cell_fall | 1.227 | 0.04512 | 653.70 | 669.54 |
