# Characterization at tt_025C_1v80

Written by `apex-drift characterize --corner tt --cells sky130_fd_sc_hd__inv_4,sky130_fd_sc_hd__nor3_1,sky130_fd_sc_hd__a21oi_2,sky130_fd_sc_hd__mux2i_1,sky130_fd_sc_hd__xor2_1` with ngspice-45 : Circuit level simulation program.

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
| cache hits | 263 |
| retries after a missed crossing | 0 |
| workers | 8 |
| wall time (s) | 0.4 |

## Cells written

A cell is written when the median error of its delays and slews against the kit's tables is at most 10 % and its worst unseen-point error is at most the bound.

| Cell | Kit median (%) | Points | Worst unseen-point error over bound | Points | Written |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | 2.96 | 780 | 0.333 | 208 | yes |
| sky130_fd_sc_hd__nor3_1 | 9.15 | 1248 | 0.406 | 588 | yes |
| sky130_fd_sc_hd__a21oi_2 | 4.54 | 3744 | 0.379 | 784 | yes |
| sky130_fd_sc_hd__mux2i_1 | 5.38 | 4608 | 0.379 | 1176 | yes |
| sky130_fd_sc_hd__xor2_1 | 9.50 | 1584 | 0.479 | 784 | yes |

A conditional timing group (one side state under `when`) is judged at its own unseen points. One over the bound is left out and its default group, the slowest state, is kept.

| Cell | Arc | when | Worst unseen-point error over bound | Points | Written |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | `!A1&!A2` | 0.368 | 196 | yes |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | `A1&!A2` | 0.334 | 196 | yes |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | `!A1&A2` | 0.393 | 196 | yes |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | `!A1&!S` | 0.283 | 196 | yes |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | `A1&!S` | 0.377 | 196 | yes |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | `!A0&S` | 0.227 | 196 | yes |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | `A0&S` | 0.266 | 196 | yes |

## Conditional timing groups

An arc group that more than one side state sensitizes has, besides its default group (the slowest state at every point), one timing group per side state under `when` and `sdf_cond`, from the same table runs. Delays are interpolated from the characterized tables at the kit's middle point, the middle value of each of the kit's axes. The spread is (slowest - fastest) / slowest over the states of one arc group. The default group carries the slowest state's own transition, so a faster state's transition can lie above it, and OpenSTA without case analysis hands on the largest transition of every group of an arc. The last two columns give the largest such excess over the grid's points.

| Cell | Arc | when | sdf_cond | Middle point | cell_rise (ps) | cell_fall (ps) | Rise transition over the default's (ps) | Fall transition over the default's (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | `!A1&!A2` | `A1 == 1'b0 && A2 == 1'b0` | 0.1225 ns, 0.008006 pF | 122.03 | 58.63 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | `A1&!A2` | `A1 == 1'b1 && A2 == 1'b0` | 0.1225 ns, 0.008006 pF | 163.29 | 59.42 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | `!A1&A2` | `A1 == 1'b0 && A2 == 1'b1` | 0.1225 ns, 0.008006 pF | 141.71 | 59.03 | 0.00 | 0.00 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | `!A1&!S` | `A1 == 1'b0 && S == 1'b0` | 0.1225 ns, 0.00586 pF | 176.83 | 100.19 | 63.90 | 0.00 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | `A1&!S` | `A1 == 1'b1 && S == 1'b0` | 0.1225 ns, 0.00586 pF | 206.68 | 90.59 | 0.00 | 73.21 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | `!A0&S` | `A0 == 1'b0 && S == 1'b1` | 0.1225 ns, 0.00586 pF | 180.21 | 103.78 | 112.71 | 0.00 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | `A0&S` | `A0 == 1'b1 && S == 1'b1` | 0.1225 ns, 0.00586 pF | 209.72 | 91.20 | 0.00 | 69.58 |

| Cell | Arc | States | cell_rise spread (%) | cell_fall spread (%) |
| --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | 3 | 25.3 | 1.3 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | 2 | 14.4 | 9.6 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | 2 | 14.1 | 12.1 |

## Pin capacitance

`rise_capacitance` and `fall_capacitance` are written by the delay matching balanced over fanouts and receiver loads, and `capacitance` is their mean. Each value is in fF as rise / fall. The whole swing is the charge from DC to DC over the supply. The window is the charge from the start of the input ramp to its 50 % point over half the supply. Both are taken at the kit's middle input transition with the output on the grid's lightest load. Delay matching is the capacitor that gives sky130_fd_sc_hd__a21oi_2 (through A1) at the same transition the same 50 % delay as copies of the pin. On one copy, its output on the lightest load, it is the largest over the pin's side states. Balanced, it is matched on one copy and on as many copies as load the driver to its largest table load (at most 64), with the copies' outputs on the lightest and on the cell's largest table load and the copy that a path goes on through on either. Each net is matched on the driver's own delay, and on the delay through that copy to its output, where each capacitor of the sweep drives a copy through a unit-gain buffer; the second error is scaled to the driver's stage delay. The written value is the one whose worst of these errors over every side state, count and load is the least. The kit's shipped values are shown for comparison only.

| Cell | Pin | Whole swing | Window | Matched on one copy | Balanced over fanouts and loads | Written | Shipped |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A | 9.600 / 9.600 | 8.863 / 7.529 | 8.972 / 7.484 | 9.859 / 8.837 | 9.859 / 8.837 | 9.408 / 8.600 |
| sky130_fd_sc_hd__nor3_1 | A | 2.588 / 2.607 | 2.353 / 2.069 | 2.323 / 2.074 | 2.646 / 2.258 | 2.646 / 2.258 | 2.551 / 2.331 |
| sky130_fd_sc_hd__nor3_1 | B | 2.717 / 2.736 | 2.330 / 2.077 | 2.261 / 2.061 | 2.769 / 2.375 | 2.769 / 2.375 | 2.530 / 2.231 |
| sky130_fd_sc_hd__nor3_1 | C | 2.510 / 2.511 | 2.197 / 1.966 | 2.099 / 1.950 | 2.597 / 2.198 | 2.597 / 2.198 | 2.495 / 2.155 |
| sky130_fd_sc_hd__a21oi_2 | A1 | 4.648 / 4.692 | 4.303 / 3.763 | 4.246 / 3.743 | 4.674 / 4.246 | 4.674 / 4.246 | 4.606 / 4.279 |
| sky130_fd_sc_hd__a21oi_2 | A2 | 5.054 / 5.072 | 4.729 / 4.119 | 4.667 / 4.125 | 5.264 / 4.602 | 5.264 / 4.602 | 5.052 / 4.609 |
| sky130_fd_sc_hd__a21oi_2 | B1 | 4.821 / 4.821 | 4.435 / 3.829 | 4.319 / 3.796 | 5.070 / 4.357 | 5.070 / 4.357 | 4.707 / 4.119 |
| sky130_fd_sc_hd__mux2i_1 | A0 | 2.442 / 2.442 | 2.202 / 1.952 | 2.135 / 1.928 | 2.441 / 2.194 | 2.441 / 2.194 | 2.315 / 2.099 |
| sky130_fd_sc_hd__mux2i_1 | A1 | 2.679 / 2.698 | 2.314 / 2.069 | 2.245 / 2.042 | 2.650 / 2.385 | 2.650 / 2.385 | 2.364 / 2.155 |
| sky130_fd_sc_hd__mux2i_1 | S | 4.964 / 4.953 | 4.544 / 3.966 | 4.482 / 3.971 | 5.254 / 4.485 | 5.254 / 4.485 | 4.829 / 4.476 |
| sky130_fd_sc_hd__xor2_1 | A | 4.428 / 4.428 | 4.361 / 3.795 | 4.310 / 3.797 | 4.549 / 4.042 | 4.549 / 4.042 | 4.544 / 4.210 |
| sky130_fd_sc_hd__xor2_1 | B | 4.323 / 4.380 | 4.573 / 3.959 | 4.504 / 3.954 | 4.411 / 3.969 | 4.411 / 3.969 | 4.509 / 4.170 |

The window depends on the input transition, because a slower edge lets more Miller charge in before its 50 % point. The table gives it at the kit's first, middle and last transitions, with the output on the lightest load.

| Cell | Pin | 0.01 ns | 0.122474 ns | 1.5 ns |
| --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A | 7.159 / 7.015 | 8.863 / 7.529 | 11.010 / 7.644 |
| sky130_fd_sc_hd__nor3_1 | A | 2.191 / 1.970 | 2.353 / 2.069 | 2.580 / 2.114 |
| sky130_fd_sc_hd__nor3_1 | B | 2.074 / 1.938 | 2.330 / 2.077 | 2.718 / 2.134 |
| sky130_fd_sc_hd__nor3_1 | C | 1.938 / 1.836 | 2.197 / 1.966 | 2.639 / 1.997 |
| sky130_fd_sc_hd__a21oi_2 | A1 | 4.040 / 3.491 | 4.303 / 3.763 | 4.714 / 3.834 |
| sky130_fd_sc_hd__a21oi_2 | A2 | 4.371 / 3.993 | 4.729 / 4.119 | 5.221 / 4.204 |
| sky130_fd_sc_hd__a21oi_2 | B1 | 3.693 / 3.615 | 4.435 / 3.829 | 5.344 / 3.886 |
| sky130_fd_sc_hd__mux2i_1 | A0 | 1.965 / 1.799 | 2.202 / 1.952 | 2.547 / 1.994 |
| sky130_fd_sc_hd__mux2i_1 | A1 | 2.040 / 1.897 | 2.314 / 2.069 | 2.727 / 2.117 |
| sky130_fd_sc_hd__mux2i_1 | S | 4.145 / 3.777 | 4.544 / 3.966 | 5.137 / 4.022 |
| sky130_fd_sc_hd__xor2_1 | A | 4.036 / 3.637 | 4.361 / 3.795 | 4.604 / 3.855 |
| sky130_fd_sc_hd__xor2_1 | B | 4.109 / 3.746 | 4.573 / 3.959 | 5.091 / 4.005 |

### Single-stage checks

Every pin in every side state is driven by sky130_fd_sc_hd__inv_4 (through A) and sky130_fd_sc_hd__nor3_1 (through A) at input transitions of 0.0531329 ns and 0.282311 ns, rising and falling, into one copy with the pin's own output on 0.0005 pF, 0.0167788 pF, 0.00510857 pF, 0.00800574 pF, 0.0058598 pF and 0.00620138 pF, and into as many copies as load the driver to its largest table load (at most 16) with each output on the first of them. Error is the driver's delay into the written capacitors against its delay into the copies, so a negative error makes STA fast. A row gives the largest error in size over drivers, transitions, loads, copies, edges and side states.

| Cell | Pin | Whole swing (%) | Window (%) | Matched on one copy (%) | Balanced over fanouts and loads (%) | Worst case of the written method |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A | +21.0 | -21.3 | -20.5 | -13.6 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 5 copies, rising, output on 0.0005 pF: 1288.97 ps against 1491.98 ps |
| sky130_fd_sc_hd__nor3_1 | A | +18.3 | -8.9 | -9.9 | +8.1 | sky130_fd_sc_hd__inv_4 at 0.0531329 ns into 16 copies, rising, !B&!C, output on 0.0005 pF: 117.447 ps against 108.662 ps |
| sky130_fd_sc_hd__nor3_1 | B | +22.4 | -20.4 | -22.4 | +12.3 | sky130_fd_sc_hd__inv_4 at 0.0531329 ns into 16 copies, rising, !A&!C, output on 0.0005 pF: 121.116 ps against 107.891 ps |
| sky130_fd_sc_hd__nor3_1 | C | +19.3 | -19.6 | -22.7 | +11.8 | sky130_fd_sc_hd__inv_4 at 0.0531329 ns into 16 copies, rising, !A&!B, output on 0.0005 pF: 115.964 ps against 103.764 ps |
| sky130_fd_sc_hd__a21oi_2 | A1 | +18.2 | -10.9 | -12.0 | +9.1 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 11 copies, falling, A2&!B1, output on 0.0005 pF: 192.443 ps against 176.319 ps |
| sky130_fd_sc_hd__a21oi_2 | A2 | +16.8 | -9.3 | -10.4 | +8.3 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 9 copies, falling, A1&!B1, output on 0.0005 pF: 175.29 ps against 161.821 ps |
| sky130_fd_sc_hd__a21oi_2 | B1 | +19.1 | -21.0 | -22.8 | -11.1 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 10 copies, rising, !A1&A2, output on 0.0005 pF: 1321.46 ps against 1486.23 ps |
| sky130_fd_sc_hd__mux2i_1 | A0 | +17.3 | -13.5 | -15.7 | +8.3 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 16 copies, falling, !A1&!S, output on 0.0005 pF: 154.763 ps against 142.893 ps |
| sky130_fd_sc_hd__mux2i_1 | A1 | +21.4 | -15.6 | -17.8 | +10.5 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 16 copies, falling, !A0&S, output on 0.0005 pF: 164.717 ps against 149.115 ps |
| sky130_fd_sc_hd__mux2i_1 | S | +17.9 | -12.9 | -13.9 | +10.7 | sky130_fd_sc_hd__inv_4 at 0.0531329 ns into 16 copies, rising, A0&!A1, output on 0.0005 pF: 195.021 ps against 176.226 ps |
| sky130_fd_sc_hd__xor2_1 | A | +12.9 | -5.7 | -6.7 | +5.1 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 11 copies, falling, B, output on 0.0005 pF: 185.139 ps against 176.097 ps |
| sky130_fd_sc_hd__xor2_1 | B | -16.8 | +14.4 | -13.7 | -15.3 | sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 11 copies, rising, !A, output on 0.0005 pF: 1271.12 ps against 1500.68 ps |

| Method | Worst error (%) | Where |
| --- | --- | --- |
| whole swing | +22.4 | B of sky130_fd_sc_hd__nor3_1, sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 16 copies, falling, !A&!C, output on 0.0005 pF: 182.912 ps against 149.403 ps |
| window to the input's 50 % point | -21.3 | A of sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 5 copies, rising, output on 0.0005 pF: 1173.68 ps against 1491.98 ps |
| delay matching on one copy | -22.8 | B1 of sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 10 copies, rising, !A1&A2, output on 0.0005 pF: 1147.7 ps against 1486.23 ps |
| delay matching balanced over fanouts and receiver loads | -15.3 | B of sky130_fd_sc_hd__xor2_1, sky130_fd_sc_hd__nor3_1 at 0.0531329 ns into 11 copies, rising, !A, output on 0.0005 pF: 1271.12 ps against 1500.68 ps |

## Unseen points

Written by `apex-drift unseen --corner tt --gate`: the written tables against direct runs of the table deck at points that neither the grid nor its refinement simulated, drawn in log transition and log load with one point in the last interval of both axes. Error is |table - direct| over 5 % of direct or 2 ps, whichever is larger; the specification holds it to at most 1. 2554 transients.

| Cell | Arc | Grid | Refinement rounds | Points | Worst error over bound | Table | Transition (ns) | Load (pF) | Table (ps) | Direct (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A negative_unate | 13 x 15 | 4 | 52 | 0.333 | cell_fall | 0.3987 | 0.02086 | 93.17 | 94.75 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | 13 x 8 | 3 | 49 | 0.352 | fall_transition | 0.3153 | 0.03127 | 180.73 | 177.61 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | 13 x 8 | 3 | 49 | 0.406 | cell_fall | 1.296 | 0.03643 | 461.23 | 470.79 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | 13 x 8 | 3 | 49 | 0.400 | cell_fall | 0.1675 | 0.008267 | 95.21 | 97.15 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | 13 x 12 | 3 | 49 | 0.379 | fall_transition | 0.03766 | 0.001033 | 24.97 | 24.22 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | 13 x 12 | 3 | 49 | 0.257 | cell_fall | 0.3761 | 0.01144 | 147.27 | 149.19 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | 13 x 12 | 3 | 49 | 0.340 | cell_fall | 0.3835 | 0.07134 | 262.93 | 267.48 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when !A1&!A2 | 13 x 12 | 3 | 49 | 0.368 | cell_fall | 0.3607 | 0.001915 | 43.38 | 44.19 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when A1&!A2 | 13 x 12 | 3 | 49 | 0.334 | cell_fall | 0.405 | 0.003763 | 59.61 | 60.62 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when !A1&A2 | 13 x 12 | 3 | 49 | 0.393 | cell_fall | 1.45 | 0.004831 | 40.28 | 41.09 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | 12 x 12 | 3 | 49 | 0.247 | cell_fall | 0.3638 | 0.001577 | 103.52 | 104.81 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when !A1&!S | 12 x 12 | 3 | 49 | 0.283 | cell_fall | 0.3592 | 0.007479 | 166.37 | 168.76 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when A1&!S | 12 x 12 | 3 | 49 | 0.377 | fall_transition | 0.03625 | 0.001347 | 38.46 | 37.70 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | 12 x 12 | 3 | 49 | 0.379 | fall_transition | 0.03676 | 0.0006192 | 28.37 | 27.61 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when !A0&S | 12 x 12 | 3 | 49 | 0.227 | cell_fall | 0.3784 | 0.005088 | 153.52 | 155.28 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when A0&S | 12 x 12 | 3 | 49 | 0.266 | cell_fall | 0.3791 | 0.001705 | 81.97 | 83.07 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | 12 x 12 | 3 | 49 | 0.138 | fall_transition | 1.343 | 0.0005895 | 41.97 | 41.68 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | 12 x 12 | 3 | 49 | 0.157 | cell_fall | 0.9302 | 0.01651 | 323.85 | 326.41 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | 11 x 9 | 3 | 49 | 0.190 | cell_rise | 0.7948 | 0.0006863 | 189.64 | 191.46 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | 11 x 9 | 3 | 49 | 0.387 | cell_fall | 1.29 | 0.04656 | 613.75 | 625.86 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | 11 x 9 | 3 | 49 | 0.156 | cell_fall | 0.885 | 0.004465 | 425.72 | 429.07 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | 11 x 9 | 3 | 49 | 0.479 | cell_fall | 1.227 | 0.04512 | 641.46 | 657.22 |
