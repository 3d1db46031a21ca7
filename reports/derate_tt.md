# Ageing derate at tt_025C_1v80_aged

Written by `apex-drift derate --corner tt` at commit f761141f2c22 from build/mcf/tt/fit_laws.csv. Every defect of equation 6 is taken as charged, so a transistor's count is the fitted N0 of its device type at the nominal bias. The mean shift m = N0 E[dVth] is applied as a gate-series source in `build/netlist/tt_aged/`, and sigma = sqrt(N0 E[dVth^2] / s) is given for a transistor of the fitted size (s = 1), which every transistor of the five cells has.

| Device | Fitted N0 | True N0 | Fitted m (mV) | True m (mV) | Fitted over true | Fitted sigma (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | 9.960 | 10.370 | 10.955 | 11.490 | 0.9534 | 5.836 |
| pfet_01v8_hvt | 10.736 | 10.370 | 32.541 | 33.425 | 0.9736 | 16.215 |

Over the 46 transistors, the source value read back from the aged netlists over N0 E[dVth] of its law is furthest from 1 at 1.000000 (sky130_fd_sc_hd__inv_4 X2).

## Fresh to aged

Change of every point of each arc class's tables from `build/lib/tt_025C_1v80.lib` to `build/lib/tt_025C_1v80_aged.lib`. The median is in % of the fresh value over every point. The worst is the change of largest magnitude, in ps over every point and in % over the points whose fresh value is at least 40 ps, because a delay of a few ps at a slow input and a light load changes by hundreds of % for a shift of a few ps.

| Cell | Related pin | Sense | Output edge | Points | Delay median (%) | Delay worst (%) | Delay worst (ps) | Slew median (%) | Slew worst (%) | Slew worst (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A | negative_unate | rise | 195 | +4.50 | +9.24 | +68.75 | +3.43 | +4.37 | +62.94 |
| sky130_fd_sc_hd__inv_4 | A | negative_unate | fall | 195 | +2.51 | +13.95 | +15.02 | +0.77 | +1.83 | +7.21 |
| sky130_fd_sc_hd__nor3_1 | A | negative_unate | rise | 104 | +5.71 | +9.83 | +107.10 | +4.35 | +5.09 | +87.63 |
| sky130_fd_sc_hd__nor3_1 | A | negative_unate | fall | 104 | +1.70 | +9.60 | +14.23 | -0.15 | -1.17 | +2.80 |
| sky130_fd_sc_hd__nor3_1 | B | negative_unate | rise | 104 | +5.54 | +8.76 | +101.33 | +4.17 | +5.08 | +87.58 |
| sky130_fd_sc_hd__nor3_1 | B | negative_unate | fall | 104 | +1.81 | +14.21 | +14.16 | +0.08 | +1.33 | +3.14 |
| sky130_fd_sc_hd__nor3_1 | C | negative_unate | rise | 104 | +5.54 | +6.77 | +92.71 | +4.26 | +5.08 | +87.58 |
| sky130_fd_sc_hd__nor3_1 | C | negative_unate | fall | 104 | +2.23 | +19.38 | +14.57 | +0.55 | +1.73 | +2.79 |
| sky130_fd_sc_hd__a21oi_2 | A1 | negative_unate | rise | 156 | +5.25 | +11.57 | +83.47 | +3.59 | +4.85 | +66.30 |
| sky130_fd_sc_hd__a21oi_2 | A1 | negative_unate | fall | 156 | +1.53 | +7.28 | +15.33 | +0.09 | -1.33 | +5.94 |
| sky130_fd_sc_hd__a21oi_2 | A2 | negative_unate | rise | 156 | +5.22 | +10.16 | +84.68 | +3.75 | +4.84 | +66.97 |
| sky130_fd_sc_hd__a21oi_2 | A2 | negative_unate | fall | 156 | +1.85 | +10.54 | +16.51 | -0.16 | -1.68 | +5.77 |
| sky130_fd_sc_hd__a21oi_2 | B1 | negative_unate | rise | 156 | +5.18 | +7.49 | +74.92 | +3.64 | +4.84 | +66.97 |
| sky130_fd_sc_hd__a21oi_2 | B1 | negative_unate | fall | 156 | +2.36 | +15.82 | +14.55 | +0.51 | +1.75 | +3.37 |
| sky130_fd_sc_hd__a21oi_2 | B1 | negative_unate when `!A1&!A2` | rise | 156 | +4.99 | +8.26 | +57.43 | +3.56 | +4.68 | +47.50 |
| sky130_fd_sc_hd__a21oi_2 | B1 | negative_unate when `!A1&!A2` | fall | 156 | +2.48 | +16.44 | +14.61 | +0.70 | +1.69 | +3.47 |
| sky130_fd_sc_hd__a21oi_2 | B1 | negative_unate when `A1&!A2` | rise | 156 | +5.18 | +7.49 | +74.92 | +3.64 | +4.84 | +66.97 |
| sky130_fd_sc_hd__a21oi_2 | B1 | negative_unate when `A1&!A2` | fall | 156 | +2.36 | +15.82 | +14.55 | +0.51 | +1.75 | +3.37 |
| sky130_fd_sc_hd__a21oi_2 | B1 | negative_unate when `!A1&A2` | rise | 156 | +5.25 | +7.66 | +73.70 | +3.90 | +4.85 | +66.30 |
| sky130_fd_sc_hd__a21oi_2 | B1 | negative_unate when `!A1&A2` | fall | 156 | +2.42 | +17.66 | +14.64 | +0.64 | +1.57 | +3.40 |
| sky130_fd_sc_hd__mux2i_1 | A0 | negative_unate | rise | 144 | +5.13 | +7.40 | +79.73 | +4.06 | +4.84 | +72.41 |
| sky130_fd_sc_hd__mux2i_1 | A0 | negative_unate | fall | 144 | +1.32 | +7.65 | +15.41 | +0.24 | +1.22 | +6.28 |
| sky130_fd_sc_hd__mux2i_1 | A0 | negative_unate when `!A1&!S` | rise | 144 | +5.09 | +7.61 | +77.80 | +3.20 | +4.78 | +71.86 |
| sky130_fd_sc_hd__mux2i_1 | A0 | negative_unate when `!A1&!S` | fall | 144 | +1.32 | +7.65 | +15.41 | +0.24 | +1.22 | +6.28 |
| sky130_fd_sc_hd__mux2i_1 | A0 | negative_unate when `A1&!S` | rise | 144 | +5.13 | +7.40 | +79.73 | +4.06 | +4.84 | +72.41 |
| sky130_fd_sc_hd__mux2i_1 | A0 | negative_unate when `A1&!S` | fall | 144 | +1.62 | +12.53 | +15.65 | +0.80 | +1.75 | +6.60 |
| sky130_fd_sc_hd__mux2i_1 | A1 | negative_unate | rise | 144 | +5.13 | +7.42 | +79.85 | +4.11 | +4.85 | +72.41 |
| sky130_fd_sc_hd__mux2i_1 | A1 | negative_unate | fall | 144 | +1.30 | +6.47 | +15.43 | +0.12 | +1.20 | +6.16 |
| sky130_fd_sc_hd__mux2i_1 | A1 | negative_unate when `!A0&S` | rise | 144 | +5.06 | +7.60 | +77.95 | +2.70 | +4.76 | +72.58 |
| sky130_fd_sc_hd__mux2i_1 | A1 | negative_unate when `!A0&S` | fall | 144 | +1.30 | +6.47 | +15.43 | +0.12 | +1.20 | +6.16 |
| sky130_fd_sc_hd__mux2i_1 | A1 | negative_unate when `A0&S` | rise | 144 | +5.13 | +7.42 | +79.85 | +4.11 | +4.85 | +72.41 |
| sky130_fd_sc_hd__mux2i_1 | A1 | negative_unate when `A0&S` | fall | 144 | +1.63 | +12.50 | +15.67 | +0.80 | +1.71 | +6.59 |
| sky130_fd_sc_hd__mux2i_1 | S | positive_unate | rise | 144 | +5.16 | +7.60 | +71.66 | +4.53 | +4.85 | +72.39 |
| sky130_fd_sc_hd__mux2i_1 | S | positive_unate | fall | 144 | +3.27 | +7.61 | +40.71 | +0.80 | +1.34 | +6.48 |
| sky130_fd_sc_hd__mux2i_1 | S | negative_unate | rise | 144 | +5.18 | +9.38 | +88.69 | +4.09 | +4.84 | +72.34 |
| sky130_fd_sc_hd__mux2i_1 | S | negative_unate | fall | 144 | +1.55 | +9.72 | +16.69 | +0.01 | -1.31 | +6.21 |
| sky130_fd_sc_hd__xor2_1 | A | positive_unate | rise | 99 | +4.95 | +7.06 | +77.58 | +4.66 | +4.86 | +80.18 |
| sky130_fd_sc_hd__xor2_1 | A | positive_unate | fall | 99 | +4.28 | +8.42 | +46.26 | +1.29 | +1.99 | +4.62 |
| sky130_fd_sc_hd__xor2_1 | A | negative_unate | rise | 99 | +5.19 | +9.38 | +95.84 | +4.27 | +4.85 | +80.91 |
| sky130_fd_sc_hd__xor2_1 | A | negative_unate | fall | 99 | +1.50 | +8.79 | +17.12 | +0.23 | -1.22 | +7.01 |
| sky130_fd_sc_hd__xor2_1 | B | positive_unate | rise | 99 | +5.18 | +8.59 | +78.50 | +4.68 | +4.88 | +81.11 |
| sky130_fd_sc_hd__xor2_1 | B | positive_unate | fall | 99 | +4.06 | +6.88 | +40.04 | +1.39 | +2.13 | +4.77 |
| sky130_fd_sc_hd__xor2_1 | B | negative_unate | rise | 99 | +5.21 | +10.45 | +94.80 | +4.34 | +4.86 | +80.15 |
| sky130_fd_sc_hd__xor2_1 | B | negative_unate | fall | 99 | +1.32 | +6.27 | +15.84 | +0.19 | +1.21 | +7.00 |

## Change at unseen points

At the unseen points that the fresh and the aged check both draw, the change of the aged table from the fresh one over the change of the direct runs, where the direct change is at least 2 ps. A ratio of 1 means that the aged table moved as the cell did. No row of the specification bounds it, so it is reported and not judged. The direct runs came from 0 ngspice runs and 218 cache hits.

| Table | Points | Least | 5th percentile | Median | 95th percentile | Greatest |
| --- | --- | --- | --- | --- | --- | --- |
| cell_fall | 613 | 0.841 | 0.981 | 0.9984 | 1.017 | 1.149 |
| cell_rise | 1072 | 0.978 | 0.995 | 0.9998 | 1.009 | 1.066 |
| fall_transition | 167 | 0.791 | 0.942 | 0.9958 | 1.052 | 1.496 |
| rise_transition | 911 | 0.822 | 0.983 | 0.9999 | 1.024 | 1.267 |

## Groups left out of the sigma tables

A symmetry group whose gate is a side input held at its off level is not stepped. For the side state of each cell that leaves the most groups out, every group was stepped, and the table gives the largest change of sigma over the kit's points and the four tables when the left-out groups count too, where that sigma is at least 0.2 ps. It must stay under 1 %.

| Cell | Arc | Groups left out | Largest change (%) |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__nor3_1 | A negative_unate when `!B&!C` | X2, X5 | 0.000 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | X0, X2, X3, X10 | 0.000 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | X1, X3, X8 | 0.000 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate when `!B` | X1, X2 | 0.000 |
| sky130_fd_sc_hd__inv_4 | every side state | none | 0 |

## Shift inferred from the current step

Each device's mean aged shift m is applied by a gate-series source at |Vds| = 0.1 V, and the shift is inferred back as dId/gm, with the current step and gm of direct operating points (gm from a millivolt either side) at the sensing bias Vs and at Vdd. The second document (section III.A) finds on measured devices that dId/gm(Vdd) is on average twice the shift measured at Vth. A gate-series source moves the whole channel by the same amount, so it can show only the part of that gap that comes from the curvature of Id-Vg, not the localized current paths under a trap or the mobility loss from its charge that the document gives as the causes.

| Device | Bias | Vs (V) | m (mV) | dId (A) | gm at Vs (S) | dId/gm at Vs (mV) | dId/gm at Vdd (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | near_threshold | 0.8863 | 10.955 | 8.196e-07 | 7.607e-05 | 10.775 | 11.027 |
| nfet_01v8 | midpoint | 1.3431 | 10.955 | 6.965e-07 | 6.321e-05 | 11.018 | 11.027 |
| nfet_01v8 | nominal | 1.8000 | 10.955 | 4.162e-07 | 3.775e-05 | 11.027 | 11.027 |
| pfet_01v8_hvt | near_threshold | 1.0098 | 32.541 | 7.578e-07 | 2.446e-05 | 30.981 | 33.580 |
| pfet_01v8_hvt | midpoint | 1.4049 | 32.541 | 8.721e-07 | 2.648e-05 | 32.933 | 33.580 |
| pfet_01v8_hvt | nominal | 1.8000 | 32.541 | 5.219e-07 | 1.554e-05 | 33.580 | 33.580 |

The gm of the direct points is checked against the Id-Vg table at one bias of each device:

- nfet_01v8 at the midpoint bias (1.3431 V): gm 6.32101e-05 S direct, 6.32101e-05 S from the Id-Vg table, 1.64e-05 % apart
- pfet_01v8_hvt at the midpoint bias (1.4049 V): gm 2.64823e-05 S direct, 2.64823e-05 S from the Id-Vg table, 2.08e-05 % apart
