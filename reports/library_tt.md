# Characterization at tt_025C_1v80

Written by `apex-drift characterize --corner tt --cells sky130_fd_sc_hd__inv_4,sky130_fd_sc_hd__nor3_1,sky130_fd_sc_hd__a21oi_2,sky130_fd_sc_hd__mux2i_1,sky130_fd_sc_hd__xor2_1` with ngspice-45 : Circuit level simulation program.

| Cell | Function | Arc groups | Decks |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | (!A) | A negative_unate (1 side state) | 10 |
| sky130_fd_sc_hd__nor3_1 | (!A&!B&!C) | A negative_unate (1 side state), B negative_unate (1 side state), C negative_unate (1 side state) | 16 |
| sky130_fd_sc_hd__a21oi_2 | (!A1&!B1) \| (!A2&!B1) | A1 negative_unate (1 side state), A2 negative_unate (1 side state), B1 negative_unate (3 side states) | 36 |
| sky130_fd_sc_hd__mux2i_1 | (!A0&!S) \| (!A1&S) | A0 negative_unate (2 side states), A1 negative_unate (2 side states), S positive_unate (1 side state), S negative_unate (1 side state) | 31 |
| sky130_fd_sc_hd__xor2_1 | (!A&B) \| (A&!B) | A positive_unate (1 side state), A negative_unate (1 side state), B positive_unate (1 side state), B negative_unate (1 side state) | 21 |

| Run | Value |
| --- | --- |
| ngspice runs | 109 |
| transients simulated for the tables | 4686 |
| transients simulated to judge the cells | 0 |
| cache hits | 86 |
| retries after a missed crossing | 0 |
| workers | 8 |
| wall time (s) | 112.8 |

## Cells written

A cell is written when the median error of its delays and slews against the kit's tables is at most 10 % and its worst unseen-point error is at most the bound.

| Cell | Kit median (%) | Points | Worst unseen-point error over bound | Points | Written |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | 2.96 | 780 | 0.333 | 208 | yes |
| sky130_fd_sc_hd__nor3_1 | 9.15 | 1248 | 0.406 | 588 | yes |
| sky130_fd_sc_hd__a21oi_2 | 3.80 | 1872 | 0.379 | 588 | yes |
| sky130_fd_sc_hd__mux2i_1 | 4.86 | 1760 | 0.379 | 784 | yes |
| sky130_fd_sc_hd__xor2_1 | 9.50 | 1584 | 0.479 | 784 | yes |

## Unseen points

Written by `apex-drift unseen --corner tt`: the written tables against direct runs of the table deck at points that neither the grid nor its refinement simulated, drawn in log transition and log load with one point in the last interval of both axes. Error is |table - direct| over 5 % of direct or 2 ps, whichever is larger; the specification holds it to at most 1. 1868 transients.

| Cell | Arc | Grid | Refinement rounds | Points | Worst error over bound | Table | Transition (ns) | Load (pF) | Table (ps) | Direct (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A negative_unate | 13 x 15 | 4 | 52 | 0.333 | cell_fall | 0.3987 | 0.02086 | 93.17 | 94.75 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | 13 x 8 | 3 | 49 | 0.352 | fall_transition | 0.3153 | 0.03127 | 180.73 | 177.61 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | 13 x 8 | 3 | 49 | 0.406 | cell_fall | 1.296 | 0.03643 | 461.23 | 470.79 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | 13 x 8 | 3 | 49 | 0.400 | cell_fall | 0.1675 | 0.008267 | 95.21 | 97.15 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | 13 x 12 | 3 | 49 | 0.379 | fall_transition | 0.03766 | 0.001033 | 24.97 | 24.22 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | 13 x 12 | 3 | 49 | 0.257 | cell_fall | 0.3761 | 0.01144 | 147.27 | 149.19 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | 13 x 12 | 3 | 49 | 0.340 | cell_fall | 0.3835 | 0.07134 | 262.93 | 267.48 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | 11 x 10 | 3 | 49 | 0.322 | cell_fall | 0.808 | 0.008043 | 224.86 | 228.54 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | 11 x 10 | 3 | 49 | 0.379 | fall_transition | 0.03676 | 0.0006192 | 28.37 | 27.61 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | 11 x 10 | 3 | 49 | 0.148 | cell_rise | 0.8019 | 0.001121 | 206.13 | 207.66 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | 11 x 10 | 3 | 49 | 0.321 | cell_fall | 0.8099 | 0.001419 | 130.89 | 133.03 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | 11 x 9 | 3 | 49 | 0.190 | cell_rise | 0.7948 | 0.0006863 | 189.64 | 191.46 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | 11 x 9 | 3 | 49 | 0.387 | cell_fall | 1.29 | 0.04656 | 613.75 | 625.86 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | 11 x 9 | 3 | 49 | 0.156 | cell_fall | 0.885 | 0.004465 | 425.72 | 429.07 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | 11 x 9 | 3 | 49 | 0.479 | cell_fall | 1.227 | 0.04512 | 641.46 | 657.22 |
