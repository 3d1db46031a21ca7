Written by `apex-drift fit-study nfet_01v8/nominal --runs as_is,method,method+draws_6000 --seeds 4 --jobs 3` at commit c752a955ffe6-dirty. sky130_fd_pr__nfet_01v8 at nominal, 500 devices, 4 model seed(s) a run. Each cell is the recovered count and, in brackets, its signed error over the resampled width W; with several seeds, their mean count and mean error, then the standard deviation of the error over the seeds. Noise is the sigma at the end of the fit (drawn 3.89404573682 nA).

| Run | Noise (nA) | 0.01 s | 0.1 s | 1 s | 10 s | 50 s | Seconds |
| --- | --- | --- | --- | --- | --- | --- | --- |
| truth | 3.89404573682 | 0.678 (W 15.20 %) | 1.728 (W 9.41 %) | 3.482 (W 6.62 %) | 5.678 (W 5.21 %) | 7.168 (W 4.67 %) | |
| as_is | 3.9968 | 0.670 (-0.08, sd 0.44) | 1.630 (-0.60, sd 0.40) | 3.307 (-0.76, sd 0.29) | 5.623 (-0.19, sd 0.24) | 6.823 (-1.03, sd 0.55) | 63 |
| method | 3.9968 | 0.686 (+0.08, sd 0.32) | 1.679 (-0.30, sd 0.24) | 3.356 (-0.55, sd 0.46) | 5.795 (+0.39, sd 0.27) | 7.014 (-0.46, sd 0.47) | 76 |
| method+draws_6000 | 3.9968 | 0.666 (-0.12, sd 0.05) | 1.649 (-0.49, sd 0.10) | 3.314 (-0.73, sd 0.14) | 5.595 (-0.28, sd 0.12) | 6.906 (-0.78, sd 0.19) | 276 |

Cramér–von Mises distance, summed over the windows, with the model's draws of the case's seed:

| Point | Noise (nA) | Distance |
| --- | --- | --- |
| true laws and counts | 3.9968393324 | 0.964207225777 |
| true laws and counts | 3.89404573682 | 0.89367735191 |
| as_is, model seed 0 | 3.9968393324 | 0.274528590042 |
| method, model seed 0 | 3.9968393324 | 0.295131976442 |
| method+draws_6000, model seed 0 | 3.9968393324 | 0.209247132427 |
