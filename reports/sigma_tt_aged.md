# Aged delay sigma at tt_025C_1v80_aged

Written by `apex-drift sigma-figures --corner tt` with 50 Monte Carlo samples a point, one deck a sample and cell, 0 transients simulated (the rest from the cache). The table sigma is read back from the library at the point and scaled by sigma_S / sigma_200 of the stored sensitivities, so that it compares with the same vectors as the direct runs. Error is |table - direct| / max(5 % of direct, 2 ps), and the ratio |table / direct - 1| is given where the direct sigma is at least 0.2 ps. The mean of the runs is set beside the aged table, with its standard error (direct sigma over the square root of the sample count).

| Cell | Arc | Table | Transition (ns) | Load (pF) | Read (ps) | Table (ps) | Direct (ps) | Error | Ratio error | Run mean (ns) | Aged table (ns) | Mean off (%) | Standard error (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | A negative_unate | cell_rise | 0.3919 | 0.3001 | 8.045 | 8.168 | 8.168 | 0.000 | 0.000 | 0.78295 | 0.78143 | +0.19 | 0.15 |
| sky130_fd_sc_hd__inv_4 | A negative_unate | cell_fall | 0.3919 | 0.3001 | 1.225 | 1.406 | 1.401 | 0.002 | 0.003 | 0.40333 | 0.40224 | +0.27 | 0.05 |
| sky130_fd_sc_hd__inv_4 | A negative_unate | rise_transition | 0.3919 | 0.3001 | 8.766 | 8.899 | 8.948 | 0.024 | 0.005 | 0.83275 | 0.83147 | +0.15 | 0.15 |
| sky130_fd_sc_hd__inv_4 | A negative_unate | fall_transition | 0.3919 | 0.3001 | 0.725 | 0.832 | 0.828 | 0.002 | 0.005 | 0.33650 | 0.34261 | -1.78 | 0.03 |
| sky130_fd_sc_hd__inv_4 | A negative_unate | cell_rise | 1.454 | 0.3434 | 12.514 | 12.705 | 12.620 | 0.042 | 0.007 | 1.38021 | 1.37596 | +0.31 | 0.13 |
| sky130_fd_sc_hd__inv_4 | A negative_unate | cell_fall | 1.454 | 0.3434 | 3.655 | 4.195 | 4.192 | 0.001 | 0.001 | 0.77921 | 0.77306 | +0.80 | 0.08 |
| sky130_fd_sc_hd__inv_4 | A negative_unate | rise_transition | 1.454 | 0.3434 | 7.170 | 7.279 | 7.408 | 0.064 | 0.017 | 0.99996 | 1.00412 | -0.41 | 0.10 |
| sky130_fd_sc_hd__inv_4 | A negative_unate | fall_transition | 1.454 | 0.3434 | 0.055 | 0.058 | 0.056 | 0.001 | under 0.2 ps | 0.60480 | 0.60216 | +0.44 | 0.00 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | cell_rise | 0.179 | 0.001208 | 3.929 | 3.298 | 3.307 | 0.004 | 0.003 | 0.22555 | 0.22560 | -0.02 | 0.21 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | cell_fall | 0.179 | 0.001208 | 0.924 | 0.963 | 0.961 | 0.001 | 0.002 | 0.07273 | 0.07212 | +0.84 | 0.19 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | rise_transition | 0.179 | 0.001208 | 1.894 | 1.742 | 1.799 | 0.029 | 0.032 | 0.13843 | 0.13848 | -0.04 | 0.18 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | fall_transition | 0.179 | 0.001208 | 0.199 | 0.183 | 0.175 | 0.004 | under 0.2 ps | 0.04865 | 0.04857 | +0.18 | 0.05 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | cell_rise | 0.9395 | 0.02569 | 21.546 | 18.106 | 18.073 | 0.016 | 0.002 | 1.08643 | 1.08744 | -0.09 | 0.24 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | cell_fall | 0.9395 | 0.02569 | 4.583 | 5.101 | 5.096 | 0.003 | 0.001 | 0.36223 | 0.35958 | +0.74 | 0.20 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | rise_transition | 0.9395 | 0.02569 | 16.126 | 15.140 | 15.384 | 0.122 | 0.016 | 0.94873 | 0.94870 | +0.00 | 0.23 |
| sky130_fd_sc_hd__nor3_1 | A negative_unate | fall_transition | 0.9395 | 0.02569 | 0.262 | 0.255 | 0.246 | 0.005 | 0.037 | 0.29014 | 0.28945 | +0.24 | 0.01 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | cell_rise | 0.3411 | 0.03369 | 21.146 | 19.997 | 20.325 | 0.164 | 0.016 | 1.07890 | 1.07659 | +0.21 | 0.27 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | cell_fall | 0.3411 | 0.03369 | 1.985 | 1.658 | 1.581 | 0.038 | 0.049 | 0.25988 | 0.25509 | +1.88 | 0.09 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | rise_transition | 0.3411 | 0.03369 | 21.522 | 20.011 | 20.456 | 0.222 | 0.022 | 1.20487 | 1.20314 | +0.14 | 0.24 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | fall_transition | 0.3411 | 0.03369 | 0.418 | 0.352 | 0.318 | 0.017 | 0.109 | 0.18776 | 0.19232 | -2.37 | 0.02 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | cell_rise | 0.7322 | 0.04486 | 29.363 | 27.864 | 28.251 | 0.194 | 0.014 | 1.50588 | 1.50247 | +0.23 | 0.27 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | cell_fall | 0.7322 | 0.04486 | 4.036 | 3.347 | 3.352 | 0.002 | 0.001 | 0.42162 | 0.41552 | +1.47 | 0.11 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | rise_transition | 0.7322 | 0.04486 | 28.357 | 26.368 | 26.870 | 0.251 | 0.019 | 1.57135 | 1.56971 | +0.10 | 0.24 |
| sky130_fd_sc_hd__nor3_1 | B negative_unate | fall_transition | 0.7322 | 0.04486 | 0.121 | 0.101 | 0.094 | 0.004 | under 0.2 ps | 0.31417 | 0.31229 | +0.60 | 0.00 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | cell_rise | 1.274 | 0.01166 | 18.944 | 17.692 | 17.725 | 0.017 | 0.002 | 0.87796 | 0.87549 | +0.28 | 0.29 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | cell_fall | 1.274 | 0.01166 | 6.335 | 6.350 | 6.354 | 0.002 | 0.001 | 0.23776 | 0.23725 | +0.22 | 0.38 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | rise_transition | 1.274 | 0.01166 | 4.003 | 3.565 | 3.319 | 0.123 | 0.074 | 0.59723 | 0.59795 | -0.12 | 0.08 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | fall_transition | 1.274 | 0.01166 | 0.450 | 0.440 | 0.428 | 0.006 | 0.030 | 0.26381 | 0.26370 | +0.04 | 0.02 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | cell_rise | 0.7837 | 0.03159 | 22.954 | 21.524 | 21.818 | 0.147 | 0.013 | 1.17043 | 1.16900 | +0.12 | 0.26 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | cell_fall | 0.7837 | 0.03159 | 3.977 | 4.015 | 4.020 | 0.003 | 0.001 | 0.35478 | 0.34746 | +2.11 | 0.16 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | rise_transition | 0.7837 | 0.03159 | 19.570 | 18.182 | 19.334 | 0.576 | 0.060 | 1.13568 | 1.13714 | -0.13 | 0.24 |
| sky130_fd_sc_hd__nor3_1 | C negative_unate | fall_transition | 0.7837 | 0.03159 | 0.132 | 0.129 | 0.084 | 0.023 | under 0.2 ps | 0.28079 | 0.27794 | +1.02 | 0.00 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | cell_rise | 0.03276 | 0.002841 | 1.199 | 1.262 | 1.258 | 0.002 | 0.003 | 0.09747 | 0.09765 | -0.18 | 0.18 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | cell_fall | 0.03276 | 0.002841 | 0.236 | 0.236 | 0.237 | 0.000 | 0.001 | 0.04145 | 0.04148 | -0.08 | 0.08 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | rise_transition | 0.03276 | 0.002841 | 0.747 | 0.768 | 0.776 | 0.004 | 0.011 | 0.06816 | 0.06814 | +0.03 | 0.16 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | fall_transition | 0.03276 | 0.002841 | 0.171 | 0.161 | 0.166 | 0.002 | under 0.2 ps | 0.03047 | 0.03110 | -2.01 | 0.08 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | cell_rise | 0.7487 | 0.1022 | 16.608 | 17.624 | 17.591 | 0.016 | 0.002 | 1.18780 | 1.18700 | +0.07 | 0.21 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | cell_fall | 0.7487 | 0.1022 | 2.922 | 3.016 | 2.940 | 0.038 | 0.026 | 0.57447 | 0.57085 | +0.63 | 0.07 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | rise_transition | 0.7487 | 0.1022 | 16.154 | 15.523 | 15.767 | 0.122 | 0.015 | 1.14963 | 1.15056 | -0.08 | 0.19 |
| sky130_fd_sc_hd__a21oi_2 | A1 negative_unate | fall_transition | 0.7487 | 0.1022 | 0.694 | 0.762 | 0.704 | 0.029 | 0.083 | 0.45240 | 0.45521 | -0.62 | 0.02 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | cell_rise | 0.5135 | 0.03961 | 8.230 | 7.935 | 7.903 | 0.016 | 0.004 | 0.61468 | 0.61525 | -0.09 | 0.18 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | cell_fall | 0.5135 | 0.03961 | 2.104 | 2.293 | 2.285 | 0.004 | 0.003 | 0.28466 | 0.28310 | +0.55 | 0.11 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | rise_transition | 0.5135 | 0.03961 | 6.336 | 5.610 | 5.641 | 0.016 | 0.006 | 0.48790 | 0.48960 | -0.35 | 0.16 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | fall_transition | 0.5135 | 0.03961 | 0.377 | 0.361 | 0.356 | 0.002 | 0.013 | 0.20558 | 0.20570 | -0.06 | 0.02 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | cell_rise | 0.7831 | 0.05864 | 11.913 | 11.529 | 11.421 | 0.054 | 0.010 | 0.87496 | 0.87572 | -0.09 | 0.18 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | cell_fall | 0.7831 | 0.05864 | 3.184 | 3.459 | 3.457 | 0.001 | 0.000 | 0.40839 | 0.40509 | +0.81 | 0.12 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | rise_transition | 0.7831 | 0.05864 | 8.918 | 7.869 | 7.983 | 0.057 | 0.014 | 0.69919 | 0.70235 | -0.45 | 0.16 |
| sky130_fd_sc_hd__a21oi_2 | A2 negative_unate | fall_transition | 0.7831 | 0.05864 | 0.511 | 0.512 | 0.458 | 0.027 | 0.118 | 0.30295 | 0.30310 | -0.05 | 0.02 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | cell_rise | 0.3149 | 0.09407 | 14.277 | 12.554 | 12.592 | 0.019 | 0.003 | 0.94355 | 0.94502 | -0.16 | 0.19 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | cell_fall | 0.3149 | 0.09407 | 1.223 | 1.140 | 1.102 | 0.019 | 0.035 | 0.28447 | 0.28403 | +0.16 | 0.05 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | rise_transition | 0.3149 | 0.09407 | 14.979 | 13.333 | 13.398 | 0.032 | 0.005 | 1.07789 | 1.07941 | -0.14 | 0.18 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | fall_transition | 0.3149 | 0.09407 | 0.517 | 0.474 | 0.485 | 0.006 | 0.023 | 0.22799 | 0.23023 | -0.97 | 0.03 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | cell_rise | 1.001 | 0.1195 | 20.893 | 18.219 | 18.234 | 0.007 | 0.001 | 1.44677 | 1.44921 | -0.17 | 0.18 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | cell_fall | 1.001 | 0.1195 | 3.469 | 3.230 | 3.218 | 0.006 | 0.004 | 0.54525 | 0.54340 | +0.34 | 0.08 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | rise_transition | 1.001 | 0.1195 | 18.564 | 16.522 | 16.882 | 0.180 | 0.021 | 1.35459 | 1.35814 | -0.26 | 0.18 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate | fall_transition | 1.001 | 0.1195 | 0.092 | 0.074 | 0.053 | 0.010 | under 0.2 ps | 0.42493 | 0.42475 | +0.04 | 0.00 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | cell_rise | 0.3149 | 0.09407 | 11.122 | 9.759 | 9.780 | 0.010 | 0.002 | 0.71689 | 0.71800 | -0.15 | 0.19 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | cell_fall | 0.3149 | 0.09407 | 1.221 | 1.137 | 1.098 | 0.020 | 0.036 | 0.28389 | 0.28341 | +0.17 | 0.05 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | rise_transition | 0.3149 | 0.09407 | 11.581 | 10.274 | 10.346 | 0.036 | 0.007 | 0.78472 | 0.78583 | -0.14 | 0.19 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | fall_transition | 0.3149 | 0.09407 | 0.504 | 0.464 | 0.471 | 0.004 | 0.016 | 0.22301 | 0.22511 | -0.93 | 0.03 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | cell_rise | 1.001 | 0.1195 | 17.055 | 14.860 | 14.859 | 0.000 | 0.000 | 1.18029 | 1.18222 | -0.16 | 0.18 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | cell_fall | 1.001 | 0.1195 | 3.461 | 3.223 | 3.219 | 0.002 | 0.001 | 0.54415 | 0.54227 | +0.35 | 0.08 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | rise_transition | 1.001 | 0.1195 | 13.075 | 11.626 | 11.807 | 0.091 | 0.015 | 0.99780 | 1.00167 | -0.39 | 0.17 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&!A2` | fall_transition | 1.001 | 0.1195 | 0.090 | 0.074 | 0.044 | 0.015 | under 0.2 ps | 0.41944 | 0.41879 | +0.16 | 0.00 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `A1&!A2` | cell_rise | 0.3149 | 0.09407 | 14.277 | 12.554 | 12.592 | 0.019 | 0.003 | 0.94355 | 0.94502 | -0.16 | 0.19 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `A1&!A2` | cell_fall | 0.3149 | 0.09407 | 1.223 | 1.140 | 1.102 | 0.019 | 0.035 | 0.28447 | 0.28403 | +0.16 | 0.05 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `A1&!A2` | rise_transition | 0.3149 | 0.09407 | 14.979 | 13.333 | 13.398 | 0.032 | 0.005 | 1.07789 | 1.07941 | -0.14 | 0.18 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `A1&!A2` | fall_transition | 0.3149 | 0.09407 | 0.517 | 0.474 | 0.485 | 0.006 | 0.023 | 0.22799 | 0.23023 | -0.97 | 0.03 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `A1&!A2` | cell_rise | 1.001 | 0.1195 | 20.893 | 18.219 | 18.234 | 0.007 | 0.001 | 1.44677 | 1.44921 | -0.17 | 0.18 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `A1&!A2` | cell_fall | 1.001 | 0.1195 | 3.469 | 3.230 | 3.218 | 0.006 | 0.004 | 0.54525 | 0.54340 | +0.34 | 0.08 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `A1&!A2` | rise_transition | 1.001 | 0.1195 | 18.564 | 16.522 | 16.882 | 0.180 | 0.021 | 1.35459 | 1.35814 | -0.26 | 0.18 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `A1&!A2` | fall_transition | 1.001 | 0.1195 | 0.092 | 0.074 | 0.053 | 0.010 | under 0.2 ps | 0.42493 | 0.42475 | +0.04 | 0.00 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&A2` | cell_rise | 0.3149 | 0.09407 | 14.187 | 13.313 | 13.342 | 0.014 | 0.002 | 0.92114 | 0.92175 | -0.07 | 0.20 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&A2` | cell_fall | 0.3149 | 0.09407 | 1.220 | 1.138 | 1.100 | 0.019 | 0.034 | 0.28415 | 0.28364 | +0.18 | 0.05 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&A2` | rise_transition | 0.3149 | 0.09407 | 14.991 | 14.447 | 14.542 | 0.048 | 0.007 | 1.06129 | 1.06171 | -0.04 | 0.19 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&A2` | fall_transition | 0.3149 | 0.09407 | 0.557 | 0.512 | 0.470 | 0.021 | 0.089 | 0.22289 | 0.22530 | -1.07 | 0.03 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&A2` | cell_rise | 1.001 | 0.1195 | 20.878 | 19.187 | 19.185 | 0.001 | 0.000 | 1.42456 | 1.42599 | -0.10 | 0.19 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&A2` | cell_fall | 1.001 | 0.1195 | 3.476 | 3.239 | 3.219 | 0.010 | 0.006 | 0.54454 | 0.54253 | +0.37 | 0.08 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&A2` | rise_transition | 1.001 | 0.1195 | 18.638 | 17.974 | 18.303 | 0.164 | 0.018 | 1.33823 | 1.34069 | -0.18 | 0.19 |
| sky130_fd_sc_hd__a21oi_2 | B1 negative_unate when `!A1&A2` | fall_transition | 1.001 | 0.1195 | 0.127 | 0.104 | 0.048 | 0.028 | under 0.2 ps | 0.41907 | 0.41893 | +0.03 | 0.00 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | cell_rise | 0.1138 | 0.00229 | 2.944 | 2.772 | 2.796 | 0.012 | 0.009 | 0.15308 | 0.15376 | -0.44 | 0.26 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | cell_fall | 0.1138 | 0.00229 | 0.673 | 0.609 | 0.601 | 0.004 | 0.013 | 0.07612 | 0.07565 | +0.62 | 0.11 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | rise_transition | 0.1138 | 0.00229 | 2.019 | 1.893 | 1.931 | 0.019 | 0.020 | 0.11709 | 0.11762 | -0.45 | 0.23 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | fall_transition | 0.1138 | 0.00229 | 0.150 | 0.135 | 0.123 | 0.006 | under 0.2 ps | 0.04724 | 0.04728 | -0.09 | 0.04 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | cell_rise | 0.6557 | 0.03399 | 16.913 | 15.795 | 15.919 | 0.062 | 0.008 | 0.89767 | 0.90124 | -0.40 | 0.25 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | cell_fall | 0.6557 | 0.03399 | 3.705 | 3.439 | 3.423 | 0.008 | 0.005 | 0.44118 | 0.43775 | +0.78 | 0.11 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | rise_transition | 0.6557 | 0.03399 | 14.200 | 13.132 | 13.640 | 0.254 | 0.037 | 0.80788 | 0.81199 | -0.51 | 0.24 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate | fall_transition | 0.6557 | 0.03399 | 0.459 | 0.455 | 0.386 | 0.035 | 0.179 | 0.33834 | 0.33975 | -0.42 | 0.02 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | cell_rise | 0.1138 | 0.00229 | 2.251 | 2.107 | 2.137 | 0.015 | 0.014 | 0.12225 | 0.12277 | -0.43 | 0.25 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | cell_fall | 0.1138 | 0.00229 | 0.673 | 0.609 | 0.601 | 0.004 | 0.013 | 0.07612 | 0.07565 | +0.62 | 0.11 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | rise_transition | 0.1138 | 0.00229 | 1.817 | 1.658 | 1.704 | 0.023 | 0.027 | 0.12856 | 0.12908 | -0.40 | 0.19 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | fall_transition | 0.1138 | 0.00229 | 0.150 | 0.135 | 0.123 | 0.006 | under 0.2 ps | 0.04724 | 0.04728 | -0.09 | 0.04 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | cell_rise | 0.6557 | 0.03399 | 16.221 | 15.137 | 15.270 | 0.067 | 0.009 | 0.86575 | 0.86918 | -0.40 | 0.25 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | cell_fall | 0.6557 | 0.03399 | 3.705 | 3.439 | 3.423 | 0.008 | 0.005 | 0.44118 | 0.43775 | +0.78 | 0.11 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | rise_transition | 0.6557 | 0.03399 | 13.965 | 12.846 | 13.370 | 0.262 | 0.039 | 0.81745 | 0.82189 | -0.54 | 0.23 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `!A1&!S` | fall_transition | 0.6557 | 0.03399 | 0.459 | 0.455 | 0.386 | 0.035 | 0.179 | 0.33834 | 0.33975 | -0.42 | 0.02 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `A1&!S` | cell_rise | 0.1138 | 0.00229 | 2.944 | 2.772 | 2.796 | 0.012 | 0.009 | 0.15308 | 0.15376 | -0.44 | 0.26 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `A1&!S` | cell_fall | 0.1138 | 0.00229 | 0.640 | 0.591 | 0.591 | 0.000 | 0.000 | 0.06457 | 0.06418 | +0.61 | 0.13 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `A1&!S` | rise_transition | 0.1138 | 0.00229 | 2.019 | 1.893 | 1.931 | 0.019 | 0.020 | 0.11709 | 0.11762 | -0.45 | 0.23 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `A1&!S` | fall_transition | 0.1138 | 0.00229 | 0.096 | 0.097 | 0.089 | 0.004 | under 0.2 ps | 0.05909 | 0.05931 | -0.36 | 0.02 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `A1&!S` | cell_rise | 0.6557 | 0.03399 | 16.913 | 15.795 | 15.919 | 0.062 | 0.008 | 0.89767 | 0.90124 | -0.40 | 0.25 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `A1&!S` | cell_fall | 0.6557 | 0.03399 | 3.677 | 3.429 | 3.431 | 0.001 | 0.001 | 0.42936 | 0.42594 | +0.80 | 0.11 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `A1&!S` | rise_transition | 0.6557 | 0.03399 | 14.200 | 13.132 | 13.640 | 0.254 | 0.037 | 0.80788 | 0.81199 | -0.51 | 0.24 |
| sky130_fd_sc_hd__mux2i_1 | A0 negative_unate when `A1&!S` | fall_transition | 0.6557 | 0.03399 | 0.469 | 0.501 | 0.408 | 0.047 | 0.229 | 0.35011 | 0.35170 | -0.45 | 0.02 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | cell_rise | 0.01244 | 0.006149 | 3.339 | 3.304 | 3.297 | 0.003 | 0.002 | 0.18245 | 0.18293 | -0.26 | 0.25 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | cell_fall | 0.01244 | 0.006149 | 0.472 | 0.523 | 0.527 | 0.002 | 0.008 | 0.06725 | 0.06691 | +0.50 | 0.11 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | rise_transition | 0.01244 | 0.006149 | 3.136 | 3.107 | 3.114 | 0.004 | 0.002 | 0.20139 | 0.20202 | -0.31 | 0.22 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | fall_transition | 0.01244 | 0.006149 | 0.407 | 0.443 | 0.437 | 0.003 | 0.015 | 0.06848 | 0.06844 | +0.06 | 0.09 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | cell_rise | 0.6805 | 0.04013 | 16.916 | 16.649 | 16.616 | 0.016 | 0.002 | 1.01018 | 1.01333 | -0.31 | 0.23 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | cell_fall | 0.6805 | 0.04013 | 3.948 | 4.301 | 4.304 | 0.002 | 0.001 | 0.49322 | 0.48788 | +1.09 | 0.12 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | rise_transition | 0.6805 | 0.04013 | 14.899 | 14.786 | 15.192 | 0.203 | 0.027 | 0.94038 | 0.94485 | -0.47 | 0.23 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate | fall_transition | 0.6805 | 0.04013 | 0.730 | 0.719 | 0.592 | 0.064 | 0.215 | 0.37751 | 0.37977 | -0.60 | 0.02 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `!A0&S` | cell_rise | 0.01244 | 0.006149 | 2.738 | 2.700 | 2.702 | 0.001 | 0.001 | 0.15175 | 0.15210 | -0.23 | 0.25 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `!A0&S` | cell_fall | 0.01244 | 0.006149 | 0.472 | 0.523 | 0.527 | 0.002 | 0.008 | 0.06725 | 0.06691 | +0.50 | 0.11 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `!A0&S` | rise_transition | 0.01244 | 0.006149 | 3.756 | 3.497 | 3.514 | 0.008 | 0.005 | 0.23503 | 0.23544 | -0.18 | 0.21 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `!A0&S` | fall_transition | 0.01244 | 0.006149 | 0.407 | 0.443 | 0.437 | 0.003 | 0.015 | 0.06848 | 0.06844 | +0.06 | 0.09 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `!A0&S` | cell_rise | 0.6805 | 0.04013 | 16.321 | 16.043 | 16.015 | 0.014 | 0.002 | 0.97856 | 0.98161 | -0.31 | 0.23 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `!A0&S` | cell_fall | 0.6805 | 0.04013 | 3.948 | 4.301 | 4.304 | 0.002 | 0.001 | 0.49322 | 0.48788 | +1.09 | 0.12 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `!A0&S` | rise_transition | 0.6805 | 0.04013 | 15.156 | 14.965 | 15.429 | 0.232 | 0.030 | 0.97327 | 0.97850 | -0.54 | 0.22 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `!A0&S` | fall_transition | 0.6805 | 0.04013 | 0.730 | 0.719 | 0.592 | 0.064 | 0.215 | 0.37751 | 0.37977 | -0.60 | 0.02 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `A0&S` | cell_rise | 0.01244 | 0.006149 | 3.339 | 3.304 | 3.297 | 0.003 | 0.002 | 0.18245 | 0.18293 | -0.26 | 0.25 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `A0&S` | cell_fall | 0.01244 | 0.006149 | 0.362 | 0.392 | 0.397 | 0.003 | 0.013 | 0.05579 | 0.05559 | +0.37 | 0.10 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `A0&S` | rise_transition | 0.01244 | 0.006149 | 3.136 | 3.107 | 3.114 | 0.004 | 0.002 | 0.20139 | 0.20202 | -0.31 | 0.22 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `A0&S` | fall_transition | 0.01244 | 0.006149 | 0.380 | 0.405 | 0.410 | 0.002 | 0.012 | 0.07223 | 0.07222 | +0.02 | 0.08 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `A0&S` | cell_rise | 0.6805 | 0.04013 | 16.916 | 16.649 | 16.616 | 0.016 | 0.002 | 1.01018 | 1.01333 | -0.31 | 0.23 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `A0&S` | cell_fall | 0.6805 | 0.04013 | 3.957 | 4.291 | 4.293 | 0.001 | 0.001 | 0.47728 | 0.47183 | +1.16 | 0.13 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `A0&S` | rise_transition | 0.6805 | 0.04013 | 14.899 | 14.786 | 15.192 | 0.203 | 0.027 | 0.94038 | 0.94485 | -0.47 | 0.23 |
| sky130_fd_sc_hd__mux2i_1 | A1 negative_unate when `A0&S` | fall_transition | 0.6805 | 0.04013 | 0.754 | 0.741 | 0.560 | 0.091 | 0.324 | 0.38746 | 0.38990 | -0.63 | 0.02 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | cell_rise | 0.01453 | 0.0006058 | 1.728 | 1.698 | 1.695 | 0.001 | 0.002 | 0.12779 | 0.12807 | -0.22 | 0.19 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | cell_fall | 0.01453 | 0.0006058 | 1.388 | 1.227 | 1.230 | 0.002 | 0.003 | 0.09570 | 0.09566 | +0.05 | 0.18 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | rise_transition | 0.01453 | 0.0006058 | 1.167 | 1.150 | 1.136 | 0.007 | 0.012 | 0.07999 | 0.08024 | -0.32 | 0.20 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | fall_transition | 0.01453 | 0.0006058 | 0.160 | 0.142 | 0.150 | 0.004 | under 0.2 ps | 0.02718 | 0.02720 | -0.07 | 0.08 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | cell_rise | 1.112 | 0.03029 | 12.386 | 11.919 | 11.855 | 0.032 | 0.005 | 0.69032 | 0.69232 | -0.29 | 0.24 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | cell_fall | 1.112 | 0.03029 | 16.069 | 13.855 | 14.095 | 0.120 | 0.017 | 0.59876 | 0.59788 | +0.15 | 0.33 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | rise_transition | 1.112 | 0.03029 | 11.713 | 11.623 | 11.692 | 0.034 | 0.006 | 0.72698 | 0.72930 | -0.32 | 0.23 |
| sky130_fd_sc_hd__mux2i_1 | S positive_unate | fall_transition | 1.112 | 0.03029 | 1.338 | 1.294 | 1.246 | 0.024 | 0.038 | 0.24250 | 0.24281 | -0.13 | 0.07 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | cell_rise | 0.02066 | 0.0007396 | 1.870 | 1.716 | 1.733 | 0.009 | 0.010 | 0.10911 | 0.10948 | -0.34 | 0.22 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | cell_fall | 0.02066 | 0.0007396 | 0.265 | 0.273 | 0.274 | 0.001 | 0.005 | 0.04015 | 0.04005 | +0.25 | 0.10 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | rise_transition | 0.02066 | 0.0007396 | 1.324 | 1.258 | 1.291 | 0.016 | 0.025 | 0.08166 | 0.08196 | -0.37 | 0.22 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | fall_transition | 0.02066 | 0.0007396 | 0.235 | 0.239 | 0.242 | 0.002 | 0.012 | 0.02737 | 0.02736 | +0.04 | 0.12 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | cell_rise | 1.057 | 0.0546 | 26.681 | 23.763 | 23.650 | 0.056 | 0.005 | 1.39205 | 1.39635 | -0.31 | 0.24 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | cell_fall | 1.057 | 0.0546 | 6.173 | 5.148 | 5.052 | 0.048 | 0.019 | 0.63775 | 0.63750 | +0.04 | 0.11 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | rise_transition | 1.057 | 0.0546 | 22.247 | 20.624 | 21.125 | 0.250 | 0.024 | 1.25731 | 1.26300 | -0.45 | 0.24 |
| sky130_fd_sc_hd__mux2i_1 | S negative_unate | fall_transition | 1.057 | 0.0546 | 1.529 | 1.663 | 1.587 | 0.038 | 0.048 | 0.49784 | 0.49868 | -0.17 | 0.04 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | cell_rise | 0.1152 | 0.07226 | 26.410 | 24.390 | 24.683 | 0.146 | 0.012 | 1.27484 | 1.27605 | -0.10 | 0.27 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | cell_fall | 0.1152 | 0.07226 | 3.829 | 3.763 | 3.799 | 0.018 | 0.009 | 0.44436 | 0.44423 | +0.03 | 0.12 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | rise_transition | 0.1152 | 0.07226 | 31.321 | 28.736 | 29.076 | 0.170 | 0.012 | 1.62295 | 1.62808 | -0.32 | 0.25 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | fall_transition | 0.1152 | 0.07226 | 1.958 | 1.974 | 1.921 | 0.026 | 0.028 | 0.32482 | 0.32574 | -0.28 | 0.08 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | cell_rise | 1.056 | 0.06665 | 25.428 | 24.670 | 24.957 | 0.144 | 0.012 | 1.26391 | 1.26717 | -0.26 | 0.28 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | cell_fall | 1.056 | 0.06665 | 17.766 | 17.092 | 17.124 | 0.016 | 0.002 | 0.73257 | 0.73185 | +0.10 | 0.33 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | rise_transition | 1.056 | 0.06665 | 28.956 | 26.566 | 26.874 | 0.154 | 0.011 | 1.50155 | 1.50633 | -0.32 | 0.25 |
| sky130_fd_sc_hd__xor2_1 | A positive_unate | fall_transition | 1.056 | 0.06665 | 1.692 | 1.742 | 1.712 | 0.015 | 0.017 | 0.30757 | 0.30967 | -0.68 | 0.08 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | cell_rise | 0.7853 | 0.0007907 | 11.253 | 11.834 | 11.842 | 0.004 | 0.001 | 0.37984 | 0.37682 | +0.80 | 0.44 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | cell_fall | 0.7853 | 0.0007907 | 4.420 | 4.642 | 4.652 | 0.005 | 0.002 | 0.13243 | 0.13101 | +1.08 | 0.50 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | rise_transition | 0.7853 | 0.0007907 | 0.356 | 0.327 | 0.195 | 0.066 | under 0.2 ps | 0.14846 | 0.14836 | +0.06 | 0.02 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | fall_transition | 0.7853 | 0.0007907 | 0.481 | 0.444 | 0.443 | 0.001 | 0.003 | 0.10774 | 0.10722 | +0.49 | 0.06 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | cell_rise | 1.114 | 0.04193 | 21.861 | 21.885 | 21.756 | 0.064 | 0.006 | 1.21970 | 1.22024 | -0.04 | 0.25 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | cell_fall | 1.114 | 0.04193 | 6.257 | 6.455 | 6.473 | 0.009 | 0.003 | 0.56862 | 0.56203 | +1.17 | 0.16 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | rise_transition | 1.114 | 0.04193 | 17.426 | 16.399 | 16.351 | 0.024 | 0.003 | 0.99448 | 1.00274 | -0.82 | 0.23 |
| sky130_fd_sc_hd__xor2_1 | A negative_unate | fall_transition | 1.114 | 0.04193 | 0.961 | 0.798 | 0.774 | 0.012 | 0.030 | 0.43284 | 0.43355 | -0.16 | 0.03 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | cell_rise | 0.02191 | 0.008485 | 4.514 | 4.231 | 4.230 | 0.001 | 0.000 | 0.23713 | 0.23767 | -0.23 | 0.25 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | cell_fall | 0.02191 | 0.008485 | 2.378 | 2.435 | 2.481 | 0.023 | 0.019 | 0.17336 | 0.17308 | +0.16 | 0.20 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | rise_transition | 0.02191 | 0.008485 | 4.611 | 4.379 | 4.380 | 0.000 | 0.000 | 0.25628 | 0.25678 | -0.20 | 0.24 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | fall_transition | 0.02191 | 0.008485 | 0.396 | 0.394 | 0.380 | 0.007 | 0.035 | 0.06505 | 0.06513 | -0.13 | 0.08 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | cell_rise | 0.7853 | 0.05758 | 22.043 | 20.500 | 20.485 | 0.007 | 0.001 | 1.09424 | 1.09644 | -0.20 | 0.26 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | cell_fall | 0.7853 | 0.05758 | 10.478 | 10.781 | 10.888 | 0.053 | 0.010 | 0.62614 | 0.62354 | +0.42 | 0.25 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | rise_transition | 0.7853 | 0.05758 | 25.063 | 23.635 | 23.672 | 0.019 | 0.002 | 1.32012 | 1.32306 | -0.22 | 0.25 |
| sky130_fd_sc_hd__xor2_1 | B positive_unate | fall_transition | 0.7853 | 0.05758 | 1.506 | 1.512 | 1.505 | 0.004 | 0.005 | 0.26957 | 0.27115 | -0.58 | 0.08 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | cell_rise | 0.2119 | 0.0006682 | 3.618 | 3.623 | 3.602 | 0.011 | 0.006 | 0.17341 | 0.17358 | -0.10 | 0.29 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | cell_fall | 0.2119 | 0.0006682 | 1.243 | 1.039 | 1.040 | 0.001 | 0.001 | 0.08614 | 0.08588 | +0.29 | 0.17 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | rise_transition | 0.2119 | 0.0006682 | 0.705 | 0.656 | 0.651 | 0.003 | 0.008 | 0.07509 | 0.07539 | -0.39 | 0.12 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | fall_transition | 0.2119 | 0.0006682 | 0.288 | 0.273 | 0.275 | 0.001 | 0.010 | 0.05764 | 0.05762 | +0.04 | 0.07 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | cell_rise | 1.333 | 0.06211 | 31.273 | 30.000 | 30.219 | 0.109 | 0.007 | 1.60606 | 1.60976 | -0.23 | 0.27 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | cell_fall | 1.333 | 0.06211 | 7.229 | 5.664 | 5.665 | 0.001 | 0.000 | 0.81961 | 0.80357 | +2.00 | 0.10 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | rise_transition | 1.333 | 0.06211 | 25.772 | 23.644 | 24.117 | 0.236 | 0.020 | 1.40960 | 1.42323 | -0.96 | 0.24 |
| sky130_fd_sc_hd__xor2_1 | B negative_unate | fall_transition | 1.333 | 0.06211 | 0.772 | 0.785 | 0.721 | 0.032 | 0.089 | 0.64717 | 0.64447 | +0.42 | 0.02 |

Worst error 0.576 (sky130_fd_sc_hd__nor3_1 C rise_transition). Worst delay ratio error 0.0487 (sky130_fd_sc_hd__nor3_1 B cell_fall). The transition sigma's ratio error, which no row bounds, reaches 0.3241 (sky130_fd_sc_hd__mux2i_1 A1 when A0&S fall_transition at 0.560 ps).

Every written sigma value equals the sigma of the stored sensitivities and vectors to 1e-6.

Every arc class (cell, related pin and output edge) reaches a direct delay sigma of 2 ps at one validation point or more.
