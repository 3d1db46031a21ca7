Id-Vg tables, defect traces and MCF
===================================

Id-Vg tables
------------

The MCF step turns each threshold shift into a drain-current step through an Id-Vg table of its device. ``apex-drift idvg`` sweeps \|Vg\| of each device from 0 to its nominal \|Vgs\| in 1 mV steps at \|Vds\| = 0.1 V, with source and bulk
at ground, and writes ``build/idvg/CORNER/DEVICE.csv`` (gate voltage and drain current magnitudes). The corner,
temperature and the ngspice options come from the settings.

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Nominal \|Vgs\| (V)
   * - sky130_fd_pr__nfet_01v8
     - 0.65
     - 0.15
     - 1.8
   * - sky130_fd_pr__nfet_01v8_lvt
     - 0.42
     - 0.15
     - 1.8
   * - sky130_fd_pr__pfet_01v8
     - 0.42
     - 0.15
     - 1.8
   * - sky130_fd_pr__pfet_01v8_hvt
     - 1.00
     - 0.15
     - 1.8
   * - sky130_fd_pr__pfet_01v8_lvt
     - 0.42
     - 0.35
     - 1.8
   * - sky130_fd_pr__nfet_g5v0d10v5
     - 0.42
     - 0.50
     - 5.0

Vth is extrapolated to zero current along the tangent at the point of maximum gm, with gm taken by central
differences on the table. The three sensing biases are Vth + 0.1 V (near_threshold), the nominal \|Vgs\| (nominal)
and their midpoint. Between table points the current and gm come from a monotone cubic (Boost's PCHIP) whose end
slopes use the three end points, so gm at Vdd carries no half-step bias. A shift ΔV at sensing bias Vs takes
ΔId = \|Id\|(Vs) − \|Id\|(Vs − ΔV), on magnitudes for both polarities. A bias above the nominal \|Vgs\| is refused.

A shift enters a netlist as a voltage source in series with the gate. For an nfet it lowers the gate drive by ΔV,
and for a pfet it raises the gate voltage by ΔV, so \|Id\| falls for both.

The ``mcf_guards`` bench checks the tables against direct operating points of every device and bias. It compares
ΔId from the table at ΔV = 10 mV with a run through such a source (``delta_id_vs_direct_pct``), gm at the midpoint
and nominal biases with two runs a millivolt apart (``gm_vs_direct_pct``), and the table's own \|Id\| with a plain run
(``id_vs_direct_pct``). All three must stay within 1 %. A table records the corner, temperature, model entry,
options, \|Vds\|, step and size that made it, and it is refused under other settings or when a row is missing. The
planted fault ``tests/faults/idvg_at_vdd.patch`` reads the table at the nominal \|Vgs\| instead of the sensing bias,
and ``signoff`` must see the row ``mcf_table_vs_direct`` fail with it.

``build/idvg/report.md`` lists Vth, the biases, Id and gm at each bias and gm at Vdd for every device. A run of some
devices (``--devices``) leaves it alone. ``reports/idvg_tt.md`` is a committed copy, which ``make reports`` refreshes.

Defect traces and MCF
---------------------

``apex-drift mcf`` draws the drain-current traces of use case 1 from the true laws in ``tests/cases/mcf/default.toml``,
one case per device and sensing bias. The file cites the source of every value. Each case draws 500 device
instances. An instance gets a Poisson count of defects with mean N0, and each defect a threshold shift from
equation 5 of the first document, an activation time 10^(μN + σN z) with z standard normal, and a start state
that is occupied with probability one half. A defect changes state at its activation and then with exponential
dwells of mean a/10. Its state is drawn only at the 1 ms sampling instants, with the exact probability
(1 − e^(−2Δt/τ))/2 of a differing state between two samples, so a fast defect costs no more than one draw a
sample. The trace is \|Id\| at the sensing bias less the steps of the occupied defects, each step mapped through
the Id-Vg table, plus Gaussian noise of 0.2 times the step of the lower mode's median shift. CMAXC, CMINC and MCF
follow equations 1 to 3 at the end of the 0.01, 0.1, 1, 10 and 50 s windows. Every random stream is seeded from
the base seed and its stage, device, bias and instance, so an instance is the same alone or within its case.

A window of w seconds spans w / dt + 1 samples, so the 0.01 s window holds 11. The samples (MCF, active count and
summed steps per instance and window) go to ``build/mcf/CORNER/`` and never to git, beside each device's noise
estimate and two-level step, which the fit reads. ``build/mcf/tt/report.md`` gives, for every case and window, the
mean active count from equation 6 and as drawn, the mean summed step, the mean MCF and their difference, the gap
that equation 4 leaves out. The gap is split into a defect part (the summed step less the MCF of the same trace
without noise) and a noise part. In the run of ``make check`` the noise part dominates and is negative, because the
noise widens the range. The defect part is small and positive: a defect that stays in one state through a short
window adds its step to the sum but not to the range.

The ``mcf_guards`` bench also prints the MCF of ``tests/cases/mcf/hand_trace.csv`` (``hand_trace_mcf_na``, 9.25 nA by
hand, held within 0.01 nA) and the Kolmogorov–Smirnov distance of 100,000 shifts drawn with the first case's law
from equation 5 with the default constants, over its critical value at α = 0.001 (``amplitude_ks_over_critical``, at
most 1). A wrong value in the case file therefore fails it as a wrong sampler would. The planted faults
``tests/faults/mcf_final_minus_initial.patch`` and ``tests/faults/amplitude_k_zero.patch`` must make those rows fail.

The stage also resamples the third document's width: over 1000 repeated tests of X devices, each with a Poisson
count of mean Nt and exponential shifts, the width is the 95th percentile of \|μ̂/μ − 1\|. ``build/mcf/tt/width.csv``
holds the reference point at X = 40 and Nt = 10, which the ``mcf`` bench prints as ``width_40dut_nt10_pct`` and the row
``mcf_width_reproduced`` holds between 13 % and 15 % (the document quotes ±14 %), and W at 500 devices and the true
mean count of every case and window.

Fit of the MCF distributions
----------------------------

``apex-drift fit`` recovers, for every device and bias, the mean active count of each window and one equation 5
law shared by the windows, from the devices' MCF samples and trace readings alone. The true laws are read only to
judge the result. The noise sigma comes from each trace's successive differences: their Gaussian core, clipped at
three sigmas and iterated until it settles, starting from the lowest quarter of the differences. A case takes the
tenth percentile of its devices' estimates, because a device with a defect faster than the sampling period has
steps in most of its differences. Start values of the shift law come from the traces whose first second shows
exactly two levels at least five noise sigmas apart, before most defects are active and their levels merge, and a
start value of K is clipped to 0.02 to 0.98.

The model of a window's MCF is the range, over the window's w / dt + 1 sampling instants, of the current of its
active defects plus noise. A draw holds a Poisson count of defects, shifts from equation 5 mapped through the same
Id-Vg table, activation times below the window's end from equation 6, and each defect's changes of state by the
generator's own code. The noise enters through the largest and smallest normal of the instants that each set of
occupied defects (a mask) holds, drawn once. Each window takes 2000 draws with fixed random numbers. The count of
draw m comes from the m-th of 2000 equal slices of (0, 1), taken in an order of its own, so the draws' counts follow
the Poisson law to one draw in 2000. A draw keeps the slots that half again the round's count could include, and a
round whose counts outgrow them is planned again. Levenberg–Marquardt (Eigen) minimizes the Cramér–von Mises
distances summed over the windows, in log counts, logit K, the two μ and log sigmas, with a forward-difference
Jacobian of fixed steps because the model moves in jumps of single draws. Tied data points share the mean of their
block's empirical cdf, and a model value that draws hold takes the middle of their block, which matters only for
traces without noise. Equation 6 (N0, μN, σN) is then fitted to the recovered counts, and sets the activation
times of the next of three rounds.

A draw keeps only the masks that can set its range. A mask's level is minus the summed steps of its active
defects, so a mask within another (no defect occupied that the other lacks) lies at least as high for any steps,
active count and noise sigma. Its largest noise is dropped when a mask within it has one as large, and its
smallest when a mask that holds it has one as small. The range is then the same as over every mask, and the test
``DefectFit.PrunedMasksGiveTheRangeOfAllMasks`` holds it so against brute force.

After the last round, the round is refitted twice from its end, each time with a model of another seed planned
anew. The standard deviation of each count over the fit and these two refits is its seed scatter, printed beside
the count in the report and in its ``signoff/pending`` row. On a small case, the test
``DefectFit.SeedScatterAgainstTheSpreadOfSeparateRuns`` finds its root mean square over ten fits at 0.61 to 1.07
times the spread of the ten fits' counts, lowest in the longest window, because the refits start where the fit
ended.

The noise sigma is held at the case estimate rather than fitted. Fitted, it lands within 0.4 % to 1.3 % of the
drawn sigma, where the estimate is 2.6 % to 3 % high, but the recovered counts at the nominal bias then rise
further (73 of 90 within W against 83). :doc:`fit_study` gives these runs and the others that found the cause of
the misses.

Each recovered count is judged by ``n_error_over_width`` = \|N̂/N − 1\| / W, with N the true mean count and W the
resampled width at 500 devices, and the row ``mcf_n_within_width`` holds all 90 values to at most 1. A miss stands
in ``signoff/pending`` as ``mcf:n:DEVICE/BIAS/WINDOW`` with its numbers, and CI fails when that list and the run's
misses (``build/mcf/tt/fit_pending``) differ. The shift-law parameters have no bound, because no width has been
measured for them. The report puts the true and recovered laws side by side in the layout of the first document's
Table I, and ``build/mcf/tt/plots/`` holds the devices' MCF cdfs with the fitted model for every device at the nominal
bias. To see one, run ``make fit`` and open ``build/mcf/tt/plots/pfet_01v8.png``. The report's notes give each case's
noise sigma, optimizer status, replans and every bound of equation 6 that the fit reached.

In the run that ``reports/mcf_tt.md`` records, with its command and commit, 83 of the 90 recovered counts lie within
W. The 7 misses, from 1.04 to 2.06 times W, stand in ``signoff/pending``. Six of them over-count pfet_01v8_hvt and
pfet_01v8_lvt at the longer windows of the nominal or midpoint bias. :doc:`fit_study` traces them to a valley of the
distance, along which a wider lower mode of the shift law trades against more defects. On other sets of 500
devices the fit's error at 50 s scatters with a standard deviation of 1.1 to 1.4 W, shared by the windows through
their one shift law, and it leans up by 1 to 2 W with the drawn noise sigma, which the high noise estimate hides.
``todo:mcf:fit:lean`` in ``signoff/pending`` holds that lean open.

``make bench-mcf`` timed all 18 cases on one core at a median of 43.4 s (runs of 47.7, 43.4 and 40.4 s) with a peak
memory of 12 MB, against a goal of 60 s. In the clean-clone CI run of 57b96a8 under ``taskset -c 0,1``, while six
one-core runs held the other cores, the fit of all 18 cases took 636 s with a peak of 233 MB. On 8 threads it took
231 s with a peak of 606 MB while other fits shared the machine (``apex-drift fit --corner tt --jobs 8``). The seed
scatter's two refits take about a third of that time (162 s without them). Before the masks were pruned and the
scatter added, the fit took 635 s on 2 cores (clean clone of 39bc988) and peaked near 2 GB on 8 threads.
