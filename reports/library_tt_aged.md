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
| workers | 2 |
| wall time (s) | 1687.0 |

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

`rise_capacitance` and `fall_capacitance` are written by the delay matching, the largest over the pin's side states, and `capacitance` is their mean. Each value is in fF as rise / fall. The whole swing is the charge from DC to DC over the supply. The window is the charge from the start of the input ramp to its 50 % point over half the supply. Both are taken at the kit's middle input transition with the output on the grid's lightest load. Delay matching is the capacitor that gives sky130_fd_sc_hd__a21oi_2 (through A1) at the same transition the same 50 % delay as the pin. The kit's shipped values are shown for comparison only.

| Cell | Pin | Whole swing | Window | Delay matching | Written | Shipped |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A | 9.537 / 9.538 | 8.753 / 7.464 | 8.895 / 7.420 | 8.895 / 7.420 | 9.408 / 8.600 |
| sky130_fd_sc_hd__nor3_1 | A | 2.571 / 2.590 | 2.338 / 2.054 | 2.313 / 2.055 | 2.313 / 2.055 | 2.551 / 2.331 |
| sky130_fd_sc_hd__nor3_1 | B | 2.701 / 2.719 | 2.314 / 2.065 | 2.252 / 2.045 | 2.252 / 2.045 | 2.530 / 2.231 |
| sky130_fd_sc_hd__nor3_1 | C | 2.494 / 2.496 | 2.179 / 1.954 | 2.086 / 1.934 | 2.086 / 1.934 | 2.495 / 2.155 |
| sky130_fd_sc_hd__a21oi_2 | A1 | 4.616 / 4.660 | 4.274 / 3.735 | 4.227 / 3.711 | 4.227 / 3.711 | 4.606 / 4.279 |
| sky130_fd_sc_hd__a21oi_2 | A2 | 5.022 / 5.035 | 4.689 / 4.091 | 4.643 / 4.095 | 4.643 / 4.095 | 5.052 / 4.609 |
| sky130_fd_sc_hd__a21oi_2 | B1 | 4.790 / 4.790 | 4.389 / 3.801 | 4.284 / 3.766 | 4.284 / 3.766 | 4.707 / 4.119 |
| sky130_fd_sc_hd__mux2i_1 | A0 | 2.426 / 2.427 | 2.189 / 1.940 | 2.129 / 1.913 | 2.129 / 1.913 | 2.315 / 2.099 |
| sky130_fd_sc_hd__mux2i_1 | A1 | 2.661 / 2.681 | 2.301 / 2.057 | 2.238 / 2.024 | 2.238 / 2.024 | 2.364 / 2.155 |
| sky130_fd_sc_hd__mux2i_1 | S | 4.933 / 4.919 | 4.505 / 3.936 | 4.455 / 3.929 | 4.455 / 3.929 | 4.829 / 4.476 |
| sky130_fd_sc_hd__xor2_1 | A | 4.397 / 4.395 | 4.326 / 3.763 | 4.284 / 3.760 | 4.284 / 3.760 | 4.544 / 4.210 |
| sky130_fd_sc_hd__xor2_1 | B | 4.295 / 4.354 | 4.540 / 3.945 | 4.486 / 3.928 | 4.486 / 3.928 | 4.509 / 4.170 |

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

Every pin in every side state is driven by sky130_fd_sc_hd__inv_4 (through A) and sky130_fd_sc_hd__nor3_1 (through A) at input transitions of 0.0531329 ns and 0.282311 ns, rising and falling, with the pin's own output on 0.0005 pF, 0.0167788 pF, 0.00510857 pF, 0.00800574 pF, 0.0058598 pF and 0.00620138 pF. Error is the driver's delay into the written capacitor against its delay into the pin, so a negative error makes STA fast. A row gives the largest error in size over drivers, transitions, loads, edges and side states.

| Cell | Pin | Whole swing (%) | Window (%) | Delay matching (%) | Worst case of the written method |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A | +12.6 | -7.6 | -6.7 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, output on 0.0005 pF: 369.663 ps against 396.141 ps |
| sky130_fd_sc_hd__nor3_1 | A | +7.8 | +0.3 | -0.5 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, !B&!C, output on 0.0005 pF: 205.107 ps against 206.138 ps |
| sky130_fd_sc_hd__nor3_1 | B | +9.7 | +0.8 | -1.2 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, !A&!C, output on 0.00510857 pF: 203.557 ps against 206.071 ps |
| sky130_fd_sc_hd__nor3_1 | C | +8.3 | +1.0 | -1.7 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, !A&!B, output on 0.0005 pF: 199.379 ps against 202.868 ps |
| sky130_fd_sc_hd__a21oi_2 | A1 | +9.7 | +0.9 | -1.2 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, A2&!B1, output on 0.0005 pF: 253.253 ps against 256.348 ps |
| sky130_fd_sc_hd__a21oi_2 | A2 | +9.0 | -1.7 | -2.1 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, A1&!B1, output on 0.00800574 pF: 263.685 ps against 269.437 ps |
| sky130_fd_sc_hd__a21oi_2 | B1 | +10.6 | +2.4 | -3.1 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, !A1&!A2, output on 0.0005 pF: 254.68 ps against 262.753 ps |
| sky130_fd_sc_hd__mux2i_1 | A0 | +7.8 | +1.2 | -1.1 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, A1&!S, output on 0.0005 pF: 200.471 ps against 202.747 ps |
| sky130_fd_sc_hd__mux2i_1 | A1 | +9.7 | +1.3 | -1.3 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, A0&S, output on 0.0005 pF: 203.214 ps against 205.838 ps |
| sky130_fd_sc_hd__mux2i_1 | S | +9.8 | -1.4 | -1.9 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, !A0&A1, output on 0.0058598 pF: 258.964 ps against 263.937 ps |
| sky130_fd_sc_hd__xor2_1 | A | +6.6 | -0.9 | -1.3 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, B, output on 0.00620138 pF: 254.677 ps against 258.095 ps |
| sky130_fd_sc_hd__xor2_1 | B | +8.9 | +7.5 | +7.0 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, A, output on 0.00620138 pF: 259.737 ps against 242.782 ps |

| Method | Worst error (%) | Where |
| --- | --- | --- |
| whole swing | +12.6 | A of sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__inv_4 at 0.282311 ns, falling, output on 0.0005 pF: 59.761 ps against 53.0601 ps |
| window to the input's 50 % point | -7.6 | A of sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, output on 0.0005 pF: 366.13 ps against 396.141 ps |
| delay matching | +7.0 | B of sky130_fd_sc_hd__xor2_1, sky130_fd_sc_hd__nor3_1 at 0.0531329 ns, rising, A, output on 0.00620138 pF: 259.737 ps against 242.782 ps |

## Unseen points

Written by `apex-drift unseen --corner tt --aged`: the written tables against direct runs of the table deck at points that neither the grid nor its refinement simulated, drawn in log transition and log load with one point in the last interval of both axes. Error is |table - direct| over 5 % of direct or 2 ps, whichever is larger; the specification holds it to at most 1. 2554 transients.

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
