Written by `apex-drift fit-study pfet_01v8_hvt/nominal --runs method+no_scatter+drawn_sigma+data_seed_1,method+no_scatter+drawn_sigma+data_seed_2,method+no_scatter+drawn_sigma+data_seed_3,method+no_scatter+drawn_sigma+data_seed_4,method+no_scatter+drawn_sigma+data_seed_5,method+no_scatter+drawn_sigma+data_seed_6,method+no_scatter+draws_6000+data_seed_1,method+no_scatter+draws_6000+data_seed_2,method+no_scatter+draws_6000+data_seed_3,method+no_scatter+draws_6000+data_seed_4 --jobs 6` at commit 57b96a84f2e6. sky130_fd_pr__pfet_01v8_hvt at nominal, 500 devices, 1 model seed(s) a run. Each cell is the recovered count and, in brackets, its signed error over the resampled width W. Noise is the sigma at the end of the fit (drawn 4.66987188903 nA).

| Run | Noise (nA) | 0.01 s | 0.1 s | 1 s | 10 s | 50 s | Seconds |
| --- | --- | --- | --- | --- | --- | --- | --- |
| truth | 4.66987188903 | 0.678 (W 15.20 %) | 1.728 (W 9.41 %) | 3.482 (W 6.62 %) | 5.678 (W 5.21 %) | 7.168 (W 4.67 %) | |
| method+no_scatter+drawn_sigma+data_seed_1 | 4.6699 | 0.693 (+0.14) | 1.772 (+0.27) | 3.493 (+0.04) | 5.381 (-1.00) | 7.015 (-0.46) | 77 |
| method+no_scatter+drawn_sigma+data_seed_2 | 4.6699 | 0.721 (+0.42) | 1.854 (+0.77) | 3.693 (+0.92) | 6.008 (+1.11) | 7.853 (+2.04) | 91 |
| method+no_scatter+drawn_sigma+data_seed_3 | 4.6699 | 0.757 (+0.76) | 1.874 (+0.90) | 3.697 (+0.93) | 6.022 (+1.16) | 7.530 (+1.08) | 89 |
| method+no_scatter+drawn_sigma+data_seed_4 | 4.6699 | 0.752 (+0.71) | 1.771 (+0.26) | 3.621 (+0.60) | 5.600 (-0.27) | 7.306 (+0.41) | 80 |
| method+no_scatter+drawn_sigma+data_seed_5 | 4.6699 | 0.844 (+1.61) | 2.086 (+2.19) | 4.266 (+3.40) | 6.346 (+2.25) | 8.175 (+3.01) | 118 |
| method+no_scatter+drawn_sigma+data_seed_6 | 4.6699 | 0.878 (+1.93) | 2.195 (+2.87) | 4.502 (+4.43) | 7.260 (+5.34) | 9.179 (+6.00) | 151 |
| method+no_scatter+draws_6000+data_seed_1 | 4.7809 | 0.941 (+2.55) | 2.487 (+4.66) | 4.591 (+4.81) | 7.681 (+6.77) | 9.745 (+7.69) | 519 |
| method+no_scatter+draws_6000+data_seed_2 | 4.8134 | 0.623 (-0.53) | 1.681 (-0.29) | 3.422 (-0.26) | 5.726 (+0.16) | 7.256 (+0.26) | 196 |
| method+no_scatter+draws_6000+data_seed_3 | 4.7674 | 0.611 (-0.65) | 1.637 (-0.56) | 3.299 (-0.80) | 5.378 (-1.01) | 6.761 (-1.22) | 181 |
| method+no_scatter+draws_6000+data_seed_4 | 4.7628 | 0.660 (-0.18) | 1.657 (-0.44) | 3.447 (-0.16) | 5.491 (-0.63) | 6.914 (-0.76) | 186 |

Cramér–von Mises distance summed over the windows, at the true laws and counts with the model's draws of the case's seed, and at the end of each run's first fit with its own draws:

| Point | Noise (nA) | Distance |
| --- | --- | --- |
| true laws and counts | 4.81243024819 | 0.728134927915 |
| true laws and counts | 4.66987188903 | 0.787601407581 |
