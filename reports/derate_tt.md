# Ageing derate at tt_025C_1v80_aged

Written by `apex-drift derate --corner tt` at commit 39bc98896eee from build/mcf/tt/fit_laws.csv. Every defect of equation 6 is taken as charged, so a transistor's count is the fitted N0 of its device type at the nominal bias. The mean shift m = N0 E[dVth] is applied as a gate-series source in `build/netlist/tt_aged/`, and sigma = sqrt(N0 E[dVth^2] / s) is given for a transistor of the fitted size (s = 1), which every transistor of the five cells has.

| Device | Fitted N0 | True N0 | Fitted m (mV) | True m (mV) | Fitted over true | Fitted sigma (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | 8.936 | 10.370 | 10.077 | 11.490 | 0.8771 | 5.705 |
| pfet_01v8_hvt | 10.713 | 10.370 | 32.162 | 33.425 | 0.9622 | 16.786 |

Over the 46 transistors, the source value read back from the aged netlists over N0 E[dVth] of its law is furthest from 1 at 1.000000 (sky130_fd_sc_hd__inv_4 X2).

## Fresh to aged

Change of every point of each arc class's tables from `build/lib/tt_025C_1v80.lib` to `build/lib/tt_025C_1v80_aged.lib`. The median is in % of the fresh value over every point. The worst is the change of largest magnitude, in ps over every point and in % over the points whose fresh value is at least 40 ps, because a delay of a few ps at a slow input and a light load changes by hundreds of % for a shift of a few ps.

| Cell | Related pin | Sense | Output edge | Points | Delay median (%) | Delay worst (%) | Delay worst (ps) | Slew median (%) | Slew worst (%) | Slew worst (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A | negative_unate | rise | 195 | +4.45 | +9.23 | +67.92 | +3.36 | +4.24 | +62.17 |
| sky130_fd_sc_hd__inv_4 | A | negative_unate | fall | 195 | +2.27 | +12.16 | +13.81 | +0.75 | +1.78 | +6.65 |
| sky130_fd_sc_hd__nor3_1 | A | negative_unate | rise | 104 | +5.64 | +9.72 | +105.80 | +4.30 | +5.02 | +86.55 |
| sky130_fd_sc_hd__nor3_1 | A | negative_unate | fall | 104 | +1.55 | +8.43 | +13.01 | -0.15 | -1.15 | +2.57 |
| sky130_fd_sc_hd__nor3_1 | B | negative_unate | rise | 104 | +5.47 | +8.67 | +100.10 | +4.12 | +5.02 | +86.50 |
| sky130_fd_sc_hd__nor3_1 | B | negative_unate | fall | 104 | +1.64 | +12.41 | +12.95 | +0.07 | +1.23 | +2.91 |
| sky130_fd_sc_hd__nor3_1 | C | negative_unate | rise | 104 | +5.46 | +6.74 | +91.61 | +4.21 | +5.02 | +86.49 |
| sky130_fd_sc_hd__nor3_1 | C | negative_unate | fall | 104 | +2.04 | +17.21 | +13.37 | +0.54 | +1.59 | +2.58 |
| sky130_fd_sc_hd__a21oi_2 | A1 | negative_unate | rise | 156 | +5.19 | +11.45 | +82.46 | +3.54 | +4.79 | +65.48 |
| sky130_fd_sc_hd__a21oi_2 | A1 | negative_unate | fall | 156 | +1.38 | +5.91 | +14.03 | +0.07 | -1.30 | +5.46 |
| sky130_fd_sc_hd__a21oi_2 | A2 | negative_unate | rise | 156 | +5.16 | +10.05 | +83.66 | +3.71 | +4.78 | +66.15 |
| sky130_fd_sc_hd__a21oi_2 | A2 | negative_unate | fall | 156 | +1.68 | +9.27 | +15.14 | -0.19 | -1.63 | +5.29 |
| sky130_fd_sc_hd__a21oi_2 | B1 | negative_unate | rise | 156 | +5.12 | +7.46 | +74.04 | +3.59 | +4.78 | +66.17 |
| sky130_fd_sc_hd__a21oi_2 | B1 | negative_unate | fall | 156 | +2.16 | +13.92 | +13.35 | +0.49 | +1.69 | +3.25 |
| sky130_fd_sc_hd__a21oi_2 | B1 | negative_unate when `!A1&!A2` | rise | 156 | +4.93 | +8.25 | +56.75 | +3.46 | +4.62 | +46.92 |
| sky130_fd_sc_hd__a21oi_2 | B1 | negative_unate when `!A1&!A2` | fall | 156 | +2.27 | +14.40 | +13.40 | +0.66 | +1.64 | +3.20 |
| sky130_fd_sc_hd__a21oi_2 | B1 | negative_unate when `A1&!A2` | rise | 156 | +5.12 | +7.46 | +74.04 | +3.59 | +4.78 | +66.17 |
| sky130_fd_sc_hd__a21oi_2 | B1 | negative_unate when `A1&!A2` | fall | 156 | +2.16 | +13.92 | +13.35 | +0.49 | +1.69 | +3.25 |
| sky130_fd_sc_hd__a21oi_2 | B1 | negative_unate when `!A1&A2` | rise | 156 | +5.19 | +7.64 | +72.82 | +3.85 | +4.79 | +65.48 |
| sky130_fd_sc_hd__a21oi_2 | B1 | negative_unate when `!A1&A2` | fall | 156 | +2.22 | +15.54 | +13.43 | +0.61 | +1.51 | +3.15 |
| sky130_fd_sc_hd__mux2i_1 | A0 | negative_unate | rise | 144 | +5.07 | +7.36 | +78.79 | +4.03 | +4.78 | +71.53 |
| sky130_fd_sc_hd__mux2i_1 | A0 | negative_unate | fall | 144 | +1.21 | +6.45 | +14.11 | +0.21 | +1.13 | +5.77 |
| sky130_fd_sc_hd__mux2i_1 | A0 | negative_unate when `!A1&!S` | rise | 144 | +5.03 | +7.59 | +76.87 | +3.16 | +4.72 | +70.97 |
| sky130_fd_sc_hd__mux2i_1 | A0 | negative_unate when `!A1&!S` | fall | 144 | +1.21 | +6.45 | +14.11 | +0.21 | +1.13 | +5.77 |
| sky130_fd_sc_hd__mux2i_1 | A0 | negative_unate when `A1&!S` | rise | 144 | +5.07 | +7.36 | +78.79 | +4.03 | +4.78 | +71.53 |
| sky130_fd_sc_hd__mux2i_1 | A0 | negative_unate when `A1&!S` | fall | 144 | +1.48 | +10.57 | +14.36 | +0.78 | +1.71 | +6.08 |
| sky130_fd_sc_hd__mux2i_1 | A1 | negative_unate | rise | 144 | +5.08 | +7.37 | +78.91 | +4.08 | +4.79 | +71.54 |
| sky130_fd_sc_hd__mux2i_1 | A1 | negative_unate | fall | 144 | +1.19 | +5.44 | +14.13 | +0.10 | +1.10 | +5.65 |
| sky130_fd_sc_hd__mux2i_1 | A1 | negative_unate when `!A0&S` | rise | 144 | +5.00 | +7.58 | +77.02 | +2.63 | +4.70 | +71.69 |
| sky130_fd_sc_hd__mux2i_1 | A1 | negative_unate when `!A0&S` | fall | 144 | +1.19 | +5.44 | +14.13 | +0.10 | +1.10 | +5.65 |
| sky130_fd_sc_hd__mux2i_1 | A1 | negative_unate when `A0&S` | rise | 144 | +5.08 | +7.37 | +78.91 | +4.08 | +4.79 | +71.54 |
| sky130_fd_sc_hd__mux2i_1 | A1 | negative_unate when `A0&S` | fall | 144 | +1.50 | +10.27 | +14.39 | +0.77 | +1.67 | +6.07 |
| sky130_fd_sc_hd__mux2i_1 | S | positive_unate | rise | 144 | +5.07 | +7.08 | +69.84 | +4.49 | +4.79 | +71.51 |
| sky130_fd_sc_hd__mux2i_1 | S | positive_unate | fall | 144 | +3.18 | +7.53 | +39.91 | +0.72 | +1.25 | +5.93 |
| sky130_fd_sc_hd__mux2i_1 | S | negative_unate | rise | 144 | +5.12 | +9.28 | +87.63 | +4.06 | +4.78 | +71.46 |
| sky130_fd_sc_hd__mux2i_1 | S | negative_unate | fall | 144 | +1.41 | +8.65 | +15.29 | -0.02 | -1.28 | +5.70 |
| sky130_fd_sc_hd__xor2_1 | A | positive_unate | rise | 99 | +4.83 | +6.48 | +75.62 | +4.61 | +4.80 | +79.18 |
| sky130_fd_sc_hd__xor2_1 | A | positive_unate | fall | 99 | +4.19 | +8.31 | +45.46 | +1.20 | +1.90 | +4.29 |
| sky130_fd_sc_hd__xor2_1 | A | negative_unate | rise | 99 | +5.13 | +9.27 | +94.68 | +4.23 | +4.79 | +79.92 |
| sky130_fd_sc_hd__xor2_1 | A | negative_unate | fall | 99 | +1.35 | +7.82 | +15.71 | +0.18 | -1.17 | +6.43 |
| sky130_fd_sc_hd__xor2_1 | B | positive_unate | rise | 99 | +5.07 | +7.92 | +76.58 | +4.63 | +4.82 | +80.13 |
| sky130_fd_sc_hd__xor2_1 | B | positive_unate | fall | 99 | +3.96 | +6.80 | +39.42 | +1.30 | +1.98 | +4.44 |
| sky130_fd_sc_hd__xor2_1 | B | negative_unate | rise | 99 | +5.14 | +10.33 | +93.65 | +4.29 | +4.80 | +79.16 |
| sky130_fd_sc_hd__xor2_1 | B | negative_unate | fall | 99 | +1.20 | +5.33 | +14.54 | +0.17 | +1.11 | +6.42 |

## Change at unseen points

At the unseen points that the fresh and the aged check both draw, the change of the aged table from the fresh one over the change of the direct runs, where the direct change is at least 2 ps. A ratio of 1 means that the aged table moved as the cell did. No row of the specification bounds it, so it is reported and not judged. The direct runs came from 0 ngspice runs and 218 cache hits.

| Table | Points | Least | 5th percentile | Median | 95th percentile | Greatest |
| --- | --- | --- | --- | --- | --- | --- |
| cell_fall | 574 | 0.834 | 0.981 | 0.9984 | 1.016 | 1.162 |
| cell_rise | 1070 | 0.979 | 0.995 | 0.9998 | 1.009 | 1.066 |
| fall_transition | 148 | 0.778 | 0.918 | 0.9954 | 1.053 | 1.519 |
| rise_transition | 908 | 0.821 | 0.983 | 0.9999 | 1.024 | 1.244 |

## Groups left out of the sigma tables

A symmetry group whose gate is a side input held at its off level is not stepped. For the side state of each cell that leaves the most groups out, every group was stepped, and the table gives the largest change of sigma over the kit's points and the four tables when the left-out groups count too, where that sigma is at least 0.2 ps. It must stay under 1 %.

| Cell | Arc | Groups left out | Largest change (%) |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__nor3_1 | A negative_unate when `!B&!C` | X2, X5 | 0.006 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | X0, X2, X3, X10 | 0.048 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | X1, X3, X8 | 0.004 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate when `!B` | X1, X2 | 0.023 |
| sky130_fd_sc_hd__inv_4 | every side state | none | 0 |

## Shift inferred from the current step

Each device's mean aged shift m is applied by a gate-series source at |Vds| = 0.1 V, and the shift is inferred back as dId/gm, with the current step and gm of direct operating points (gm from a millivolt either side) at the sensing bias Vs and at Vdd. The second document (section III.A) finds on measured devices that dId/gm(Vdd) is on average twice the shift measured at Vth. A gate-series source moves the whole channel by the same amount, so it can show only the part of that gap that comes from the curvature of Id-Vg, not the localized current paths under a trap or the mobility loss from its charge that the document gives as the causes.

| Device | Bias | Vs (V) | m (mV) | dId (A) | gm at Vs (S) | dId/gm at Vs (mV) | dId/gm at Vdd (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | near_threshold | 0.8863 | 10.077 | 7.55e-07 | 7.607e-05 | 9.926 | 10.138 |
| nfet_01v8 | midpoint | 1.3431 | 10.077 | 6.404e-07 | 6.321e-05 | 10.131 | 10.138 |
| nfet_01v8 | nominal | 1.8000 | 10.077 | 3.827e-07 | 3.775e-05 | 10.138 | 10.138 |
| pfet_01v8_hvt | near_threshold | 1.0098 | 32.162 | 7.495e-07 | 2.446e-05 | 30.640 | 33.176 |
| pfet_01v8_hvt | midpoint | 1.4049 | 32.162 | 8.618e-07 | 2.648e-05 | 32.544 | 33.176 |
| pfet_01v8_hvt | nominal | 1.8000 | 32.162 | 5.157e-07 | 1.554e-05 | 33.176 | 33.176 |

The gm of the direct points is checked against the Id-Vg table at one bias of each device:

- nfet_01v8 at the midpoint bias (1.3431 V): gm 6.32101e-05 S direct, 6.32101e-05 S from the Id-Vg table, 1.64e-05 % apart
- pfet_01v8_hvt at the midpoint bias (1.4049 V): gm 2.64823e-05 S direct, 2.64823e-05 S from the Id-Vg table, 2.08e-05 % apart
