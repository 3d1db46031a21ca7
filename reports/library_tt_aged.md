# Characterization at tt_025C_1v80_aged

Written by `apex-drift derate --corner tt` with ngspice-45 : Circuit level simulation program.

| Cell | Function | Arc groups | Decks |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | (!A) | A negative_unate (1 side state) | 12 |
| sky130_fd_sc_hd__nor3_1 | (!A&!B&!C) | A negative_unate (1 side state), B negative_unate (1 side state), C negative_unate (1 side state) | 18 |
| sky130_fd_sc_hd__a21oi_2 | (!A1&!B1) \| (!A2&!B1) | A1 negative_unate (1 side state), A2 negative_unate (1 side state), B1 negative_unate (3 side states) | 38 |
| sky130_fd_sc_hd__mux2i_1 | (!A0&!S) \| (!A1&S) | A0 negative_unate (2 side states), A1 negative_unate (2 side states), S positive_unate (1 side state), S negative_unate (1 side state) | 39 |
| sky130_fd_sc_hd__xor2_1 | (!A&B) \| (A&!B) | A positive_unate (1 side state), A negative_unate (1 side state), B positive_unate (1 side state), B negative_unate (1 side state) | 23 |

| Run | Value |
| --- | --- |
| ngspice runs | 275 |
| transients simulated for the tables | 5194 |
| transients simulated to judge the cells | 2554 |
| cache hits | 5 |
| retries after a missed crossing | 0 |
| workers | 6 |
| wall time (s) | 329.7 |

## Cells written

A cell is written when its worst unseen-point error is at most the bound. The corner is unlike the kit's by design, so its median error against the kit's tables is given and not judged.

| Cell | Kit median (%) | Points | Worst unseen-point error over bound | Points | Written |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | 5.00 | 780 | 0.336 | 208 | yes |
| sky130_fd_sc_hd__nor3_1 | 11.18 | 1248 | 0.393 | 588 | yes |
| sky130_fd_sc_hd__a21oi_2 | 4.88 | 3744 | 0.371 | 784 | yes |
| sky130_fd_sc_hd__mux2i_1 | 6.78 | 4608 | 0.375 | 1176 | yes |
| sky130_fd_sc_hd__xor2_1 | 13.08 | 1584 | 0.474 | 784 | yes |

A conditional timing group (one side state under `when`) is judged at its own unseen points. One over the bound is left out and its default group, the slowest state, is kept.

| Cell | Arc | when | Worst unseen-point error over bound | Points | Written |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | `!A1&!A2` | 0.365 | 196 | yes |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | `A1&!A2` | 0.325 | 196 | yes |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | `!A1&A2` | 0.358 | 196 | yes |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | `!A1&!S` | 0.282 | 196 | yes |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | `A1&!S` | 0.363 | 196 | yes |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | `!A0&S` | 0.225 | 196 | yes |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | `A0&S` | 0.262 | 196 | yes |

## Conditional timing groups

An arc group that more than one side state sensitizes has, besides its default group (the slowest state at every point), one timing group per side state under `when` and `sdf_cond`, from the same table runs. Delays are interpolated from the characterized tables at the kit's middle point, the middle value of each of the kit's axes. The spread is (slowest - fastest) / slowest over the states of one arc group. The default group carries the slowest state's own transition, so a faster state's transition can lie above it, and OpenSTA without case analysis hands on the largest transition of every group of an arc. The last two columns give the largest such excess over the grid's points.

| Cell | Arc | when | sdf_cond | Middle point | cell_rise (ps) | cell_fall (ps) | Rise transition over the default's (ps) | Fall transition over the default's (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | `!A1&!A2` | `A1 == 1'b0 && A2 == 1'b0` | 0.1225 ns, 0.008006 pF | 126.99 | 59.74 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | `A1&!A2` | `A1 == 1'b1 && A2 == 1'b0` | 0.1225 ns, 0.008006 pF | 170.83 | 60.49 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | `!A1&A2` | `A1 == 1'b0 && A2 == 1'b1` | 0.1225 ns, 0.008006 pF | 148.10 | 60.12 | 0.00 | 0.00 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | `!A1&!S` | `A1 == 1'b0 && S == 1'b0` | 0.1225 ns, 0.00586 pF | 185.00 | 101.15 | 65.82 | 0.00 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | `A1&!S` | `A1 == 1'b1 && S == 1'b0` | 0.1225 ns, 0.00586 pF | 216.56 | 91.76 | 0.00 | 76.73 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | `!A0&S` | `A0 == 1'b0 && S == 1'b1` | 0.1225 ns, 0.00586 pF | 188.52 | 104.69 | 115.02 | 0.00 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | `A0&S` | `A0 == 1'b1 && S == 1'b1` | 0.1225 ns, 0.00586 pF | 219.76 | 92.39 | 0.00 | 73.60 |

| Cell | Arc | States | cell_rise spread (%) | cell_fall spread (%) |
| --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | 3 | 25.7 | 1.2 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | 2 | 14.6 | 9.3 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | 2 | 14.2 | 11.7 |

## Pin capacitance

`rise_capacitance` and `fall_capacitance` are written by the delay matching, the largest over the pin's side states, and `capacitance` is their mean. Each value is in fF as rise / fall. The whole swing is the charge from DC to DC over the supply. The window is the charge from the start of the input ramp to its 50 % point over half the supply. Both are taken at the kit's middle input transition with the output on the grid's lightest load. Delay matching is the capacitor that gives sky130_fd_sc_hd__a21oi_2 (through A1) at the same transition the same 50 % delay as the pin. The kit's shipped values are shown for comparison only.

| Cell | Pin | Whole swing | Window | Delay matching | Written | Shipped |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A | 9.538 / 9.539 | 8.758 / 7.465 | 8.901 / 7.421 | 8.901 / 7.421 | 9.408 / 8.600 |
| sky130_fd_sc_hd__nor3_1 | A | 2.571 / 2.591 | 2.338 / 2.055 | 2.313 / 2.056 | 2.313 / 2.056 | 2.551 / 2.331 |
| sky130_fd_sc_hd__nor3_1 | B | 2.702 / 2.719 | 2.315 / 2.065 | 2.252 / 2.045 | 2.252 / 2.045 | 2.530 / 2.231 |
| sky130_fd_sc_hd__nor3_1 | C | 2.494 / 2.496 | 2.180 / 1.954 | 2.087 / 1.935 | 2.087 / 1.935 | 2.495 / 2.155 |
| sky130_fd_sc_hd__a21oi_2 | A1 | 4.617 / 4.660 | 4.275 / 3.735 | 4.228 / 3.712 | 4.228 / 3.712 | 4.606 / 4.279 |
| sky130_fd_sc_hd__a21oi_2 | A2 | 5.022 / 5.036 | 4.690 / 4.091 | 4.645 / 4.095 | 4.645 / 4.095 | 5.052 / 4.609 |
| sky130_fd_sc_hd__a21oi_2 | B1 | 4.790 / 4.790 | 4.392 / 3.802 | 4.286 / 3.766 | 4.286 / 3.766 | 4.707 / 4.119 |
| sky130_fd_sc_hd__mux2i_1 | A0 | 2.427 / 2.427 | 2.190 / 1.940 | 2.130 / 1.913 | 2.130 / 1.913 | 2.315 / 2.099 |
| sky130_fd_sc_hd__mux2i_1 | A1 | 2.662 / 2.682 | 2.302 / 2.057 | 2.238 / 2.025 | 2.238 / 2.025 | 2.364 / 2.155 |
| sky130_fd_sc_hd__mux2i_1 | S | 4.934 / 4.920 | 4.507 / 3.937 | 4.456 / 3.930 | 4.456 / 3.930 | 4.829 / 4.476 |
| sky130_fd_sc_hd__xor2_1 | A | 4.398 / 4.396 | 4.328 / 3.764 | 4.285 / 3.760 | 4.285 / 3.760 | 4.544 / 4.210 |
| sky130_fd_sc_hd__xor2_1 | B | 4.295 / 4.354 | 4.542 / 3.945 | 4.487 / 3.928 | 4.487 / 3.928 | 4.509 / 4.170 |

The window depends on the input transition, because a slower edge lets more Miller charge in before its 50 % point. The table gives it at the kit's first, middle and last transitions, with the output on the lightest load.

| Cell | Pin | 0.01 ns | 0.122474 ns | 1.5 ns |
| --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A | 7.099 / 6.964 | 8.758 / 7.465 | 10.924 / 7.572 |
| sky130_fd_sc_hd__nor3_1 | A | 2.180 / 1.958 | 2.338 / 2.055 | 2.553 / 2.090 |
| sky130_fd_sc_hd__nor3_1 | B | 2.067 / 1.929 | 2.315 / 2.065 | 2.682 / 2.112 |
| sky130_fd_sc_hd__nor3_1 | C | 1.933 / 1.828 | 2.180 / 1.954 | 2.602 / 1.985 |
| sky130_fd_sc_hd__a21oi_2 | A1 | 4.023 / 3.466 | 4.275 / 3.735 | 4.672 / 3.795 |
| sky130_fd_sc_hd__a21oi_2 | A2 | 4.351 / 3.968 | 4.690 / 4.091 | 5.172 / 4.153 |
| sky130_fd_sc_hd__a21oi_2 | B1 | 3.675 / 3.597 | 4.392 / 3.802 | 5.280 / 3.855 |
| sky130_fd_sc_hd__mux2i_1 | A0 | 1.959 / 1.789 | 2.190 / 1.940 | 2.523 / 1.980 |
| sky130_fd_sc_hd__mux2i_1 | A1 | 2.033 / 1.889 | 2.302 / 2.057 | 2.701 / 2.101 |
| sky130_fd_sc_hd__mux2i_1 | S | 4.123 / 3.749 | 4.507 / 3.937 | 5.088 / 3.984 |
| sky130_fd_sc_hd__xor2_1 | A | 4.014 / 3.610 | 4.328 / 3.764 | 4.565 / 3.813 |
| sky130_fd_sc_hd__xor2_1 | B | 4.092 / 3.731 | 4.542 / 3.945 | 5.041 / 3.983 |

### Single-stage checks

Every pin in every side state is driven by sky130_fd_sc_hd__inv_4 (through A) and sky130_fd_sc_hd__nor3_1 (through A) at input transitions of 0.0531329 ns and 0.282311 ns, rising and falling, with the pin's own output on 0.0005 pF, 0.0167788 pF, 0.00510857 pF, 0.00800574 pF, 0.0058598 pF and 0.00620138 pF. Error is the driver's delay into the written capacitor against its delay into the pin, so a negative error makes STA fast. A row gives the largest error in size over drivers, transitions, loads, edges and side states.

| Cell | Pin | Whole swing (%) | Window (%) | Delay matching (%) | Worst case of the written method |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A | +12.7 | -7.6 | -6.7 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, output on 0.0005 pF: 369.57 ps against 396.266 ps |
| sky130_fd_sc_hd__nor3_1 | A | +7.8 | +0.3 | -0.5 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, !B&!C, output on 0.0005 pF: 204.993 ps against 206.026 ps |
| sky130_fd_sc_hd__nor3_1 | B | +9.7 | +0.8 | -1.2 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, !A&!C, output on 0.00510857 pF: 203.44 ps against 205.959 ps |
| sky130_fd_sc_hd__nor3_1 | C | +8.3 | +1.0 | -1.7 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, !A&!B, output on 0.0005 pF: 199.276 ps against 202.771 ps |
| sky130_fd_sc_hd__a21oi_2 | A1 | +9.8 | +0.9 | -1.2 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, A2&!B1, output on 0.0005 pF: 253.116 ps against 256.218 ps |
| sky130_fd_sc_hd__a21oi_2 | A2 | +9.1 | -1.7 | -2.1 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, A1&!B1, output on 0.00800574 pF: 263.561 ps against 269.328 ps |
| sky130_fd_sc_hd__a21oi_2 | B1 | +10.7 | +2.4 | -3.1 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, !A1&!A2, output on 0.0005 pF: 254.567 ps against 262.658 ps |
| sky130_fd_sc_hd__mux2i_1 | A0 | +7.8 | +1.2 | -1.1 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, A1&!S, output on 0.0005 pF: 200.361 ps against 202.642 ps |
| sky130_fd_sc_hd__mux2i_1 | A1 | +9.7 | +1.3 | -1.3 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, A0&S, output on 0.0005 pF: 203.098 ps against 205.734 ps |
| sky130_fd_sc_hd__mux2i_1 | S | +9.9 | -1.4 | -1.9 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, !A0&A1, output on 0.0058598 pF: 258.834 ps against 263.831 ps |
| sky130_fd_sc_hd__xor2_1 | A | +6.6 | -0.9 | -1.3 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, B, output on 0.00620138 pF: 254.547 ps against 257.975 ps |
| sky130_fd_sc_hd__xor2_1 | B | +8.9 | +7.6 | +7.0 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, A, output on 0.00620138 pF: 259.601 ps against 242.648 ps |

| Method | Worst error (%) | Where |
| --- | --- | --- |
| whole swing | +12.7 | A of sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__inv_4 at 0.282311 ns, falling, output on 0.0005 pF: 59.5437 ps against 52.8459 ps |
| window to the input's 50 % point | -7.6 | A of sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, output on 0.0005 pF: 366.028 ps against 396.266 ps |
| delay matching | +7.0 | B of sky130_fd_sc_hd__xor2_1, sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, A, output on 0.00620138 pF: 259.601 ps against 242.648 ps |

## Unseen points

Written by `apex-drift unseen --corner tt --aged`: the written tables against direct runs of the table deck at points that neither the grid nor its refinement simulated, drawn in log transition and log load with one point in the last interval of both axes. Error is |table - direct| over 5 % of direct or 2 ps, whichever is larger; the specification holds it to at most 1. 2554 transients.

| Cell | Arc | Grid | Refinement rounds | Points | Worst error over bound | Table | Transition (ns) | Load (pF) | Table (ps) | Direct (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A negative_unate | 13 x 15 | 4 | 52 | 0.336 | rise_transition | 0.03909 | 0.001443 | 17.46 | 16.78 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | 13 x 8 | 3 | 49 | 0.353 | fall_transition | 0.3153 | 0.03127 | 181.03 | 177.89 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | 13 x 8 | 3 | 49 | 0.390 | cell_fall | 1.296 | 0.03643 | 472.45 | 481.85 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | 13 x 8 | 3 | 49 | 0.393 | cell_fall | 0.5708 | 0.03008 | 296.42 | 302.37 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | 13 x 12 | 3 | 49 | 0.371 | fall_transition | 0.03766 | 0.001033 | 24.78 | 24.04 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | 13 x 12 | 3 | 49 | 0.251 | cell_fall | 0.3761 | 0.01144 | 150.58 | 152.50 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | 13 x 12 | 3 | 49 | 0.333 | cell_fall | 0.3835 | 0.07134 | 266.44 | 270.96 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when !A1&!A2 | 13 x 12 | 3 | 49 | 0.365 | cell_fall | 0.3607 | 0.001915 | 45.93 | 46.78 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when A1&!A2 | 13 x 12 | 3 | 49 | 0.325 | cell_fall | 0.405 | 0.003763 | 62.56 | 63.59 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when !A1&A2 | 13 x 12 | 3 | 49 | 0.358 | cell_fall | 1.45 | 0.004831 | 47.41 | 48.27 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | 12 x 12 | 3 | 49 | 0.248 | cell_fall | 0.3638 | 0.001577 | 105.96 | 107.29 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when !A1&!S | 12 x 12 | 3 | 49 | 0.282 | cell_fall | 0.3592 | 0.007479 | 169.28 | 171.71 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when A1&!S | 12 x 12 | 3 | 49 | 0.363 | fall_transition | 0.03625 | 0.001347 | 38.72 | 37.99 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | 12 x 12 | 3 | 49 | 0.375 | fall_transition | 0.03676 | 0.0006192 | 28.24 | 27.49 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when !A0&S | 12 x 12 | 3 | 49 | 0.225 | cell_fall | 0.3784 | 0.005088 | 156.35 | 158.13 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when A0&S | 12 x 12 | 3 | 49 | 0.262 | cell_fall | 1.261 | 0.003743 | 138.26 | 140.10 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | 12 x 12 | 3 | 49 | 0.116 | fall_transition | 0.8019 | 0.001121 | 38.55 | 38.78 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | 12 x 12 | 3 | 49 | 0.153 | cell_fall | 0.9302 | 0.01651 | 332.34 | 334.90 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | 11 x 9 | 3 | 49 | 0.187 | cell_rise | 0.865 | 0.001156 | 209.10 | 211.08 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | 11 x 9 | 3 | 49 | 0.377 | cell_fall | 1.29 | 0.04656 | 626.56 | 638.61 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | 11 x 9 | 3 | 49 | 0.190 | fall_transition | 1.097 | 0.0473 | 233.31 | 231.12 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | 11 x 9 | 3 | 49 | 0.474 | cell_fall | 1.227 | 0.04512 | 652.65 | 668.50 |
