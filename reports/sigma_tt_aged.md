# Aged delay sigma at tt_025C_1v80_aged

Written by `apex-drift sigma-figures --corner tt --gate` at commit `a81d198b14b5` with 50 Monte Carlo samples a point, one deck a sample and cell, 0 transients simulated (the rest from the cache). The table sigma is read back from the library at the point and scaled by sigma_S / sigma_drawn, the sample sigma of the same S vectors over that of the fresh draw below, both through the stored sensitivities, so that it compares with the same vectors as the direct runs. The validation therefore judges the linearization and the interpolation of the written tables, and their values up to the draw's own noise, and the section against the law judges every node of them. Error is |table - direct| / max(5 % of direct, 2 ps), and the ratio |table / direct - 1| is given where the direct sigma is at least 0.2 ps. The mean of the runs is set beside the aged table, with its standard error (direct sigma over the square root of the sample count).

| Cell | Arc | Table | Transition (ns) | Load (pF) | Read (ps) | Table (ps) | Direct (ps) | Error | Ratio error | Run mean (ns) | Aged table (ns) | Mean off (%) | Standard error (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A negative_unate | cell_rise | 0.3919 | 0.3001 | 8.203 | 8.059 | 7.962 | 0.048 | 0.012 | 0.78324 | 0.78181 | +0.18 | 0.14 |
| sky130_fd_sc_hd__inv_4 | A negative_unate | cell_fall | 0.3919 | 0.3001 | 1.310 | 1.340 | 1.336 | 0.002 | 0.003 | 0.40363 | 0.40264 | +0.25 | 0.05 |
| sky130_fd_sc_hd__inv_4 | A negative_unate | rise_transition | 0.3919 | 0.3001 | 8.939 | 8.781 | 8.721 | 0.030 | 0.007 | 0.83306 | 0.83188 | +0.14 | 0.15 |
| sky130_fd_sc_hd__inv_4 | A negative_unate | fall_transition | 0.3919 | 0.3001 | 0.785 | 0.803 | 0.790 | 0.006 | 0.016 | 0.33668 | 0.34285 | -1.80 | 0.03 |
| sky130_fd_sc_hd__inv_4 | A negative_unate | cell_rise | 1.454 | 0.3434 | 12.757 | 12.531 | 12.303 | 0.114 | 0.019 | 1.38067 | 1.37655 | +0.30 | 0.13 |
| sky130_fd_sc_hd__inv_4 | A negative_unate | cell_fall | 1.454 | 0.3434 | 3.907 | 3.996 | 3.996 | 0.000 | 0.000 | 0.78013 | 0.77423 | +0.76 | 0.07 |
| sky130_fd_sc_hd__inv_4 | A negative_unate | rise_transition | 1.454 | 0.3434 | 7.318 | 7.190 | 7.219 | 0.015 | 0.004 | 1.00021 | 1.00445 | -0.42 | 0.10 |
| sky130_fd_sc_hd__inv_4 | A negative_unate | fall_transition | 1.454 | 0.3434 | 0.060 | 0.060 | 0.049 | 0.005 | under 0.2 ps | 0.60481 | 0.60216 | +0.44 | 0.00 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | cell_rise | 0.179 | 0.001208 | 3.547 | 3.116 | 3.059 | 0.028 | 0.018 | 0.22572 | 0.22574 | -0.01 | 0.19 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | cell_fall | 0.179 | 0.001208 | 1.013 | 1.001 | 1.015 | 0.007 | 0.014 | 0.07291 | 0.07226 | +0.90 | 0.20 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | rise_transition | 0.179 | 0.001208 | 1.668 | 1.719 | 1.759 | 0.020 | 0.022 | 0.13851 | 0.13855 | -0.03 | 0.18 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | fall_transition | 0.179 | 0.001208 | 0.190 | 0.185 | 0.175 | 0.005 | under 0.2 ps | 0.04864 | 0.04856 | +0.17 | 0.05 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | cell_rise | 0.9395 | 0.02569 | 19.480 | 17.137 | 16.759 | 0.189 | 0.023 | 1.08732 | 1.08817 | -0.08 | 0.22 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | cell_fall | 0.9395 | 0.02569 | 5.075 | 5.291 | 5.389 | 0.049 | 0.018 | 0.36324 | 0.36032 | +0.81 | 0.21 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | rise_transition | 0.9395 | 0.02569 | 14.510 | 15.128 | 15.255 | 0.063 | 0.008 | 0.94952 | 0.94920 | +0.03 | 0.23 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | fall_transition | 0.9395 | 0.02569 | 0.253 | 0.259 | 0.244 | 0.008 | 0.064 | 0.29013 | 0.28943 | +0.24 | 0.01 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | cell_rise | 0.3411 | 0.03369 | 18.795 | 19.952 | 20.095 | 0.072 | 0.007 | 1.07994 | 1.07729 | +0.25 | 0.26 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | cell_fall | 0.3411 | 0.03369 | 1.937 | 1.914 | 1.841 | 0.036 | 0.040 | 0.26041 | 0.25538 | +1.97 | 0.10 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | rise_transition | 0.3411 | 0.03369 | 19.427 | 20.020 | 20.238 | 0.109 | 0.011 | 1.20594 | 1.20385 | +0.17 | 0.24 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | fall_transition | 0.3411 | 0.03369 | 0.417 | 0.409 | 0.368 | 0.020 | 0.109 | 0.18786 | 0.19238 | -2.35 | 0.03 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | cell_rise | 0.7322 | 0.04486 | 25.948 | 27.734 | 27.887 | 0.077 | 0.006 | 1.50728 | 1.50343 | +0.26 | 0.26 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | cell_fall | 0.7322 | 0.04486 | 3.948 | 3.881 | 3.915 | 0.017 | 0.009 | 0.42275 | 0.41612 | +1.59 | 0.13 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | rise_transition | 0.7322 | 0.04486 | 25.590 | 26.352 | 26.590 | 0.119 | 0.009 | 1.57275 | 1.57063 | +0.13 | 0.24 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | fall_transition | 0.7322 | 0.04486 | 0.120 | 0.103 | 0.096 | 0.004 | under 0.2 ps | 0.31416 | 0.31229 | +0.60 | 0.00 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | cell_rise | 1.274 | 0.01166 | 18.076 | 17.816 | 17.668 | 0.074 | 0.008 | 0.87879 | 0.87592 | +0.33 | 0.29 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | cell_fall | 1.274 | 0.01166 | 6.719 | 6.765 | 6.659 | 0.053 | 0.016 | 0.23901 | 0.23823 | +0.33 | 0.40 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | rise_transition | 1.274 | 0.01166 | 3.517 | 3.503 | 3.203 | 0.150 | 0.093 | 0.59744 | 0.59813 | -0.12 | 0.08 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | fall_transition | 1.274 | 0.01166 | 0.437 | 0.442 | 0.421 | 0.010 | 0.049 | 0.26385 | 0.26375 | +0.04 | 0.02 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | cell_rise | 0.7837 | 0.03159 | 21.285 | 21.645 | 21.724 | 0.039 | 0.004 | 1.17157 | 1.16968 | +0.16 | 0.26 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | cell_fall | 0.7837 | 0.03159 | 4.210 | 4.266 | 4.208 | 0.029 | 0.014 | 0.35558 | 0.34809 | +2.15 | 0.17 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | rise_transition | 0.7837 | 0.03159 | 17.606 | 18.146 | 19.129 | 0.492 | 0.051 | 1.13669 | 1.13778 | -0.10 | 0.24 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | fall_transition | 0.7837 | 0.03159 | 0.131 | 0.130 | 0.082 | 0.024 | under 0.2 ps | 0.28080 | 0.27795 | +1.02 | 0.00 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | cell_rise | 0.03276 | 0.002841 | 1.114 | 1.215 | 1.216 | 0.001 | 0.001 | 0.09750 | 0.09770 | -0.21 | 0.18 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | cell_fall | 0.03276 | 0.002841 | 0.232 | 0.261 | 0.263 | 0.001 | 0.009 | 0.04151 | 0.04153 | -0.05 | 0.09 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | rise_transition | 0.03276 | 0.002841 | 0.691 | 0.736 | 0.748 | 0.006 | 0.016 | 0.06818 | 0.06817 | +0.01 | 0.16 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | fall_transition | 0.03276 | 0.002841 | 0.165 | 0.159 | 0.168 | 0.004 | under 0.2 ps | 0.03050 | 0.03112 | -1.99 | 0.08 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | cell_rise | 0.7487 | 0.1022 | 15.448 | 16.970 | 17.053 | 0.041 | 0.005 | 1.18813 | 1.18771 | +0.04 | 0.20 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | cell_fall | 0.7487 | 0.1022 | 2.948 | 3.571 | 3.487 | 0.042 | 0.024 | 0.57530 | 0.57153 | +0.66 | 0.09 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | rise_transition | 0.7487 | 0.1022 | 14.947 | 14.833 | 15.132 | 0.150 | 0.020 | 1.15005 | 1.15121 | -0.10 | 0.19 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | fall_transition | 0.7487 | 0.1022 | 0.709 | 0.869 | 0.780 | 0.044 | 0.114 | 0.45261 | 0.45538 | -0.61 | 0.02 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | cell_rise | 0.5135 | 0.03961 | 7.877 | 7.888 | 7.876 | 0.006 | 0.002 | 0.61489 | 0.61560 | -0.12 | 0.18 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | cell_fall | 0.5135 | 0.03961 | 2.006 | 2.494 | 2.476 | 0.009 | 0.007 | 0.28516 | 0.28357 | +0.56 | 0.12 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | rise_transition | 0.5135 | 0.03961 | 5.980 | 5.451 | 5.498 | 0.024 | 0.009 | 0.48807 | 0.48983 | -0.36 | 0.16 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | fall_transition | 0.5135 | 0.03961 | 0.369 | 0.417 | 0.416 | 0.001 | 0.004 | 0.20566 | 0.20576 | -0.05 | 0.03 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | cell_rise | 0.7831 | 0.05864 | 11.404 | 11.457 | 11.383 | 0.037 | 0.007 | 0.87526 | 0.87623 | -0.11 | 0.18 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | cell_fall | 0.7831 | 0.05864 | 3.024 | 3.771 | 3.756 | 0.008 | 0.004 | 0.40914 | 0.40581 | +0.82 | 0.13 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | rise_transition | 0.7831 | 0.05864 | 8.416 | 7.636 | 7.766 | 0.065 | 0.017 | 0.69944 | 0.70268 | -0.46 | 0.16 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | fall_transition | 0.7831 | 0.05864 | 0.506 | 0.586 | 0.544 | 0.021 | 0.076 | 0.30307 | 0.30318 | -0.04 | 0.03 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | cell_rise | 0.3149 | 0.09407 | 13.463 | 12.158 | 12.233 | 0.037 | 0.006 | 0.94400 | 0.94558 | -0.17 | 0.18 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | cell_fall | 0.3149 | 0.09407 | 1.346 | 1.265 | 1.228 | 0.019 | 0.030 | 0.28476 | 0.28431 | +0.16 | 0.06 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | rise_transition | 0.3149 | 0.09407 | 14.154 | 12.985 | 13.085 | 0.050 | 0.008 | 1.07833 | 1.08001 | -0.16 | 0.17 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | fall_transition | 0.3149 | 0.09407 | 0.567 | 0.524 | 0.546 | 0.011 | 0.041 | 0.22812 | 0.23038 | -0.98 | 0.03 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | cell_rise | 1.001 | 0.1195 | 19.652 | 17.543 | 17.627 | 0.042 | 0.005 | 1.44744 | 1.45000 | -0.18 | 0.17 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | cell_fall | 1.001 | 0.1195 | 3.814 | 3.581 | 3.586 | 0.002 | 0.001 | 0.54610 | 0.54420 | +0.35 | 0.09 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | rise_transition | 1.001 | 0.1195 | 17.573 | 16.116 | 16.489 | 0.187 | 0.023 | 1.35515 | 1.35887 | -0.27 | 0.17 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | fall_transition | 1.001 | 0.1195 | 0.093 | 0.078 | 0.055 | 0.012 | under 0.2 ps | 0.42493 | 0.42474 | +0.05 | 0.00 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | cell_rise | 0.3149 | 0.09407 | 10.371 | 9.285 | 9.344 | 0.030 | 0.006 | 0.71725 | 0.71840 | -0.16 | 0.18 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | cell_fall | 0.3149 | 0.09407 | 1.345 | 1.264 | 1.225 | 0.020 | 0.032 | 0.28418 | 0.28369 | +0.17 | 0.06 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | rise_transition | 0.3149 | 0.09407 | 10.805 | 9.808 | 9.909 | 0.051 | 0.010 | 0.78508 | 0.78626 | -0.15 | 0.18 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | fall_transition | 0.3149 | 0.09407 | 0.554 | 0.515 | 0.530 | 0.007 | 0.028 | 0.22314 | 0.22523 | -0.93 | 0.03 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | cell_rise | 1.001 | 0.1195 | 15.899 | 14.102 | 14.169 | 0.034 | 0.005 | 1.18083 | 1.18281 | -0.17 | 0.17 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | cell_fall | 1.001 | 0.1195 | 3.808 | 3.578 | 3.588 | 0.005 | 0.003 | 0.54501 | 0.54308 | +0.35 | 0.09 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | rise_transition | 1.001 | 0.1195 | 12.202 | 11.109 | 11.314 | 0.103 | 0.018 | 0.99820 | 1.00218 | -0.40 | 0.16 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | fall_transition | 1.001 | 0.1195 | 0.096 | 0.080 | 0.043 | 0.018 | under 0.2 ps | 0.41944 | 0.41877 | +0.16 | 0.00 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `A1&!A2` | cell_rise | 0.3149 | 0.09407 | 13.463 | 12.158 | 12.233 | 0.037 | 0.006 | 0.94400 | 0.94558 | -0.17 | 0.18 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `A1&!A2` | cell_fall | 0.3149 | 0.09407 | 1.346 | 1.265 | 1.228 | 0.019 | 0.030 | 0.28476 | 0.28431 | +0.16 | 0.06 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `A1&!A2` | rise_transition | 0.3149 | 0.09407 | 14.154 | 12.985 | 13.085 | 0.050 | 0.008 | 1.07833 | 1.08001 | -0.16 | 0.17 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `A1&!A2` | fall_transition | 0.3149 | 0.09407 | 0.567 | 0.524 | 0.546 | 0.011 | 0.041 | 0.22812 | 0.23038 | -0.98 | 0.03 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `A1&!A2` | cell_rise | 1.001 | 0.1195 | 19.652 | 17.543 | 17.627 | 0.042 | 0.005 | 1.44744 | 1.45000 | -0.18 | 0.17 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `A1&!A2` | cell_fall | 1.001 | 0.1195 | 3.814 | 3.581 | 3.586 | 0.002 | 0.001 | 0.54610 | 0.54420 | +0.35 | 0.09 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `A1&!A2` | rise_transition | 1.001 | 0.1195 | 17.573 | 16.116 | 16.489 | 0.187 | 0.023 | 1.35515 | 1.35887 | -0.27 | 0.17 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `A1&!A2` | fall_transition | 1.001 | 0.1195 | 0.093 | 0.078 | 0.055 | 0.012 | under 0.2 ps | 0.42493 | 0.42474 | +0.05 | 0.00 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&A2` | cell_rise | 0.3149 | 0.09407 | 13.120 | 12.679 | 12.779 | 0.050 | 0.008 | 0.92154 | 0.92231 | -0.08 | 0.20 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&A2` | cell_fall | 0.3149 | 0.09407 | 1.343 | 1.263 | 1.227 | 0.018 | 0.029 | 0.28444 | 0.28392 | +0.18 | 0.06 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&A2` | rise_transition | 0.3149 | 0.09407 | 13.864 | 13.798 | 13.957 | 0.079 | 0.011 | 1.06168 | 1.06231 | -0.06 | 0.19 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&A2` | fall_transition | 0.3149 | 0.09407 | 0.611 | 0.568 | 0.529 | 0.019 | 0.073 | 0.22302 | 0.22540 | -1.06 | 0.03 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&A2` | cell_rise | 1.001 | 0.1195 | 19.323 | 18.230 | 18.341 | 0.055 | 0.006 | 1.42517 | 1.42677 | -0.11 | 0.18 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&A2` | cell_fall | 1.001 | 0.1195 | 3.819 | 3.589 | 3.588 | 0.000 | 0.000 | 0.54540 | 0.54334 | +0.38 | 0.09 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&A2` | rise_transition | 1.001 | 0.1195 | 17.243 | 17.180 | 17.567 | 0.193 | 0.022 | 1.33872 | 1.34143 | -0.20 | 0.19 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&A2` | fall_transition | 1.001 | 0.1195 | 0.125 | 0.105 | 0.049 | 0.028 | under 0.2 ps | 0.41908 | 0.41893 | +0.03 | 0.00 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | cell_rise | 0.1138 | 0.00229 | 3.008 | 2.680 | 2.732 | 0.026 | 0.019 | 0.15325 | 0.15383 | -0.38 | 0.25 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | cell_fall | 0.1138 | 0.00229 | 0.651 | 0.627 | 0.619 | 0.004 | 0.013 | 0.07627 | 0.07575 | +0.68 | 0.12 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | rise_transition | 0.1138 | 0.00229 | 2.041 | 1.916 | 1.970 | 0.027 | 0.028 | 0.11718 | 0.11765 | -0.40 | 0.24 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | fall_transition | 0.1138 | 0.00229 | 0.173 | 0.137 | 0.123 | 0.007 | under 0.2 ps | 0.04724 | 0.04729 | -0.10 | 0.04 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | cell_rise | 0.6557 | 0.03399 | 17.249 | 15.372 | 15.646 | 0.137 | 0.018 | 0.89873 | 0.90172 | -0.33 | 0.25 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | cell_fall | 0.6557 | 0.03399 | 3.562 | 3.475 | 3.473 | 0.001 | 0.001 | 0.44201 | 0.43832 | +0.84 | 0.11 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | rise_transition | 0.6557 | 0.03399 | 14.429 | 13.212 | 13.769 | 0.278 | 0.040 | 0.80876 | 0.81241 | -0.45 | 0.24 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | fall_transition | 0.6557 | 0.03399 | 0.498 | 0.483 | 0.410 | 0.037 | 0.180 | 0.33840 | 0.33982 | -0.42 | 0.02 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | cell_rise | 0.1138 | 0.00229 | 2.300 | 2.028 | 2.076 | 0.024 | 0.023 | 0.12239 | 0.12284 | -0.36 | 0.24 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | cell_fall | 0.1138 | 0.00229 | 0.651 | 0.627 | 0.619 | 0.004 | 0.013 | 0.07627 | 0.07575 | +0.68 | 0.12 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | rise_transition | 0.1138 | 0.00229 | 1.887 | 1.766 | 1.809 | 0.021 | 0.023 | 0.12868 | 0.12912 | -0.34 | 0.20 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | fall_transition | 0.1138 | 0.00229 | 0.173 | 0.137 | 0.123 | 0.007 | under 0.2 ps | 0.04724 | 0.04729 | -0.10 | 0.04 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | cell_rise | 0.6557 | 0.03399 | 16.546 | 14.729 | 15.003 | 0.137 | 0.018 | 0.86677 | 0.86965 | -0.33 | 0.24 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | cell_fall | 0.6557 | 0.03399 | 3.562 | 3.475 | 3.473 | 0.001 | 0.001 | 0.44201 | 0.43832 | +0.84 | 0.11 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | rise_transition | 0.6557 | 0.03399 | 14.174 | 12.980 | 13.551 | 0.286 | 0.042 | 0.81837 | 0.82232 | -0.48 | 0.23 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | fall_transition | 0.6557 | 0.03399 | 0.498 | 0.483 | 0.410 | 0.037 | 0.180 | 0.33840 | 0.33982 | -0.42 | 0.02 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `A1&!S` | cell_rise | 0.1138 | 0.00229 | 3.008 | 2.680 | 2.732 | 0.026 | 0.019 | 0.15325 | 0.15383 | -0.38 | 0.25 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `A1&!S` | cell_fall | 0.1138 | 0.00229 | 0.616 | 0.598 | 0.598 | 0.000 | 0.001 | 0.06471 | 0.06427 | +0.68 | 0.13 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `A1&!S` | rise_transition | 0.1138 | 0.00229 | 2.041 | 1.916 | 1.970 | 0.027 | 0.028 | 0.11718 | 0.11765 | -0.40 | 0.24 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `A1&!S` | fall_transition | 0.1138 | 0.00229 | 0.101 | 0.099 | 0.093 | 0.003 | under 0.2 ps | 0.05909 | 0.05931 | -0.38 | 0.02 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `A1&!S` | cell_rise | 0.6557 | 0.03399 | 17.249 | 15.372 | 15.646 | 0.137 | 0.018 | 0.89873 | 0.90172 | -0.33 | 0.25 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `A1&!S` | cell_fall | 0.6557 | 0.03399 | 3.543 | 3.462 | 3.471 | 0.005 | 0.003 | 0.43016 | 0.42651 | +0.86 | 0.12 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `A1&!S` | rise_transition | 0.6557 | 0.03399 | 14.429 | 13.212 | 13.769 | 0.278 | 0.040 | 0.80876 | 0.81241 | -0.45 | 0.24 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `A1&!S` | fall_transition | 0.6557 | 0.03399 | 0.489 | 0.509 | 0.425 | 0.042 | 0.200 | 0.35017 | 0.35178 | -0.46 | 0.02 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | cell_rise | 0.01244 | 0.006149 | 3.820 | 3.265 | 3.253 | 0.006 | 0.004 | 0.18237 | 0.18302 | -0.36 | 0.25 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | cell_fall | 0.01244 | 0.006149 | 0.464 | 0.520 | 0.529 | 0.005 | 0.017 | 0.06734 | 0.06698 | +0.53 | 0.11 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | rise_transition | 0.01244 | 0.006149 | 3.550 | 3.067 | 3.065 | 0.001 | 0.001 | 0.20130 | 0.20210 | -0.40 | 0.21 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | fall_transition | 0.01244 | 0.006149 | 0.411 | 0.439 | 0.439 | 0.000 | 0.000 | 0.06855 | 0.06850 | +0.07 | 0.09 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | cell_rise | 0.6805 | 0.04013 | 19.505 | 16.480 | 16.433 | 0.024 | 0.003 | 1.00984 | 1.01388 | -0.40 | 0.23 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | cell_fall | 0.6805 | 0.04013 | 3.699 | 4.318 | 4.349 | 0.016 | 0.007 | 0.49403 | 0.48849 | +1.13 | 0.13 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | rise_transition | 0.6805 | 0.04013 | 17.001 | 14.581 | 14.952 | 0.186 | 0.025 | 0.94007 | 0.94535 | -0.56 | 0.22 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | fall_transition | 0.6805 | 0.04013 | 0.713 | 0.720 | 0.607 | 0.057 | 0.187 | 0.37762 | 0.37988 | -0.60 | 0.02 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `!A0&S` | cell_rise | 0.01244 | 0.006149 | 3.141 | 2.677 | 2.674 | 0.001 | 0.001 | 0.15169 | 0.15219 | -0.33 | 0.25 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `!A0&S` | cell_fall | 0.01244 | 0.006149 | 0.464 | 0.520 | 0.529 | 0.005 | 0.017 | 0.06734 | 0.06698 | +0.53 | 0.11 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `!A0&S` | rise_transition | 0.01244 | 0.006149 | 4.221 | 3.603 | 3.586 | 0.008 | 0.005 | 0.23491 | 0.23554 | -0.27 | 0.22 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `!A0&S` | fall_transition | 0.01244 | 0.006149 | 0.411 | 0.439 | 0.439 | 0.000 | 0.000 | 0.06855 | 0.06850 | +0.07 | 0.09 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `!A0&S` | cell_rise | 0.6805 | 0.04013 | 18.825 | 15.894 | 15.852 | 0.021 | 0.003 | 0.97824 | 0.98214 | -0.40 | 0.23 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `!A0&S` | cell_fall | 0.6805 | 0.04013 | 3.699 | 4.318 | 4.349 | 0.016 | 0.007 | 0.49403 | 0.48849 | +1.13 | 0.13 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `!A0&S` | rise_transition | 0.6805 | 0.04013 | 17.282 | 14.803 | 15.248 | 0.223 | 0.029 | 0.97297 | 0.97903 | -0.62 | 0.22 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `!A0&S` | fall_transition | 0.6805 | 0.04013 | 0.713 | 0.720 | 0.607 | 0.057 | 0.187 | 0.37762 | 0.37988 | -0.60 | 0.02 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `A0&S` | cell_rise | 0.01244 | 0.006149 | 3.820 | 3.265 | 3.253 | 0.006 | 0.004 | 0.18237 | 0.18302 | -0.36 | 0.25 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `A0&S` | cell_fall | 0.01244 | 0.006149 | 0.339 | 0.396 | 0.403 | 0.004 | 0.018 | 0.05587 | 0.05564 | +0.40 | 0.10 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `A0&S` | rise_transition | 0.01244 | 0.006149 | 3.550 | 3.067 | 3.065 | 0.001 | 0.001 | 0.20130 | 0.20210 | -0.40 | 0.21 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `A0&S` | fall_transition | 0.01244 | 0.006149 | 0.352 | 0.409 | 0.417 | 0.004 | 0.018 | 0.07231 | 0.07229 | +0.04 | 0.08 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `A0&S` | cell_rise | 0.6805 | 0.04013 | 19.505 | 16.480 | 16.433 | 0.024 | 0.003 | 1.00984 | 1.01388 | -0.40 | 0.23 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `A0&S` | cell_fall | 0.6805 | 0.04013 | 3.684 | 4.311 | 4.341 | 0.015 | 0.007 | 0.47809 | 0.47242 | +1.20 | 0.13 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `A0&S` | rise_transition | 0.6805 | 0.04013 | 17.001 | 14.581 | 14.952 | 0.186 | 0.025 | 0.94007 | 0.94535 | -0.56 | 0.22 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `A0&S` | fall_transition | 0.6805 | 0.04013 | 0.702 | 0.749 | 0.572 | 0.088 | 0.309 | 0.38758 | 0.39002 | -0.63 | 0.02 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | cell_rise | 0.01453 | 0.0006058 | 1.918 | 1.682 | 1.672 | 0.005 | 0.006 | 0.12779 | 0.12814 | -0.28 | 0.18 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | cell_fall | 0.01453 | 0.0006058 | 1.281 | 1.202 | 1.215 | 0.007 | 0.011 | 0.09580 | 0.09575 | +0.06 | 0.18 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | rise_transition | 0.01453 | 0.0006058 | 1.289 | 1.136 | 1.117 | 0.010 | 0.018 | 0.07993 | 0.08026 | -0.41 | 0.20 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | fall_transition | 0.01453 | 0.0006058 | 0.177 | 0.156 | 0.164 | 0.004 | under 0.2 ps | 0.02721 | 0.02722 | -0.04 | 0.09 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | cell_rise | 1.112 | 0.03029 | 13.562 | 12.232 | 12.150 | 0.041 | 0.007 | 0.69146 | 0.69349 | -0.29 | 0.25 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | cell_fall | 1.112 | 0.03029 | 14.709 | 13.320 | 13.614 | 0.147 | 0.022 | 0.59937 | 0.59841 | +0.16 | 0.32 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | rise_transition | 1.112 | 0.03029 | 13.379 | 11.472 | 11.506 | 0.017 | 0.003 | 0.72674 | 0.72970 | -0.41 | 0.22 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | fall_transition | 1.112 | 0.03029 | 1.292 | 1.327 | 1.290 | 0.019 | 0.029 | 0.24281 | 0.24304 | -0.10 | 0.08 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | cell_rise | 0.02066 | 0.0007396 | 1.863 | 1.771 | 1.800 | 0.014 | 0.016 | 0.10921 | 0.10953 | -0.29 | 0.23 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | cell_fall | 0.02066 | 0.0007396 | 0.274 | 0.272 | 0.277 | 0.002 | 0.015 | 0.04020 | 0.04009 | +0.26 | 0.10 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | rise_transition | 0.02066 | 0.0007396 | 1.327 | 1.292 | 1.329 | 0.019 | 0.028 | 0.08170 | 0.08197 | -0.33 | 0.23 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | fall_transition | 0.02066 | 0.0007396 | 0.247 | 0.230 | 0.237 | 0.004 | 0.030 | 0.02739 | 0.02738 | +0.04 | 0.12 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | cell_rise | 1.057 | 0.0546 | 25.826 | 24.917 | 24.896 | 0.010 | 0.001 | 1.39361 | 1.39717 | -0.25 | 0.25 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | cell_fall | 1.057 | 0.0546 | 5.897 | 5.260 | 5.188 | 0.036 | 0.014 | 0.63871 | 0.63851 | +0.03 | 0.11 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | rise_transition | 1.057 | 0.0546 | 22.595 | 20.526 | 21.254 | 0.364 | 0.034 | 1.25871 | 1.26368 | -0.39 | 0.24 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | fall_transition | 1.057 | 0.0546 | 1.454 | 1.668 | 1.602 | 0.033 | 0.041 | 0.49811 | 0.49891 | -0.16 | 0.05 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | cell_rise | 0.1152 | 0.07226 | 25.571 | 23.863 | 23.880 | 0.008 | 0.001 | 1.27632 | 1.27690 | -0.05 | 0.26 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | cell_fall | 0.1152 | 0.07226 | 3.608 | 3.525 | 3.494 | 0.016 | 0.009 | 0.44457 | 0.44461 | -0.01 | 0.11 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | rise_transition | 0.1152 | 0.07226 | 30.338 | 28.096 | 28.060 | 0.018 | 0.001 | 1.62469 | 1.62901 | -0.27 | 0.24 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | fall_transition | 0.1152 | 0.07226 | 2.046 | 1.815 | 1.768 | 0.024 | 0.027 | 0.32496 | 0.32605 | -0.33 | 0.08 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | cell_rise | 1.056 | 0.06665 | 24.787 | 24.117 | 24.246 | 0.065 | 0.005 | 1.26539 | 1.26869 | -0.26 | 0.27 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | cell_fall | 1.056 | 0.06665 | 15.740 | 16.268 | 16.129 | 0.069 | 0.009 | 0.73317 | 0.73252 | +0.09 | 0.31 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | rise_transition | 1.056 | 0.06665 | 28.029 | 25.958 | 25.934 | 0.012 | 0.001 | 1.50316 | 1.50721 | -0.27 | 0.24 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | fall_transition | 1.056 | 0.06665 | 1.773 | 1.616 | 1.580 | 0.018 | 0.023 | 0.30770 | 0.30993 | -0.72 | 0.07 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | cell_rise | 0.7853 | 0.0007907 | 11.845 | 11.322 | 11.345 | 0.011 | 0.002 | 0.37964 | 0.37711 | +0.67 | 0.43 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | cell_fall | 0.7853 | 0.0007907 | 4.259 | 4.500 | 4.552 | 0.026 | 0.012 | 0.13259 | 0.13166 | +0.71 | 0.49 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | rise_transition | 0.7853 | 0.0007907 | 0.338 | 0.325 | 0.198 | 0.064 | under 0.2 ps | 0.14845 | 0.14834 | +0.07 | 0.02 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | fall_transition | 0.7853 | 0.0007907 | 0.496 | 0.464 | 0.452 | 0.006 | 0.028 | 0.10770 | 0.10719 | +0.48 | 0.06 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | cell_rise | 1.114 | 0.04193 | 22.560 | 20.838 | 20.775 | 0.032 | 0.003 | 1.21996 | 1.22095 | -0.08 | 0.24 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | cell_fall | 1.114 | 0.04193 | 6.059 | 6.269 | 6.343 | 0.037 | 0.012 | 0.56892 | 0.56304 | +1.04 | 0.16 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | rise_transition | 1.114 | 0.04193 | 17.153 | 16.065 | 16.012 | 0.027 | 0.003 | 0.99523 | 1.00321 | -0.80 | 0.23 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | fall_transition | 1.114 | 0.04193 | 0.945 | 0.855 | 0.813 | 0.021 | 0.052 | 0.43291 | 0.43368 | -0.18 | 0.03 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | cell_rise | 0.02191 | 0.008485 | 4.433 | 4.163 | 4.155 | 0.004 | 0.002 | 0.23737 | 0.23783 | -0.19 | 0.25 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | cell_fall | 0.02191 | 0.008485 | 2.393 | 2.347 | 2.345 | 0.001 | 0.001 | 0.17345 | 0.17325 | +0.12 | 0.19 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | rise_transition | 0.02191 | 0.008485 | 4.556 | 4.256 | 4.258 | 0.001 | 0.001 | 0.25645 | 0.25691 | -0.18 | 0.23 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | fall_transition | 0.02191 | 0.008485 | 0.381 | 0.357 | 0.345 | 0.006 | 0.035 | 0.06507 | 0.06518 | -0.17 | 0.07 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | cell_rise | 0.7853 | 0.05758 | 21.642 | 20.287 | 20.209 | 0.039 | 0.004 | 1.09588 | 1.09767 | -0.16 | 0.26 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | cell_fall | 0.7853 | 0.05758 | 10.916 | 10.477 | 10.459 | 0.009 | 0.002 | 0.62636 | 0.62401 | +0.38 | 0.24 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | rise_transition | 0.7853 | 0.05758 | 24.804 | 23.117 | 23.113 | 0.002 | 0.000 | 1.32117 | 1.32381 | -0.20 | 0.25 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | fall_transition | 0.7853 | 0.05758 | 1.561 | 1.391 | 1.383 | 0.004 | 0.005 | 0.26968 | 0.27139 | -0.63 | 0.07 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | cell_rise | 0.2119 | 0.0006682 | 3.381 | 3.420 | 3.382 | 0.019 | 0.011 | 0.17353 | 0.17368 | -0.09 | 0.28 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | cell_fall | 0.2119 | 0.0006682 | 1.194 | 1.080 | 1.074 | 0.003 | 0.006 | 0.08623 | 0.08606 | +0.20 | 0.18 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | rise_transition | 0.2119 | 0.0006682 | 0.682 | 0.650 | 0.641 | 0.005 | 0.014 | 0.07513 | 0.07541 | -0.37 | 0.12 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | fall_transition | 0.2119 | 0.0006682 | 0.280 | 0.269 | 0.271 | 0.001 | 0.007 | 0.05762 | 0.05762 | +0.01 | 0.07 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | cell_rise | 1.333 | 0.06211 | 29.618 | 28.450 | 28.299 | 0.075 | 0.005 | 1.60742 | 1.61072 | -0.20 | 0.25 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | cell_fall | 1.333 | 0.06211 | 7.193 | 6.085 | 6.073 | 0.006 | 0.002 | 0.82030 | 0.80472 | +1.94 | 0.11 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | rise_transition | 1.333 | 0.06211 | 25.005 | 23.195 | 23.331 | 0.068 | 0.006 | 1.41104 | 1.42398 | -0.91 | 0.23 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | fall_transition | 1.333 | 0.06211 | 0.759 | 0.753 | 0.698 | 0.027 | 0.078 | 0.64719 | 0.64463 | +0.40 | 0.02 |

Worst error 0.492 (sky130_fd_sc_hd__nor3_1 C rise_transition). Worst delay ratio error 0.0396 (sky130_fd_sc_hd__nor3_1 B cell_fall). The transition sigma's ratio error, which no row bounds, reaches 0.3086 (sky130_fd_sc_hd__mux2i_1 A1 when A0&S fall_transition at 0.572 ps).

Every written sigma value equals the law's sigma through the stored sensitivities to 1e-6.

## Against the law

Every node of every written sigma table is compared with the sigma of a fresh draw of the fitted law through the same sensitivities, with a seed of its own and many more vectors than the stored ones. Error is |written - drawn| / max(5 % of drawn, 2 ps). 0 of 8264 nodes lie over the bound, and the worst is 0.332 (sky130_fd_sc_hd__nor3_1 A negative_unate cell_rise at 1.5 ns and 0.001085 pF, written 22.294 ps, drawn 21.630 ps). The table gives each timing group's worst node.

| Cell | Arc | Table | Transition (ns) | Load (pF) | Written (ps) | Drawn (ps) | Error |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A negative_unate | cell_rise | 1.5 | 0.5631 | 17.849 | 17.651 | 0.099 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | cell_rise | 1.5 | 0.001085 | 22.294 | 21.630 | 0.332 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | rise_transition | 1.075 | 0.05219 | 29.721 | 29.401 | 0.160 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | cell_rise | 1.5 | 0.05219 | 35.538 | 35.156 | 0.191 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | cell_rise | 1.5 | 0.1282 | 22.033 | 22.193 | 0.080 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | rise_transition | 0.2823 | 0.1282 | 19.150 | 19.220 | 0.035 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | cell_rise | 1.5 | 0.1282 | 23.014 | 23.109 | 0.047 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | cell_rise | 1.5 | 0.1282 | 19.006 | 19.105 | 0.049 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `A1&!A2` | cell_rise | 1.5 | 0.1282 | 23.014 | 23.109 | 0.047 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&A2` | cell_rise | 1.5 | 0.1282 | 22.648 | 22.804 | 0.078 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | cell_rise | 1.5 | 0.06867 | 34.455 | 34.896 | 0.221 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | cell_rise | 1.5 | 0.06867 | 33.760 | 34.191 | 0.216 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `A1&!S` | cell_rise | 1.5 | 0.06867 | 34.455 | 34.896 | 0.221 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | rise_transition | 0.6507 | 0.06867 | 29.269 | 29.200 | 0.034 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `!A0&S` | rise_transition | 0.02305 | 0.06867 | 29.640 | 29.570 | 0.035 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `A0&S` | rise_transition | 0.6507 | 0.06867 | 29.269 | 29.200 | 0.034 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | cell_fall | 1.5 | 0.0005 | 19.015 | 19.167 | 0.076 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | rise_transition | 0.2823 | 0.06867 | 29.246 | 29.598 | 0.176 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | rise_transition | 0.4665 | 0.07691 | 32.307 | 32.100 | 0.104 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | cell_rise | 1.5 | 0.07691 | 35.519 | 35.686 | 0.083 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | cell_fall | 1.5 | 0.07691 | 19.322 | 19.135 | 0.093 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | cell_rise | 1.5 | 0.07691 | 35.128 | 34.876 | 0.126 |

Every arc class (cell, related pin and output edge) reaches a direct delay sigma of 2 ps at one validation point or more.
