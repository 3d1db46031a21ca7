Why the recovered counts lean
=============================

The fit of c752a95 left 7 of its 90 recovered counts outside the resampled width W, and the fit before it 10
(``doc/mcf.rst``). The misses keep their sign from window to window of a case, mostly over-counting pfet_01v8_hvt
and pfet_01v8_lvt at the nominal bias. This page gives the controlled runs that looked for the cause, on the
pfet_01v8_hvt and nfet_01v8 cases at the nominal bias, and what they changed in the fit.

Each run refits one case with ``apex-drift fit-study``, which draws the case's 500 devices again in memory, as
``apex-drift mcf`` draws them, and changes one thing at a time. Errors are signed and given over W, so +1.00 is a
count one width high. You can repeat a table with the command in its header. The generated tables are committed
beside the reports:

.. list-table::
   :header-rows: 1

   * - Table
     - Runs
   * - ``reports/fit_study_pfet_01v8_hvt_nominal.md``, ``reports/fit_study_nfet_01v8_nominal.md``
     - one model seed a run, every change below, and the summed Cramér–von Mises distance of each fit
   * - ``reports/fit_study_pfet_01v8_hvt_nominal_seeds.md``, ``reports/fit_study_nfet_01v8_nominal_seeds.md``
     - four model seeds a run, with the mean and standard deviation of each window's error
   * - ``reports/fit_study_pfet_01v8_hvt_nominal_lean.md``
     - six other sets of devices with the drawn noise sigma, and four with 6000 draws

The first four tables were written by the build of c752a95 while this page, the reports and ``signoff/pending`` were
uncommitted, which is why their header says ``-dirty``. Their distance table says that it uses the draws of the
case's seed, which holds for the two rows at the true laws only; each run's row comes from its own fit, with its
own seed's draws, as later builds say. The last table was written by the build of the next commit, whose fit
differs from c752a95's only in its seed scatter, which that table turns off.

Controlled runs
---------------

Every run but ``method`` is the fit as it stood at 89eada9 (2000 draws a window, noise sigma held at the case
estimate) with one change. The error at 50 s, where the misses were largest:

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - pfet_01v8_hvt
     - nfet_01v8
   * - ``as_is``
     - none
     - +1.75
     - −1.42
   * - ``drawn_sigma``
     - the drawn noise sigma in place of the case estimate, which is 3.05 % and 2.64 % high
     - +3.51
     - +0.37
   * - ``no_noise``
     - traces drawn without noise, and a model without noise
     - +1.44
     - −1.23
   * - ``draws_20000``
     - 20,000 draws a window in place of 2000
     - +0.61
     - −0.88
   * - ``seed_1`` to ``seed_3``
     - three other seeds of the model's draws
     - +4.47, +1.48, +1.99
     - −0.66, −0.47, −1.58
   * - ``true_activation``
     - the true equation 6 sets the activation times in every round
     - +3.63
     - −1.34
   * - ``true_shift_law``
     - the true shift law held, and only the counts fitted
     - −0.30
     - −1.26
   * - ``fitted_sigma``
     - the noise sigma fitted as an eleventh parameter
     - +2.26
     - +0.48
   * - ``two_level``
     - the shift law, cut at 5 noise sigma, also compared with the shifts of the two-level traces
     - +1.69
     - −1.35
   * - ``method``
     - the fit of c752a95 (stratified counts, seed scatter)
     - +1.34
     - −0.80
   * - ``method+data_seed_1`` to ``_6``
     - six other sets of 500 devices of the same laws
     - mean +0.19, standard deviation 1.11
     - mean −0.01, standard deviation 1.41

The runs show the following.

- Another model seed moves a count by as much as any change, up to 3 W between seeds 1 and 2 of pfet_01v8_hvt at
  50 s. A change judged on one seed says little, so the seed tables repeat the key runs with four seeds.
- The activation law is not the cause. With the true equation 6 in every round, pfet_01v8_hvt lands higher
  (+3.63 W).
- The lean lies in the shift law. With the true law held, every pfet_01v8_hvt count lies within 0.76 W. The
  summed distance at the fit's point is 0.281, and 0.301 with the true law held, where the truth itself (true law
  and counts) gives 0.73 to 0.79, within the 0.83 to 1.04 that five windows of a correct model give on average
  (1/6 a window, or 1/6 (1 + 500/2000) against 2000 draws). The distance cannot tell these points apart: a wider
  lower mode, whose smallest steps hide in the noise, trades against a higher count.
- Where the fit lands along this valley depends on the noise sigma, the draws, the devices and the seeds. The
  case estimate of the noise is 3.05 % high for pfet_01v8_hvt and 2.64 % for nfet_01v8, and it holds the counts
  down: with the drawn sigma the 50 s counts rise by 1.8 W in both cases. On the case's own devices more draws
  bring pfet_01v8_hvt down: the mean of four model seeds at 50 s falls from +3.04 W at 2000 draws to +0.98 W at
  6000, and one seed of 20,000 draws gives +0.61 W.
- Over six other sets of 500 devices (``reports/fit_study_pfet_01v8_hvt_nominal_lean.md``), pfet_01v8_hvt's
  error at 50 s has a mean of +0.19 W with the fit as it is, but +2.01 W with the drawn noise sigma, every window's
  mean positive. The fit as it is therefore carries two errors that partly cancel, an upward lean along the valley
  and a noise estimate that is too high, and its mean near 0 over sets of devices comes from that cancelling. More
  draws alone are no cure: with 6000 draws, one of four sets slid to +7.69 W at 50 s while the other three gave
  +0.26, −1.22 and −0.76 W.
- The scatter over sets of devices is large in any case: a standard deviation of 1.1 to 1.4 W at 50 s with the fit
  as it is, and up to 2.3 W with the drawn sigma. It keeps its sign across windows because the windows share one
  shift law.

Changes to the fit
------------------

What the runs support went into the fit, and the rest was measured and left out:

.. list-table::
   :header-rows: 1

   * - Change
     - Measured
     - Taken
   * - each window's counts stratified over its draws
     - 83 of 90 counts within W with the held noise estimate, against 80 before
     - yes
   * - seed scatter printed beside each count
     - two refits of the last round with models of other seeds; 0.61 to 1.07 times the spread of ten fits with
       other model seeds on a small case
     - yes
   * - noise sigma fitted
     - lands within 0.4 % to 1.3 % of the drawn sigma, but 73 of 90 counts within W (worst 6.24 W)
     - no
   * - two-level shifts compared with the shift law
     - 58 of 90 counts within W, because small steps are missing from the two-level traces
     - no
   * - 6000 draws a window
     - the four-seed standard deviation at 50 s falls from 1.19 W to 0.28 W (pfet_01v8_hvt) and from 0.47 W to
       0.19 W (nfet_01v8), but one of four other sets of devices slides to +7.69 W, at three times the fit's time
     - no

The W of the acceptance is the 95 % width of a mean count of 500 devices whose defects are counted directly, so its
standard deviation is about 0.51 W. A count recovered through the MCF also carries the shift law's scatter, and
its standard deviation over sets of devices is 1.1 to 1.4 W at 50 s, so some counts of one set of devices will lie
outside W with no fault in the fit. Each miss stands in ``signoff/pending`` with its seed scatter.

The lean itself is not fixed. An unbiased noise estimate alone would raise the misses, and more draws alone do not
stop the shift law sliding along the valley. What the runs point to is a constraint on the lower mode of the law,
which the MCF distributions cannot pin down, and the fit has none yet. ``todo:mcf:fit:lean`` in ``signoff/pending`` holds it open with these
numbers.

The fitted noise and the two-level term stay in ``FitOptions`` (``fit_noise``, ``two_level_term``) so that
``fit-study`` can repeat these runs, and the fit never sets them.
