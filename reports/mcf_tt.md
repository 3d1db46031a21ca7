# MCF traces at tt

Written by `apex-drift mcf --corner tt` at commit 39bc98896eee. Each case draws 500 devices sampled every 1 ms, so a window of w seconds spans w / dt + 1 samples. The gap is the mean over devices of the summed steps of the defects active by the window's end (equation 4 of the first document without its noise term) less the MCF. It splits into a defect part, the summed steps less the MCF of the same trace without noise, and a noise part, that MCF less the MCF with noise. Currents are in nA.

| Device | Bias | Vs (V) | Window (s) | Mean active, equation 6 | Mean active, drawn | Mean step sum | Mean MCF | Gap | Defect part | Noise part |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_pr__nfet_01v8 | near_threshold | 0.8863 | 0.01 | 0.176 | 0.174 | 12.0426 | 34.2635 | -22.2209 | 1.6390 | -23.8599 |
| sky130_fd_pr__nfet_01v8 | near_threshold | 0.8863 | 0.1 | 0.388 | 0.398 | 31.6570 | 68.6840 | -37.0270 | 0.0580 | -37.0850 |
| sky130_fd_pr__nfet_01v8 | near_threshold | 0.8863 | 1 | 0.770 | 0.748 | 65.5518 | 113.3862 | -47.8344 | 0.1314 | -47.9658 |
| sky130_fd_pr__nfet_01v8 | near_threshold | 0.8863 | 10 | 1.387 | 1.422 | 120.4370 | 175.4912 | -55.0542 | 0.6217 | -55.6759 |
| sky130_fd_pr__nfet_01v8 | near_threshold | 0.8863 | 50 | 1.977 | 2.042 | 172.7940 | 232.6951 | -59.9011 | 0.6465 | -60.5476 |
| sky130_fd_pr__nfet_01v8 | midpoint | 1.3431 | 0.01 | 0.460 | 0.470 | 38.7708 | 53.9138 | -15.1430 | 2.6127 | -17.7556 |
| sky130_fd_pr__nfet_01v8 | midpoint | 1.3431 | 0.1 | 1.114 | 1.098 | 82.7028 | 109.7593 | -27.0565 | 0.9376 | -27.9942 |
| sky130_fd_pr__nfet_01v8 | midpoint | 1.3431 | 1 | 2.253 | 2.192 | 162.0603 | 195.6060 | -33.5457 | 1.2227 | -34.7684 |
| sky130_fd_pr__nfet_01v8 | midpoint | 1.3431 | 10 | 3.855 | 3.746 | 265.0116 | 302.7821 | -37.7705 | 1.8384 | -39.6089 |
| sky130_fd_pr__nfet_01v8 | midpoint | 1.3431 | 50 | 5.125 | 5.024 | 346.6282 | 386.1147 | -39.4864 | 2.5806 | -42.0670 |
| sky130_fd_pr__nfet_01v8 | nominal | 1.8000 | 0.01 | 0.678 | 0.696 | 27.9649 | 36.5199 | -8.5551 | 1.4233 | -9.9784 |
| sky130_fd_pr__nfet_01v8 | nominal | 1.8000 | 0.1 | 1.728 | 1.758 | 69.5900 | 83.6907 | -14.1007 | 1.1674 | -15.2682 |
| sky130_fd_pr__nfet_01v8 | nominal | 1.8000 | 1 | 3.482 | 3.518 | 144.0978 | 159.7968 | -15.6990 | 2.3144 | -18.0135 |
| sky130_fd_pr__nfet_01v8 | nominal | 1.8000 | 10 | 5.678 | 5.668 | 235.2526 | 252.0163 | -16.7637 | 3.1219 | -19.8856 |
| sky130_fd_pr__nfet_01v8 | nominal | 1.8000 | 50 | 7.168 | 7.086 | 294.8444 | 313.7012 | -18.8568 | 2.6480 | -21.5048 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | 0.7912 | 0.01 | 0.176 | 0.172 | 11.6395 | 27.2548 | -15.6153 | 0.7111 | -16.3264 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | 0.7912 | 0.1 | 0.388 | 0.368 | 22.0867 | 47.9794 | -25.8927 | 0.0000 | -25.8927 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | 0.7912 | 1 | 0.770 | 0.736 | 39.0649 | 72.1181 | -33.0532 | 0.0000 | -33.0532 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | 0.7912 | 10 | 1.387 | 1.342 | 74.7792 | 113.1499 | -38.3706 | 0.1490 | -38.5196 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | 0.7912 | 50 | 1.977 | 1.892 | 105.4457 | 146.8964 | -41.4507 | 0.2362 | -41.6869 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | 1.2956 | 0.01 | 0.460 | 0.486 | 22.7630 | 32.2777 | -9.5146 | 1.7424 | -11.2571 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | 1.2956 | 0.1 | 1.114 | 1.144 | 47.5772 | 64.4852 | -16.9079 | 0.2406 | -17.1485 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | 1.2956 | 1 | 2.253 | 2.284 | 95.6755 | 116.1031 | -20.4275 | 0.8215 | -21.2490 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | 1.2956 | 10 | 3.855 | 3.874 | 170.0410 | 192.7103 | -22.6693 | 1.5764 | -24.2457 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | 1.2956 | 50 | 5.125 | 5.112 | 222.9541 | 247.6064 | -24.6523 | 1.5082 | -26.1605 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | 1.8000 | 0.01 | 0.678 | 0.640 | 15.6067 | 20.2471 | -4.6405 | 0.9286 | -5.5691 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | 1.8000 | 0.1 | 1.728 | 1.768 | 41.0759 | 48.8667 | -7.7908 | 0.6290 | -8.4198 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | 1.8000 | 1 | 3.482 | 3.580 | 84.8163 | 93.7134 | -8.8971 | 0.9445 | -9.8416 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | 1.8000 | 10 | 5.678 | 5.762 | 137.0152 | 146.5242 | -9.5089 | 1.6517 | -11.1606 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | 1.8000 | 50 | 7.168 | 7.240 | 172.0870 | 182.3258 | -10.2388 | 1.7993 | -12.0381 |
| sky130_fd_pr__pfet_01v8 | near_threshold | 0.8604 | 0.01 | 0.176 | 0.172 | 5.3793 | 13.8989 | -8.5196 | 0.0518 | -8.5714 |
| sky130_fd_pr__pfet_01v8 | near_threshold | 0.8604 | 0.1 | 0.388 | 0.384 | 12.8802 | 26.5232 | -13.6429 | 0.0553 | -13.6982 |
| sky130_fd_pr__pfet_01v8 | near_threshold | 0.8604 | 1 | 0.770 | 0.734 | 24.7297 | 42.4050 | -17.6752 | 0.0265 | -17.7017 |
| sky130_fd_pr__pfet_01v8 | near_threshold | 0.8604 | 10 | 1.387 | 1.338 | 43.0976 | 63.6705 | -20.5729 | 0.0778 | -20.6507 |
| sky130_fd_pr__pfet_01v8 | near_threshold | 0.8604 | 50 | 1.977 | 1.908 | 60.6531 | 82.9619 | -22.3088 | 0.1087 | -22.4176 |
| sky130_fd_pr__pfet_01v8 | midpoint | 1.3302 | 0.01 | 0.460 | 0.454 | 13.1794 | 21.8901 | -8.7107 | 0.2281 | -8.9388 |
| sky130_fd_pr__pfet_01v8 | midpoint | 1.3302 | 0.1 | 1.114 | 1.070 | 34.0308 | 47.5732 | -13.5424 | 0.1472 | -13.6896 |
| sky130_fd_pr__pfet_01v8 | midpoint | 1.3302 | 1 | 2.253 | 2.226 | 77.3019 | 93.8042 | -16.5023 | 0.5475 | -17.0499 |
| sky130_fd_pr__pfet_01v8 | midpoint | 1.3302 | 10 | 3.855 | 3.800 | 130.0782 | 148.0699 | -17.9917 | 1.1739 | -19.1656 |
| sky130_fd_pr__pfet_01v8 | midpoint | 1.3302 | 50 | 5.125 | 5.032 | 174.2892 | 193.3061 | -19.0169 | 1.6719 | -20.6888 |
| sky130_fd_pr__pfet_01v8 | nominal | 1.8000 | 0.01 | 0.678 | 0.668 | 13.8802 | 17.8908 | -4.0107 | 0.8385 | -4.8492 |
| sky130_fd_pr__pfet_01v8 | nominal | 1.8000 | 0.1 | 1.728 | 1.726 | 34.8040 | 41.3597 | -6.5557 | 0.6080 | -7.1637 |
| sky130_fd_pr__pfet_01v8 | nominal | 1.8000 | 1 | 3.482 | 3.536 | 72.0994 | 79.4013 | -7.3020 | 1.3016 | -8.6035 |
| sky130_fd_pr__pfet_01v8 | nominal | 1.8000 | 10 | 5.678 | 5.708 | 115.7019 | 123.6430 | -7.9411 | 1.6574 | -9.5985 |
| sky130_fd_pr__pfet_01v8 | nominal | 1.8000 | 50 | 7.168 | 7.156 | 146.8482 | 155.8402 | -8.9921 | 1.3879 | -10.3800 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | 1.0098 | 0.01 | 0.176 | 0.166 | 12.1043 | 33.5472 | -21.4429 | 1.0858 | -22.5287 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | 1.0098 | 0.1 | 0.388 | 0.388 | 29.2633 | 64.0020 | -34.7388 | 0.1514 | -34.8901 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | 1.0098 | 1 | 0.770 | 0.704 | 54.3238 | 99.0868 | -44.7630 | 0.1433 | -44.9064 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | 1.0098 | 10 | 1.387 | 1.354 | 105.5965 | 157.6163 | -52.0198 | 0.1262 | -52.1459 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | 1.0098 | 50 | 1.977 | 1.938 | 157.8592 | 213.7348 | -55.8756 | 0.8298 | -56.7054 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | 1.4049 | 0.01 | 0.460 | 0.416 | 32.7745 | 54.0017 | -21.2271 | 0.5512 | -21.7783 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | 1.4049 | 0.1 | 1.114 | 1.056 | 86.9931 | 121.2660 | -34.2729 | 0.5739 | -34.8467 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | 1.4049 | 1 | 2.253 | 2.160 | 172.3305 | 213.8014 | -41.4709 | 0.9799 | -42.4508 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | 1.4049 | 10 | 3.855 | 3.766 | 312.4214 | 357.3441 | -44.9228 | 3.1881 | -48.1108 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | 1.4049 | 50 | 5.125 | 5.058 | 432.1328 | 479.6982 | -47.5654 | 3.7529 | -51.3183 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | 1.8000 | 0.01 | 0.678 | 0.682 | 36.3091 | 43.7219 | -7.4128 | 4.6257 | -12.0385 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | 1.8000 | 0.1 | 1.728 | 1.658 | 82.0431 | 99.3228 | -17.2797 | 1.0775 | -18.3572 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | 1.8000 | 1 | 3.482 | 3.436 | 178.3548 | 198.2240 | -19.8692 | 1.8060 | -21.6751 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | 1.8000 | 10 | 5.678 | 5.644 | 291.9354 | 312.5618 | -20.6264 | 3.2837 | -23.9102 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | 1.8000 | 50 | 7.168 | 7.092 | 362.4872 | 385.5436 | -23.0565 | 3.0823 | -26.1388 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | 0.6489 | 0.01 | 0.176 | 0.176 | 2.2158 | 6.9864 | -4.7706 | 0.0264 | -4.7970 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | 0.6489 | 0.1 | 0.388 | 0.356 | 4.8328 | 12.3105 | -7.4777 | 0.2096 | -7.6872 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | 0.6489 | 1 | 0.770 | 0.722 | 10.8769 | 20.6385 | -9.7617 | 0.0181 | -9.7798 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | 0.6489 | 10 | 1.387 | 1.402 | 21.8937 | 33.1684 | -11.2747 | 0.0985 | -11.3732 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | 0.6489 | 50 | 1.977 | 1.946 | 31.4979 | 43.7974 | -12.2995 | 0.0873 | -12.3867 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | 1.2245 | 0.01 | 0.460 | 0.476 | 11.0270 | 17.0239 | -5.9969 | 0.3999 | -6.3968 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | 1.2245 | 0.1 | 1.114 | 1.162 | 28.5809 | 38.4602 | -9.8792 | 0.2550 | -10.1343 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | 1.2245 | 1 | 2.253 | 2.276 | 56.1438 | 68.6163 | -12.4725 | 0.2782 | -12.7507 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | 1.2245 | 10 | 3.855 | 3.946 | 98.7423 | 112.0283 | -13.2860 | 1.1233 | -14.4093 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | 1.2245 | 50 | 5.125 | 5.226 | 135.2926 | 149.6355 | -14.3429 | 1.0265 | -15.3694 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | 1.8000 | 0.01 | 0.678 | 0.678 | 10.7346 | 13.5462 | -2.8116 | 0.8735 | -3.6851 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | 1.8000 | 0.1 | 1.728 | 1.788 | 27.4379 | 32.2954 | -4.8575 | 0.5967 | -5.4542 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | 1.8000 | 1 | 3.482 | 3.602 | 54.2367 | 60.0170 | -5.7803 | 0.6552 | -6.4355 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | 1.8000 | 10 | 5.678 | 5.680 | 88.2670 | 94.3687 | -6.1017 | 1.2303 | -7.3320 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | 1.8000 | 50 | 7.168 | 7.238 | 113.2414 | 119.5975 | -6.3561 | 1.3434 | -7.6996 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | 0.9365 | 0.01 | 0.176 | 0.192 | 1.9250 | 4.9497 | -3.0247 | 0.0668 | -3.0915 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | 0.9365 | 0.1 | 0.388 | 0.384 | 3.8817 | 8.7978 | -4.9161 | 0.0000 | -4.9161 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | 0.9365 | 1 | 0.770 | 0.752 | 7.5531 | 13.8107 | -6.2576 | 0.0000 | -6.2576 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | 0.9365 | 10 | 1.387 | 1.362 | 14.5089 | 21.7651 | -7.2562 | 0.0550 | -7.3113 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | 0.9365 | 50 | 1.977 | 1.992 | 21.0983 | 28.8704 | -7.7721 | 0.1243 | -7.8964 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | 2.9683 | 0.01 | 0.460 | 0.458 | 2.2523 | 3.5566 | -1.3043 | 0.0908 | -1.3951 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | 2.9683 | 0.1 | 1.114 | 1.144 | 6.4526 | 8.5009 | -2.0483 | 0.0779 | -2.1263 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | 2.9683 | 1 | 2.253 | 2.224 | 12.0724 | 14.6629 | -2.5906 | 0.0841 | -2.6746 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | 2.9683 | 10 | 3.855 | 3.804 | 20.9911 | 23.8600 | -2.8689 | 0.1775 | -3.0464 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | 2.9683 | 50 | 5.125 | 5.012 | 28.3567 | 31.3876 | -3.0310 | 0.2036 | -3.2346 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | 5.0000 | 0.01 | 0.678 | 0.682 | 1.5915 | 2.0347 | -0.4432 | 0.1400 | -0.5831 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | 5.0000 | 0.1 | 1.728 | 1.744 | 4.4658 | 5.2733 | -0.8074 | 0.0709 | -0.8783 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | 5.0000 | 1 | 3.482 | 3.560 | 9.1099 | 10.0393 | -0.9294 | 0.1199 | -1.0493 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | 5.0000 | 10 | 5.678 | 5.736 | 14.5760 | 15.5260 | -0.9501 | 0.2400 | -1.1901 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | 5.0000 | 50 | 7.168 | 7.296 | 18.7992 | 19.8070 | -1.0079 | 0.2511 | -1.2589 |

## Fit

Written by `apex-drift fit --corner tt` at commit 39bc98896eee. Each case is fitted from its devices' MCF samples and trace readings alone; the true laws are read only for this comparison. The recovered count of a window must lie within the resampled width W (500 devices, the true mean count) of the true count.

The shift-law parameters have no bound yet. No width has been measured for them, as the third document gives one for the mean only, so they are reported beside the true ones and not judged.

| Device | Bias | Law | K | mu_l | sigma_l | mu_u | sigma_u | N0 | mu_N | sigma_N |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_pr__nfet_01v8 | near_threshold | true | 0.800 | -3.288 | 0.100 | -2.538 | 0.250 | 9.77 | 4.14 | 2.93 |
| sky130_fd_pr__nfet_01v8 | near_threshold | recovered | 0.757 | -3.289 | 0.107 | -2.606 | 0.261 | 12.22 | 4.70 | 3.03 |
| sky130_fd_pr__nfet_01v8 | midpoint | true | 0.800 | -3.288 | 0.100 | -2.538 | 0.250 | 9.85 | 1.59 | 2.14 |
| sky130_fd_pr__nfet_01v8 | midpoint | recovered | 0.803 | -3.285 | 0.121 | -2.526 | 0.225 | 9.53 | 1.57 | 2.15 |
| sky130_fd_pr__nfet_01v8 | nominal | true | 0.800 | -3.288 | 0.100 | -2.538 | 0.250 | 10.37 | 0.78 | 1.84 |
| sky130_fd_pr__nfet_01v8 | nominal | recovered | 0.876 | -3.236 | 0.175 | -2.373 | 0.189 | 8.94 | 0.50 | 1.66 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | true | 0.800 | -3.288 | 0.100 | -2.538 | 0.250 | 9.77 | 4.14 | 2.93 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | recovered | 0.818 | -3.269 | 0.107 | -2.545 | 0.192 | 7.51 | 3.49 | 2.73 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | true | 0.800 | -3.288 | 0.100 | -2.538 | 0.250 | 9.85 | 1.59 | 2.14 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | recovered | 0.850 | -3.285 | 0.132 | -2.420 | 0.188 | 10.75 | 1.73 | 2.23 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | true | 0.800 | -3.288 | 0.100 | -2.538 | 0.250 | 10.37 | 0.78 | 1.84 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | recovered | 0.844 | -3.259 | 0.150 | -2.416 | 0.166 | 9.00 | 0.46 | 1.67 |
| sky130_fd_pr__pfet_01v8 | near_threshold | true | 0.800 | -2.824 | 0.100 | -2.074 | 0.250 | 9.77 | 4.14 | 2.93 |
| sky130_fd_pr__pfet_01v8 | near_threshold | recovered | 0.806 | -2.841 | 0.088 | -2.023 | 0.235 | 6.00 | 2.85 | 2.48 |
| sky130_fd_pr__pfet_01v8 | midpoint | true | 0.800 | -2.824 | 0.100 | -2.074 | 0.250 | 9.85 | 1.59 | 2.14 |
| sky130_fd_pr__pfet_01v8 | midpoint | recovered | 0.728 | -2.824 | 0.066 | -2.254 | 0.380 | 10.24 | 1.67 | 2.16 |
| sky130_fd_pr__pfet_01v8 | nominal | true | 0.800 | -2.824 | 0.100 | -2.074 | 0.250 | 10.37 | 0.78 | 1.84 |
| sky130_fd_pr__pfet_01v8 | nominal | recovered | 0.863 | -2.796 | 0.238 | -1.903 | 0.149 | 11.32 | 1.09 | 1.98 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | true | 0.800 | -2.824 | 0.100 | -2.074 | 0.250 | 9.77 | 4.14 | 2.93 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | recovered | 0.817 | -2.828 | 0.099 | -2.024 | 0.207 | 12.61 | 4.70 | 2.99 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | true | 0.800 | -2.824 | 0.100 | -2.074 | 0.250 | 9.85 | 1.59 | 2.14 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | recovered | 0.819 | -2.837 | 0.099 | -2.070 | 0.234 | 12.22 | 2.00 | 2.22 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | true | 0.800 | -2.824 | 0.100 | -2.074 | 0.250 | 10.37 | 0.78 | 1.84 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | recovered | 0.829 | -2.856 | 0.156 | -2.046 | 0.229 | 10.71 | 0.68 | 1.74 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | true | 0.800 | -2.824 | 0.100 | -2.074 | 0.250 | 9.77 | 4.14 | 2.93 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | recovered | 0.852 | -2.855 | 0.091 | -2.038 | 0.195 | 6.80 | 3.00 | 2.54 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | true | 0.800 | -2.824 | 0.100 | -2.074 | 0.250 | 9.85 | 1.59 | 2.14 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | recovered | 0.807 | -2.799 | 0.110 | -2.076 | 0.268 | 11.47 | 1.94 | 2.22 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | true | 0.800 | -2.824 | 0.100 | -2.074 | 0.250 | 10.37 | 0.78 | 1.84 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | recovered | 0.821 | -2.851 | 0.153 | -2.023 | 0.225 | 10.27 | 0.62 | 1.74 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | true | 0.800 | -3.288 | 0.100 | -2.538 | 0.250 | 9.77 | 4.14 | 2.93 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | recovered | 0.830 | -3.303 | 0.108 | -2.532 | 0.213 | 10.46 | 4.05 | 2.84 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | true | 0.800 | -3.288 | 0.100 | -2.538 | 0.250 | 9.85 | 1.59 | 2.14 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | recovered | 0.793 | -3.293 | 0.103 | -2.524 | 0.228 | 10.29 | 1.70 | 2.16 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | true | 0.800 | -3.288 | 0.100 | -2.538 | 0.250 | 10.37 | 0.78 | 1.84 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | recovered | 0.835 | -3.237 | 0.099 | -2.485 | 0.270 | 12.55 | 1.25 | 1.95 |

| Device | Bias | Window (s) | True count | Recovered count | W (%) | Error over W |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_pr__nfet_01v8 | near_threshold | 0.01 | 0.176 | 0.186 | 31.19 | 0.17 |
| sky130_fd_pr__nfet_01v8 | near_threshold | 0.1 | 0.388 | 0.351 | 20.67 | 0.47 |
| sky130_fd_pr__nfet_01v8 | near_threshold | 1 | 0.770 | 0.741 | 14.48 | 0.26 |
| sky130_fd_pr__nfet_01v8 | near_threshold | 10 | 1.387 | 1.348 | 10.55 | 0.26 |
| sky130_fd_pr__nfet_01v8 | near_threshold | 50 | 1.977 | 1.987 | 8.42 | 0.06 |
| sky130_fd_pr__nfet_01v8 | midpoint | 0.01 | 0.460 | 0.451 | 19.09 | 0.10 |
| sky130_fd_pr__nfet_01v8 | midpoint | 0.1 | 1.114 | 1.116 | 11.80 | 0.02 |
| sky130_fd_pr__nfet_01v8 | midpoint | 1 | 2.253 | 2.253 | 8.00 | 0.00 |
| sky130_fd_pr__nfet_01v8 | midpoint | 10 | 3.855 | 3.687 | 6.25 | 0.70 |
| sky130_fd_pr__nfet_01v8 | midpoint | 50 | 5.125 | 5.028 | 5.64 | 0.34 |
| sky130_fd_pr__nfet_01v8 | nominal | 0.01 | 0.678 | 0.612 | 15.20 | 0.65 |
| sky130_fd_pr__nfet_01v8 | nominal | 0.1 | 1.728 | 1.606 | 9.41 | 0.75 |
| sky130_fd_pr__nfet_01v8 | nominal | 1 | 3.482 | 3.351 | 6.62 | 0.57 |
| sky130_fd_pr__nfet_01v8 | nominal | 10 | 5.678 | 5.703 | 5.21 | 0.08 |
| sky130_fd_pr__nfet_01v8 | nominal | 50 | 7.168 | 6.749 | 4.67 | 1.25 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | 0.01 | 0.176 | 0.172 | 31.19 | 0.08 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | 0.1 | 0.388 | 0.376 | 20.67 | 0.15 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | 1 | 0.770 | 0.734 | 14.48 | 0.32 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | 10 | 1.387 | 1.397 | 10.55 | 0.07 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | 50 | 1.977 | 1.904 | 8.42 | 0.44 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | 0.01 | 0.460 | 0.512 | 19.09 | 0.60 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | 0.1 | 1.114 | 1.195 | 11.80 | 0.62 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | 1 | 2.253 | 2.298 | 8.00 | 0.25 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | 10 | 3.855 | 4.096 | 6.25 | 1.00 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | 50 | 5.125 | 5.279 | 5.64 | 0.53 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | 0.01 | 0.678 | 0.623 | 15.20 | 0.53 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | 0.1 | 1.728 | 1.756 | 9.41 | 0.17 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | 1 | 3.482 | 3.522 | 6.62 | 0.17 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | 10 | 5.678 | 5.598 | 5.21 | 0.27 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | 50 | 7.168 | 6.966 | 4.67 | 0.60 |
| sky130_fd_pr__pfet_01v8 | near_threshold | 0.01 | 0.176 | 0.134 | 31.19 | 0.78 |
| sky130_fd_pr__pfet_01v8 | near_threshold | 0.1 | 0.388 | 0.394 | 20.67 | 0.07 |
| sky130_fd_pr__pfet_01v8 | near_threshold | 1 | 0.770 | 0.753 | 14.48 | 0.16 |
| sky130_fd_pr__pfet_01v8 | near_threshold | 10 | 1.387 | 1.331 | 10.55 | 0.38 |
| sky130_fd_pr__pfet_01v8 | near_threshold | 50 | 1.977 | 1.953 | 8.42 | 0.15 |
| sky130_fd_pr__pfet_01v8 | midpoint | 0.01 | 0.460 | 0.509 | 19.09 | 0.56 |
| sky130_fd_pr__pfet_01v8 | midpoint | 0.1 | 1.114 | 1.003 | 11.80 | 0.84 |
| sky130_fd_pr__pfet_01v8 | midpoint | 1 | 2.253 | 2.282 | 8.00 | 0.16 |
| sky130_fd_pr__pfet_01v8 | midpoint | 10 | 3.855 | 3.956 | 6.25 | 0.42 |
| sky130_fd_pr__pfet_01v8 | midpoint | 50 | 5.125 | 5.109 | 5.64 | 0.05 |
| sky130_fd_pr__pfet_01v8 | nominal | 0.01 | 0.678 | 0.667 | 15.20 | 0.11 |
| sky130_fd_pr__pfet_01v8 | nominal | 0.1 | 1.728 | 1.680 | 9.41 | 0.30 |
| sky130_fd_pr__pfet_01v8 | nominal | 1 | 3.482 | 3.296 | 6.62 | 0.81 |
| sky130_fd_pr__pfet_01v8 | nominal | 10 | 5.678 | 5.450 | 5.21 | 0.77 |
| sky130_fd_pr__pfet_01v8 | nominal | 50 | 7.168 | 7.050 | 4.67 | 0.35 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | 0.01 | 0.176 | 0.154 | 31.19 | 0.41 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | 0.1 | 0.388 | 0.385 | 20.67 | 0.04 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | 1 | 0.770 | 0.720 | 14.48 | 0.45 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | 10 | 1.387 | 1.330 | 10.55 | 0.39 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | 50 | 1.977 | 2.026 | 8.42 | 0.29 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | 0.01 | 0.460 | 0.427 | 19.09 | 0.38 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | 0.1 | 1.114 | 1.080 | 11.80 | 0.26 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | 1 | 2.253 | 2.277 | 8.00 | 0.13 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | 10 | 3.855 | 3.924 | 6.25 | 0.29 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | 50 | 5.125 | 5.486 | 5.64 | 1.25 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | 0.01 | 0.678 | 0.674 | 15.20 | 0.04 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | 0.1 | 1.728 | 1.725 | 9.41 | 0.02 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | 1 | 3.482 | 3.776 | 6.62 | 1.28 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | 10 | 5.678 | 6.107 | 5.21 | 1.45 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | 50 | 7.168 | 7.719 | 4.67 | 1.64 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | 0.01 | 0.176 | 0.172 | 31.19 | 0.09 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | 0.1 | 0.388 | 0.383 | 20.67 | 0.06 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | 1 | 0.770 | 0.795 | 14.48 | 0.22 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | 10 | 1.387 | 1.485 | 10.55 | 0.68 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | 50 | 1.977 | 2.052 | 8.42 | 0.45 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | 0.01 | 0.460 | 0.425 | 19.09 | 0.40 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | 0.1 | 1.114 | 1.095 | 11.80 | 0.15 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | 1 | 2.253 | 2.182 | 8.00 | 0.40 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | 10 | 3.855 | 3.839 | 6.25 | 0.07 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | 50 | 5.125 | 5.254 | 5.64 | 0.45 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | 0.01 | 0.678 | 0.684 | 15.20 | 0.06 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | 0.1 | 1.728 | 1.796 | 9.41 | 0.42 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | 1 | 3.482 | 3.727 | 6.62 | 1.06 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | 10 | 5.678 | 5.995 | 5.21 | 1.07 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | 50 | 7.168 | 7.522 | 4.67 | 1.06 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | 0.01 | 0.176 | 0.184 | 31.19 | 0.13 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | 0.1 | 0.388 | 0.384 | 20.67 | 0.05 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | 1 | 0.770 | 0.780 | 14.48 | 0.08 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | 10 | 1.387 | 1.527 | 10.55 | 0.96 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | 50 | 1.977 | 2.105 | 8.42 | 0.77 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | 0.01 | 0.460 | 0.443 | 19.09 | 0.20 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | 0.1 | 1.114 | 1.103 | 11.80 | 0.08 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | 1 | 2.253 | 2.131 | 8.00 | 0.68 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | 10 | 3.855 | 3.939 | 6.25 | 0.35 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | 50 | 5.125 | 5.086 | 5.64 | 0.13 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | 0.01 | 0.678 | 0.588 | 15.20 | 0.87 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | 0.1 | 1.728 | 1.562 | 9.41 | 1.02 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | 1 | 3.482 | 3.419 | 6.62 | 0.28 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | 10 | 5.678 | 5.421 | 5.21 | 0.87 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | 50 | 7.168 | 7.535 | 4.67 | 1.10 |

### Notes of the fit

- sky130_fd_pr__nfet_01v8 near_threshold: noise 7.81474 nA, 82 two-level traces, Cramér–von Mises distance 0.300686; round 1: Levenberg-Marquardt status 2 after 14 evaluations; round 2: Levenberg-Marquardt status 2 after 3 evaluations; round 3: Levenberg-Marquardt status 2 after 3 evaluations; equation 6 stopped at a bound of sigma_N or mu_N;
- sky130_fd_pr__nfet_01v8 midpoint: noise 6.53794 nA, 128 two-level traces, Cramér–von Mises distance 0.273444; round 1: Levenberg-Marquardt status 2 after 13 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 7 evaluations; round 2: Levenberg-Marquardt status 2 after 4 evaluations; round 3: Levenberg-Marquardt status 2 after 4 evaluations;
- sky130_fd_pr__nfet_01v8 nominal: noise 3.99684 nA, 109 two-level traces, Cramér–von Mises distance 0.276652; round 1: Levenberg-Marquardt status 2 after 13 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 13 evaluations; round 2: Levenberg-Marquardt status 2 after 4 evaluations; round 3: Levenberg-Marquardt status 2 after 4 evaluations;
- sky130_fd_pr__nfet_01v8_lvt near_threshold: noise 5.37608 nA, 83 two-level traces, Cramér–von Mises distance 0.230298; round 1: Levenberg-Marquardt status 2 after 11 evaluations; round 2: Levenberg-Marquardt status 2 after 5 evaluations; round 3: Levenberg-Marquardt status 2 after 3 evaluations;
- sky130_fd_pr__nfet_01v8_lvt midpoint: noise 4.06111 nA, 112 two-level traces, Cramér–von Mises distance 0.292256; round 1: Levenberg-Marquardt status 2 after 10 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 17 evaluations; round 2: Levenberg-Marquardt status 2 after 4 evaluations; round 3: Levenberg-Marquardt status 2 after 4 evaluations;
- sky130_fd_pr__nfet_01v8_lvt nominal: noise 2.23837 nA, 120 two-level traces, Cramér–von Mises distance 0.41624; round 1: Levenberg-Marquardt status 2 after 21 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 12 evaluations; round 2: Levenberg-Marquardt status 2 after 3 evaluations; round 3: Levenberg-Marquardt status 2 after 3 evaluations;
- sky130_fd_pr__pfet_01v8 near_threshold: noise 2.8784 nA, 74 two-level traces, Cramér–von Mises distance 0.326699; round 1: Levenberg-Marquardt status 2 after 10 evaluations; round 2: Levenberg-Marquardt status 2 after 3 evaluations; round 3: Levenberg-Marquardt status 2 after 3 evaluations;
- sky130_fd_pr__pfet_01v8 midpoint: noise 3.18365 nA, 113 two-level traces, Cramér–von Mises distance 0.42051; round 1: Levenberg-Marquardt status 2 after 13 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 10 evaluations; round 2: Levenberg-Marquardt status 2 after 4 evaluations; round 3: Levenberg-Marquardt status 2 after 3 evaluations;
- sky130_fd_pr__pfet_01v8 nominal: noise 1.90869 nA, 113 two-level traces, Cramér–von Mises distance 0.438643; round 1: Levenberg-Marquardt status 2 after 25 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 10 evaluations; round 2: Levenberg-Marquardt status 2 after 5 evaluations; round 3: Levenberg-Marquardt status 2 after 5 evaluations;
- sky130_fd_pr__pfet_01v8_hvt near_threshold: noise 7.30272 nA, 94 two-level traces, Cramér–von Mises distance 0.218232; round 1: Levenberg-Marquardt status 2 after 9 evaluations; round 2: Levenberg-Marquardt status 2 after 4 evaluations; round 3: Levenberg-Marquardt status 2 after 4 evaluations; equation 6 stopped at a bound of sigma_N or mu_N;
- sky130_fd_pr__pfet_01v8_hvt midpoint: noise 7.97648 nA, 112 two-level traces, Cramér–von Mises distance 0.19833; round 1: Levenberg-Marquardt status 2 after 10 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 9 evaluations; round 2: Levenberg-Marquardt status 2 after 2 evaluations; round 3: Levenberg-Marquardt status 2 after 2 evaluations;
- sky130_fd_pr__pfet_01v8_hvt nominal: noise 4.81243 nA, 124 two-level traces, Cramér–von Mises distance 0.285677; round 1: Levenberg-Marquardt status 2 after 16 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 23 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 8 evaluations; round 2: Levenberg-Marquardt status 2 after 5 evaluations; round 3: Levenberg-Marquardt status 2 after 4 evaluations;
- sky130_fd_pr__pfet_01v8_lvt near_threshold: noise 1.5946 nA, 71 two-level traces, Cramér–von Mises distance 0.43127; round 1: Levenberg-Marquardt status 2 after 11 evaluations; round 2: Levenberg-Marquardt status 2 after 5 evaluations; round 3: Levenberg-Marquardt status 2 after 3 evaluations;
- sky130_fd_pr__pfet_01v8_lvt midpoint: noise 2.41638 nA, 114 two-level traces, Cramér–von Mises distance 0.324182; round 1: Levenberg-Marquardt status 2 after 13 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 11 evaluations; round 2: Levenberg-Marquardt status 2 after 4 evaluations; round 3: Levenberg-Marquardt status 2 after 4 evaluations;
- sky130_fd_pr__pfet_01v8_lvt nominal: noise 1.44431 nA, 118 two-level traces, Cramér–von Mises distance 0.290621; round 1: Levenberg-Marquardt status 2 after 11 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 12 evaluations; round 2: Levenberg-Marquardt status 2 after 8 evaluations; round 3: Levenberg-Marquardt status 2 after 4 evaluations;
- sky130_fd_pr__nfet_g5v0d10v5 near_threshold: noise 1.01782 nA, 86 two-level traces, Cramér–von Mises distance 0.249657; round 1: Levenberg-Marquardt status 2 after 10 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 13 evaluations; round 2: Levenberg-Marquardt status 2 after 5 evaluations; round 3: Levenberg-Marquardt status 2 after 2 evaluations;
- sky130_fd_pr__nfet_g5v0d10v5 midpoint: noise 0.500135 nA, 135 two-level traces, Cramér–von Mises distance 0.222313; round 1: Levenberg-Marquardt status 2 after 12 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 12 evaluations; round 2: Levenberg-Marquardt status 2 after 8 evaluations; round 3: Levenberg-Marquardt status 2 after 6 evaluations;
- sky130_fd_pr__nfet_g5v0d10v5 nominal: noise 0.236377 nA, 126 two-level traces, Cramér–von Mises distance 0.308594; round 1: Levenberg-Marquardt status 2 after 11 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 14 evaluations; round 2: Levenberg-Marquardt status 2 after 18 evaluations; round 3: Levenberg-Marquardt status 2 after 4 evaluations;
