# MCF traces at tt

Written by `apex-drift mcf --corner tt` at commit 57b96a84f2e6. Each case draws 500 devices sampled every 1 ms, so a window of w seconds spans w / dt + 1 samples. The gap is the mean over devices of the summed steps of the defects active by the window's end (equation 4 of the first document without its noise term) less the MCF. It splits into a defect part, the summed steps less the MCF of the same trace without noise, and a noise part, that MCF less the MCF with noise. Currents are in nA.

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

Written by `apex-drift fit --corner tt` at commit 57b96a84f2e6. Each case is fitted from its devices' MCF samples and trace readings alone; the true laws are read only for this comparison. The recovered count of a window must lie within the resampled width W (500 devices, the true mean count) of the true count.

The shift-law parameters have no bound yet. No width has been measured for them, as the third document gives one for the mean only, so they are reported beside the true ones and not judged.

| Device | Bias | Law | K | mu_l | sigma_l | mu_u | sigma_u | N0 | mu_N | sigma_N |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_pr__nfet_01v8 | near_threshold | true | 0.800 | -3.288 | 0.100 | -2.538 | 0.250 | 9.77 | 4.14 | 2.93 |
| sky130_fd_pr__nfet_01v8 | near_threshold | recovered | 0.754 | -3.291 | 0.113 | -2.602 | 0.277 | 12.02 | 4.70 | 3.06 |
| sky130_fd_pr__nfet_01v8 | midpoint | true | 0.800 | -3.288 | 0.100 | -2.538 | 0.250 | 9.85 | 1.59 | 2.14 |
| sky130_fd_pr__nfet_01v8 | midpoint | recovered | 0.780 | -3.277 | 0.130 | -2.570 | 0.247 | 9.17 | 1.54 | 2.15 |
| sky130_fd_pr__nfet_01v8 | nominal | true | 0.800 | -3.288 | 0.100 | -2.538 | 0.250 | 10.37 | 0.78 | 1.84 |
| sky130_fd_pr__nfet_01v8 | nominal | recovered | 0.895 | -3.242 | 0.213 | -2.331 | 0.154 | 9.96 | 0.73 | 1.80 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | true | 0.800 | -3.288 | 0.100 | -2.538 | 0.250 | 9.77 | 4.14 | 2.93 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | recovered | 0.790 | -3.268 | 0.098 | -2.592 | 0.234 | 11.00 | 4.70 | 3.13 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | true | 0.800 | -3.288 | 0.100 | -2.538 | 0.250 | 9.85 | 1.59 | 2.14 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | recovered | 0.852 | -3.278 | 0.130 | -2.424 | 0.172 | 11.65 | 1.89 | 2.25 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | true | 0.800 | -3.288 | 0.100 | -2.538 | 0.250 | 10.37 | 0.78 | 1.84 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | recovered | 0.845 | -3.271 | 0.157 | -2.420 | 0.172 | 9.78 | 0.61 | 1.75 |
| sky130_fd_pr__pfet_01v8 | near_threshold | true | 0.800 | -2.824 | 0.100 | -2.074 | 0.250 | 9.77 | 4.14 | 2.93 |
| sky130_fd_pr__pfet_01v8 | near_threshold | recovered | 0.818 | -2.838 | 0.084 | -2.001 | 0.208 | 8.58 | 3.69 | 2.71 |
| sky130_fd_pr__pfet_01v8 | midpoint | true | 0.800 | -2.824 | 0.100 | -2.074 | 0.250 | 9.85 | 1.59 | 2.14 |
| sky130_fd_pr__pfet_01v8 | midpoint | recovered | 0.788 | -2.811 | 0.078 | -2.114 | 0.293 | 11.18 | 1.94 | 2.25 |
| sky130_fd_pr__pfet_01v8 | nominal | true | 0.800 | -2.824 | 0.100 | -2.074 | 0.250 | 10.37 | 0.78 | 1.84 |
| sky130_fd_pr__pfet_01v8 | nominal | recovered | 0.837 | -2.799 | 0.169 | -1.959 | 0.190 | 10.04 | 0.76 | 1.80 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | true | 0.800 | -2.824 | 0.100 | -2.074 | 0.250 | 9.77 | 4.14 | 2.93 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | recovered | 0.778 | -2.827 | 0.091 | -2.076 | 0.270 | 11.83 | 4.70 | 3.08 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | true | 0.800 | -2.824 | 0.100 | -2.074 | 0.250 | 9.85 | 1.59 | 2.14 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | recovered | 0.820 | -2.836 | 0.087 | -2.080 | 0.266 | 11.89 | 1.92 | 2.19 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | true | 0.800 | -2.824 | 0.100 | -2.074 | 0.250 | 10.37 | 0.78 | 1.84 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | recovered | 0.831 | -2.835 | 0.132 | -2.028 | 0.195 | 10.74 | 0.74 | 1.79 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | true | 0.800 | -2.824 | 0.100 | -2.074 | 0.250 | 9.77 | 4.14 | 2.93 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | recovered | 0.835 | -2.863 | 0.090 | -2.077 | 0.276 | 12.91 | 4.70 | 3.04 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | true | 0.800 | -2.824 | 0.100 | -2.074 | 0.250 | 9.85 | 1.59 | 2.14 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | recovered | 0.793 | -2.802 | 0.107 | -2.101 | 0.282 | 10.56 | 1.79 | 2.18 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | true | 0.800 | -2.824 | 0.100 | -2.074 | 0.250 | 10.37 | 0.78 | 1.84 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | recovered | 0.828 | -2.871 | 0.168 | -2.023 | 0.235 | 10.68 | 0.62 | 1.75 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | true | 0.800 | -3.288 | 0.100 | -2.538 | 0.250 | 9.77 | 4.14 | 2.93 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | recovered | 0.828 | -3.291 | 0.107 | -2.529 | 0.222 | 12.47 | 4.70 | 3.09 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | true | 0.800 | -3.288 | 0.100 | -2.538 | 0.250 | 9.85 | 1.59 | 2.14 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | recovered | 0.817 | -3.297 | 0.122 | -2.492 | 0.210 | 9.57 | 1.43 | 2.05 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | true | 0.800 | -3.288 | 0.100 | -2.538 | 0.250 | 10.37 | 0.78 | 1.84 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | recovered | 0.812 | -3.229 | 0.082 | -2.528 | 0.290 | 10.38 | 0.84 | 1.80 |

The seed scatter is the standard deviation of a count over the fit and 2 refits of its last round, each with a model of another seed planned anew, started from the fit's end. A blank means no refit was run.

| Device | Bias | Window (s) | True count | Recovered count | Seed scatter | W (%) | Error over W |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_pr__nfet_01v8 | near_threshold | 0.01 | 0.176 | 0.181 | 0.009 | 31.19 | 0.08 |
| sky130_fd_pr__nfet_01v8 | near_threshold | 0.1 | 0.388 | 0.364 | 0.003 | 20.67 | 0.29 |
| sky130_fd_pr__nfet_01v8 | near_threshold | 1 | 0.770 | 0.739 | 0.008 | 14.48 | 0.28 |
| sky130_fd_pr__nfet_01v8 | near_threshold | 10 | 1.387 | 1.372 | 0.012 | 10.55 | 0.10 |
| sky130_fd_pr__nfet_01v8 | near_threshold | 50 | 1.977 | 1.958 | 0.040 | 8.42 | 0.12 |
| sky130_fd_pr__nfet_01v8 | midpoint | 0.01 | 0.460 | 0.441 | 0.011 | 19.09 | 0.22 |
| sky130_fd_pr__nfet_01v8 | midpoint | 0.1 | 1.114 | 1.112 | 0.011 | 11.80 | 0.01 |
| sky130_fd_pr__nfet_01v8 | midpoint | 1 | 2.253 | 2.192 | 0.008 | 8.00 | 0.34 |
| sky130_fd_pr__nfet_01v8 | midpoint | 10 | 3.855 | 3.604 | 0.047 | 6.25 | 1.04 |
| sky130_fd_pr__nfet_01v8 | midpoint | 50 | 5.125 | 4.892 | 0.061 | 5.64 | 0.81 |
| sky130_fd_pr__nfet_01v8 | nominal | 0.01 | 0.678 | 0.677 | 0.002 | 15.20 | 0.01 |
| sky130_fd_pr__nfet_01v8 | nominal | 0.1 | 1.728 | 1.635 | 0.020 | 9.41 | 0.57 |
| sky130_fd_pr__nfet_01v8 | nominal | 1 | 3.482 | 3.340 | 0.067 | 6.62 | 0.62 |
| sky130_fd_pr__nfet_01v8 | nominal | 10 | 5.678 | 5.804 | 0.085 | 5.21 | 0.42 |
| sky130_fd_pr__nfet_01v8 | nominal | 50 | 7.168 | 6.912 | 0.150 | 4.67 | 0.77 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | 0.01 | 0.176 | 0.177 | 0.005 | 31.19 | 0.01 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | 0.1 | 0.388 | 0.394 | 0.010 | 20.67 | 0.07 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | 1 | 0.770 | 0.708 | 0.016 | 14.48 | 0.55 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | 10 | 1.387 | 1.334 | 0.017 | 10.55 | 0.36 |
| sky130_fd_pr__nfet_01v8_lvt | near_threshold | 50 | 1.977 | 1.852 | 0.036 | 8.42 | 0.75 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | 0.01 | 0.460 | 0.493 | 0.024 | 19.09 | 0.38 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | 0.1 | 1.114 | 1.161 | 0.024 | 11.80 | 0.36 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | 1 | 2.253 | 2.298 | 0.028 | 8.00 | 0.25 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | 10 | 3.855 | 4.089 | 0.052 | 6.25 | 0.97 |
| sky130_fd_pr__nfet_01v8_lvt | midpoint | 50 | 5.125 | 5.397 | 0.091 | 5.64 | 0.94 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | 0.01 | 0.678 | 0.656 | 0.018 | 15.20 | 0.22 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | 0.1 | 1.728 | 1.743 | 0.039 | 9.41 | 0.09 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | 1 | 3.482 | 3.628 | 0.154 | 6.62 | 0.63 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | 10 | 5.678 | 5.641 | 0.058 | 5.21 | 0.13 |
| sky130_fd_pr__nfet_01v8_lvt | nominal | 50 | 7.168 | 7.240 | 0.061 | 4.67 | 0.21 |
| sky130_fd_pr__pfet_01v8 | near_threshold | 0.01 | 0.176 | 0.140 | 0.010 | 31.19 | 0.67 |
| sky130_fd_pr__pfet_01v8 | near_threshold | 0.1 | 0.388 | 0.391 | 0.010 | 20.67 | 0.04 |
| sky130_fd_pr__pfet_01v8 | near_threshold | 1 | 0.770 | 0.728 | 0.014 | 14.48 | 0.38 |
| sky130_fd_pr__pfet_01v8 | near_threshold | 10 | 1.387 | 1.370 | 0.021 | 10.55 | 0.11 |
| sky130_fd_pr__pfet_01v8 | near_threshold | 50 | 1.977 | 1.994 | 0.025 | 8.42 | 0.10 |
| sky130_fd_pr__pfet_01v8 | midpoint | 0.01 | 0.460 | 0.469 | 0.015 | 19.09 | 0.10 |
| sky130_fd_pr__pfet_01v8 | midpoint | 0.1 | 1.114 | 1.017 | 0.015 | 11.80 | 0.73 |
| sky130_fd_pr__pfet_01v8 | midpoint | 1 | 2.253 | 2.224 | 0.036 | 8.00 | 0.16 |
| sky130_fd_pr__pfet_01v8 | midpoint | 10 | 3.855 | 3.762 | 0.033 | 6.25 | 0.38 |
| sky130_fd_pr__pfet_01v8 | midpoint | 50 | 5.125 | 5.103 | 0.055 | 5.64 | 0.07 |
| sky130_fd_pr__pfet_01v8 | nominal | 0.01 | 0.678 | 0.632 | 0.003 | 15.20 | 0.45 |
| sky130_fd_pr__pfet_01v8 | nominal | 0.1 | 1.728 | 1.647 | 0.041 | 9.41 | 0.50 |
| sky130_fd_pr__pfet_01v8 | nominal | 1 | 3.482 | 3.389 | 0.080 | 6.62 | 0.41 |
| sky130_fd_pr__pfet_01v8 | nominal | 10 | 5.678 | 5.547 | 0.149 | 5.21 | 0.45 |
| sky130_fd_pr__pfet_01v8 | nominal | 50 | 7.168 | 7.019 | 0.113 | 4.67 | 0.45 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | 0.01 | 0.176 | 0.178 | 0.015 | 31.19 | 0.03 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | 0.1 | 0.388 | 0.405 | 0.007 | 20.67 | 0.22 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | 1 | 0.770 | 0.727 | 0.004 | 14.48 | 0.39 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | 10 | 1.387 | 1.339 | 0.008 | 10.55 | 0.33 |
| sky130_fd_pr__pfet_01v8_hvt | near_threshold | 50 | 1.977 | 1.987 | 0.002 | 8.42 | 0.06 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | 0.01 | 0.460 | 0.425 | 0.005 | 19.09 | 0.40 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | 0.1 | 1.114 | 1.102 | 0.012 | 11.80 | 0.09 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | 1 | 2.253 | 2.297 | 0.012 | 8.00 | 0.24 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | 10 | 3.855 | 3.941 | 0.057 | 6.25 | 0.36 |
| sky130_fd_pr__pfet_01v8_hvt | midpoint | 50 | 5.125 | 5.512 | 0.037 | 5.64 | 1.34 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | 0.01 | 0.678 | 0.695 | 0.034 | 15.20 | 0.17 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | 0.1 | 1.728 | 1.689 | 0.050 | 9.41 | 0.24 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | 1 | 3.482 | 3.747 | 0.099 | 6.62 | 1.15 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | 10 | 5.678 | 5.908 | 0.293 | 5.21 | 0.78 |
| sky130_fd_pr__pfet_01v8_hvt | nominal | 50 | 7.168 | 7.571 | 0.262 | 4.67 | 1.20 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | 0.01 | 0.176 | 0.197 | 0.019 | 31.19 | 0.37 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | 0.1 | 0.388 | 0.370 | 0.004 | 20.67 | 0.23 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | 1 | 0.770 | 0.759 | 0.005 | 14.48 | 0.10 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | 10 | 1.387 | 1.507 | 0.013 | 10.55 | 0.82 |
| sky130_fd_pr__pfet_01v8_lvt | near_threshold | 50 | 1.977 | 2.053 | 0.018 | 8.42 | 0.45 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | 0.01 | 0.460 | 0.425 | 0.009 | 19.09 | 0.40 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | 0.1 | 1.114 | 1.090 | 0.017 | 11.80 | 0.18 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | 1 | 2.253 | 2.157 | 0.030 | 8.00 | 0.53 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | 10 | 3.855 | 3.788 | 0.023 | 6.25 | 0.28 |
| sky130_fd_pr__pfet_01v8_lvt | midpoint | 50 | 5.125 | 5.113 | 0.088 | 5.64 | 0.04 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | 0.01 | 0.678 | 0.715 | 0.017 | 15.20 | 0.36 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | 0.1 | 1.728 | 1.890 | 0.019 | 9.41 | 0.99 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | 1 | 3.482 | 3.854 | 0.078 | 6.62 | 1.61 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | 10 | 5.678 | 6.287 | 0.115 | 5.21 | 2.06 |
| sky130_fd_pr__pfet_01v8_lvt | nominal | 50 | 7.168 | 7.812 | 0.095 | 4.67 | 1.92 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | 0.01 | 0.176 | 0.212 | 0.013 | 31.19 | 0.64 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | 0.1 | 0.388 | 0.396 | 0.016 | 20.67 | 0.11 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | 1 | 0.770 | 0.787 | 0.023 | 14.48 | 0.15 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | 10 | 1.387 | 1.403 | 0.056 | 10.55 | 0.11 |
| sky130_fd_pr__nfet_g5v0d10v5 | near_threshold | 50 | 1.977 | 2.111 | 0.057 | 8.42 | 0.80 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | 0.01 | 0.460 | 0.462 | 0.004 | 19.09 | 0.02 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | 0.1 | 1.114 | 1.124 | 0.015 | 11.80 | 0.08 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | 1 | 2.253 | 2.293 | 0.035 | 8.00 | 0.22 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | 10 | 3.855 | 4.051 | 0.062 | 6.25 | 0.81 |
| sky130_fd_pr__nfet_g5v0d10v5 | midpoint | 50 | 5.125 | 5.245 | 0.023 | 5.64 | 0.41 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | 0.01 | 0.678 | 0.584 | 0.015 | 15.20 | 0.91 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | 0.1 | 1.728 | 1.572 | 0.038 | 9.41 | 0.96 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | 1 | 3.482 | 3.426 | 0.043 | 6.62 | 0.24 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | 10 | 5.678 | 5.400 | 0.078 | 5.21 | 0.94 |
| sky130_fd_pr__nfet_g5v0d10v5 | nominal | 50 | 7.168 | 7.177 | 0.059 | 4.67 | 0.03 |

### Notes of the fit

- sky130_fd_pr__nfet_01v8 near_threshold: noise 7.81474 nA estimated, 7.81474 nA fitted, 82 two-level traces, Cramér–von Mises distance 0.201317; round 1: Levenberg-Marquardt status 2 after 20 evaluations; round 2: Levenberg-Marquardt status 2 after 7 evaluations; round 3: Levenberg-Marquardt status 2 after 2 evaluations; equation 6 stopped at a bound: mu_N 4.69897 at its upper bound 4.69897;
- sky130_fd_pr__nfet_01v8 midpoint: noise 6.53794 nA estimated, 6.53794 nA fitted, 128 two-level traces, Cramér–von Mises distance 0.264091; round 1: Levenberg-Marquardt status 2 after 19 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 8 evaluations; round 2: Levenberg-Marquardt status 2 after 4 evaluations; round 3: Levenberg-Marquardt status 2 after 4 evaluations;
- sky130_fd_pr__nfet_01v8 nominal: noise 3.99684 nA estimated, 3.99684 nA fitted, 109 two-level traces, Cramér–von Mises distance 0.294815; round 1: Levenberg-Marquardt status 2 after 11 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 13 evaluations; round 2: Levenberg-Marquardt status 2 after 4 evaluations; round 3: Levenberg-Marquardt status 2 after 2 evaluations;
- sky130_fd_pr__nfet_01v8_lvt near_threshold: noise 5.37608 nA estimated, 5.37608 nA fitted, 83 two-level traces, Cramér–von Mises distance 0.295259; round 1: Levenberg-Marquardt status 2 after 12 evaluations; round 2: Levenberg-Marquardt status 2 after 3 evaluations; round 3: Levenberg-Marquardt status 2 after 3 evaluations; equation 6 stopped at a bound: mu_N 4.69897 at its upper bound 4.69897;
- sky130_fd_pr__nfet_01v8_lvt midpoint: noise 4.06111 nA estimated, 4.06111 nA fitted, 112 two-level traces, Cramér–von Mises distance 0.347694; round 1: Levenberg-Marquardt status 2 after 11 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 11 evaluations; round 2: Levenberg-Marquardt status 2 after 4 evaluations; round 3: Levenberg-Marquardt status 2 after 2 evaluations;
- sky130_fd_pr__nfet_01v8_lvt nominal: noise 2.23837 nA estimated, 2.23837 nA fitted, 120 two-level traces, Cramér–von Mises distance 0.336851; round 1: Levenberg-Marquardt status 2 after 13 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 17 evaluations; round 2: Levenberg-Marquardt status 2 after 7 evaluations; round 3: Levenberg-Marquardt status 2 after 4 evaluations;
- sky130_fd_pr__pfet_01v8 near_threshold: noise 2.8784 nA estimated, 2.8784 nA fitted, 74 two-level traces, Cramér–von Mises distance 0.346963; round 1: Levenberg-Marquardt status 2 after 10 evaluations; round 2: Levenberg-Marquardt status 2 after 3 evaluations; round 3: Levenberg-Marquardt status 2 after 3 evaluations;
- sky130_fd_pr__pfet_01v8 midpoint: noise 3.18365 nA estimated, 3.18365 nA fitted, 113 two-level traces, Cramér–von Mises distance 0.319235; round 1: Levenberg-Marquardt status 2 after 17 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 7 evaluations; round 2: Levenberg-Marquardt status 2 after 5 evaluations; round 3: Levenberg-Marquardt status 2 after 4 evaluations;
- sky130_fd_pr__pfet_01v8 nominal: noise 1.90869 nA estimated, 1.90869 nA fitted, 113 two-level traces, Cramér–von Mises distance 0.360273; round 1: Levenberg-Marquardt status 2 after 17 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 28 evaluations; round 2: Levenberg-Marquardt status 2 after 7 evaluations; round 3: Levenberg-Marquardt status 2 after 5 evaluations;
- sky130_fd_pr__pfet_01v8_hvt near_threshold: noise 7.30272 nA estimated, 7.30272 nA fitted, 94 two-level traces, Cramér–von Mises distance 0.265953; round 1: Levenberg-Marquardt status 2 after 9 evaluations; round 2: Levenberg-Marquardt status 2 after 4 evaluations; round 3: Levenberg-Marquardt status 2 after 3 evaluations; equation 6 stopped at a bound: mu_N 4.69897 at its upper bound 4.69897;
- sky130_fd_pr__pfet_01v8_hvt midpoint: noise 7.97648 nA estimated, 7.97648 nA fitted, 112 two-level traces, Cramér–von Mises distance 0.28522; round 1: Levenberg-Marquardt status 2 after 12 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 10 evaluations; round 2: Levenberg-Marquardt status 2 after 4 evaluations; round 3: Levenberg-Marquardt status 2 after 4 evaluations;
- sky130_fd_pr__pfet_01v8_hvt nominal: noise 4.81243 nA estimated, 4.81243 nA fitted, 124 two-level traces, Cramér–von Mises distance 0.277736; round 1: Levenberg-Marquardt status 2 after 19 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 22 evaluations; round 2: Levenberg-Marquardt status 2 after 14 evaluations; round 3: Levenberg-Marquardt status 2 after 5 evaluations;
- sky130_fd_pr__pfet_01v8_lvt near_threshold: noise 1.5946 nA estimated, 1.5946 nA fitted, 71 two-level traces, Cramér–von Mises distance 0.34877; round 1: Levenberg-Marquardt status 2 after 13 evaluations; round 2: Levenberg-Marquardt status 2 after 3 evaluations; round 3: Levenberg-Marquardt status 2 after 3 evaluations; equation 6 stopped at a bound: mu_N 4.69897 at its upper bound 4.69897;
- sky130_fd_pr__pfet_01v8_lvt midpoint: noise 2.41638 nA estimated, 2.41638 nA fitted, 114 two-level traces, Cramér–von Mises distance 0.250687; round 1: Levenberg-Marquardt status 2 after 13 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 10 evaluations; round 2: Levenberg-Marquardt status 2 after 3 evaluations; round 3: Levenberg-Marquardt status 2 after 3 evaluations;
- sky130_fd_pr__pfet_01v8_lvt nominal: noise 1.44431 nA estimated, 1.44431 nA fitted, 118 two-level traces, Cramér–von Mises distance 0.277777; round 1: Levenberg-Marquardt status 2 after 20 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 17 evaluations; round 2: Levenberg-Marquardt status 2 after 8 evaluations; round 3: Levenberg-Marquardt status 2 after 3 evaluations;
- sky130_fd_pr__nfet_g5v0d10v5 near_threshold: noise 1.01782 nA estimated, 1.01782 nA fitted, 86 two-level traces, Cramér–von Mises distance 0.244871; round 1: Levenberg-Marquardt status 2 after 17 evaluations; round 2: Levenberg-Marquardt status 2 after 6 evaluations; round 3: Levenberg-Marquardt status 2 after 2 evaluations; equation 6 stopped at a bound: mu_N 4.69897 at its upper bound 4.69897;
- sky130_fd_pr__nfet_g5v0d10v5 midpoint: noise 0.500135 nA estimated, 0.500135 nA fitted, 135 two-level traces, Cramér–von Mises distance 0.219198; round 1: Levenberg-Marquardt status 2 after 12 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 11 evaluations; round 2: Levenberg-Marquardt status 2 after 10 evaluations; round 3: Levenberg-Marquardt status 2 after 5 evaluations;
- sky130_fd_pr__nfet_g5v0d10v5 nominal: noise 0.236377 nA estimated, 0.236377 nA fitted, 126 two-level traces, Cramér–von Mises distance 0.391304; round 1: Levenberg-Marquardt status 2 after 18 evaluations; a count outgrew its planned slots; the round was planned again; round 1: Levenberg-Marquardt status 2 after 19 evaluations; round 2: Levenberg-Marquardt status 2 after 7 evaluations; round 3: Levenberg-Marquardt status 2 after 4 evaluations;
