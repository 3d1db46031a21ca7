Written by `apex-drift fit-study pfet_01v8_hvt/nominal --runs as_is,method,method+draws_6000 --seeds 4 --jobs 3` at commit c752a955ffe6-dirty. sky130_fd_pr__pfet_01v8_hvt at nominal, 500 devices, 4 model seed(s) a run. Each cell is the recovered count and, in brackets, its signed error over the resampled width W; with several seeds, their mean count and mean error, then the standard deviation of the error over the seeds. Noise is the sigma at the end of the fit (drawn 4.66987188903 nA).

| Run | Noise (nA) | 0.01 s | 0.1 s | 1 s | 10 s | 50 s | Seconds |
| --- | --- | --- | --- | --- | --- | --- | --- |
| truth | 4.66987188903 | 0.678 (W 15.20 %) | 1.728 (W 9.41 %) | 3.482 (W 6.62 %) | 5.678 (W 5.21 %) | 7.168 (W 4.67 %) | |
| as_is | 4.8124 | 0.702 (+0.23, sd 0.43) | 1.757 (+0.17, sd 1.01) | 3.789 (+1.33, sd 0.96) | 6.316 (+2.16, sd 1.32) | 7.980 (+2.42, sd 1.38) | 122 |
| method | 4.8124 | 0.740 (+0.60, sd 0.23) | 1.805 (+0.47, sd 0.45) | 3.938 (+1.98, sd 0.52) | 6.470 (+2.67, sd 1.19) | 8.187 (+3.04, sd 1.19) | 171 |
| method+draws_6000 | 4.8124 | 0.663 (-0.15, sd 0.04) | 1.636 (-0.57, sd 0.10) | 3.589 (+0.46, sd 0.19) | 5.985 (+1.04, sd 0.23) | 7.497 (+0.98, sd 0.28) | 330 |

Cramér–von Mises distance, summed over the windows, with the model's draws of the case's seed:

| Point | Noise (nA) | Distance |
| --- | --- | --- |
| true laws and counts | 4.81243024819 | 0.728134927915 |
| true laws and counts | 4.66987188903 | 0.787601407581 |
| as_is, model seed 0 | 4.81243024819 | 0.281303239776 |
| method, model seed 0 | 4.81243024819 | 0.285291961598 |
| method+draws_6000, model seed 0 | 4.81243024819 | 0.217336035315 |
