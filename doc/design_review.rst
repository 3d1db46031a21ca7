Design review
=============

This table holds every failing case found in the design of apex-drift, with its severity, the fix and the test or
run that covers it. Cases 1 to 12 come from the review of the plan before any code was written. Cases 13 to 15 come
from a second reading of the plan and were checked with short numeric probes, as the notes below say. Cases 16 to
23 come from a review of the first landing against its requirements and the plan, with short ngspice runs of its
decks on the extracted netlists. Case 24 is a miss of the first landing that a probe of off-grid points found.
Cases 25 to 32 come from a review of the grid refinement and the unseen-point check against their requirements,
with short ngspice probes, and from a probe of the check's draw over 40 seeds. Cases 33 to 38 come from a review of
the Id-Vg tables and the mapping against their requirements, with mutations and ngspice probes. Cases 39 to 45 come
from a review of the defect traces and the MCF metric, with planted faults and event simulations. Cases 46 to 50
were found while building the fit, with single-case runs of it, and cases 51 to 56 come from a review of the fit
with probes of its model against the generator. Case 57 was found in a first try of the Yosys mapping. Cases 58 to
67 come from a review of the cells left out of the library, with a run of ``signoff`` on a library with xor2_1
removed and garbled lists fed to the pending check. Cases 68 to 70 were found while building the Yosys mapping,
with ABC run on our library and on the kit's trimmed to the five cells. Cases 71 to 79 come from a review of the
mapping, with planted view faults and a SAT miter against the RTL. Case 80 was found by a CI run. Cases 81 to 85
are the third reading of the plan (timed paths, derate and regression watch), taken from the specification's own
review. Cases 86 to 96 come from a review of the timed-path bench before it was built, with OpenSTA and whole-path
ngspice probes on the mapped adder, and cases 97 to 99 were found while building it. Cases 100 to 104 are the
fourth reading of the plan, taken from the specification's own review after a design that the bench had never run
missed the timed-path bound at e2291b1. Cases 105 to 107 were found while building the pin capacitance methods and
their single-stage checks, and cases 108 to 113 come from a review of that stage against its requirements, with
ngspice probes of its decks and planted single-line faults. Case 114 was found by timing the two further designs of
the timed-path issue before their scripts were built. Case 115 comes from a sweep of single-line faults at review,
and case 116 from a coverage build run through the tests. Cases 117 to 125 come from a review of the first derate
part against its requirements, with ngspice probes of aged cells, a ``signoff`` run at tt_aged on a scratch
project and a two-goal Makefile. Cases 126 to 129 are the fifth reading of the plan (conditional timing groups and
vector-timed paths), taken from the specification's own review. Cases 130 to 140 come from a review of the
conditional timing groups against their requirements before they were built, with OpenSTA, ``signoff``, Yosys and
the project's own table decks run on a library that held the seven groups, and case 141 from the first clean-clone
run with them. Cases 142 to 150 come from a review of the aged sigma stage against its requirements before it was
built, with ngspice probes of parametric copies of the aged inv_4 and nor3_1, OpenSTA and Yosys on edited copies of
the aged sample and NumPy on the fitted laws, and cases 151 to 153 from a review of the sigma decks' model copy,
with strace, timed loads and broken copies. Case 154 was found by drawing the validation points with other seeds.
Cases 155 to 158 come from the controlled runs of the fit in ``doc/fit_study.rst``, and cases 159 to 164 from a
review of the fit repair against its requirements, with ``fit-study`` runs and probes linked against the library.
Case 165 comes from a profile of the whole fit on one core. Case 166 was found by timing a design whose nets
are loaded towards ``max_capacitance``, and cases 167 to 175 come from a review of its repair against its
requirements, with four further designs timed on a patched copy of the written library and ngspice probes of
the matching and check decks. Case 176 was found by timing designs whose receivers drive loads of their own, and
cases 177 to 184 come from a review of its repair against its requirements, with sixteen further designs timed by
OpenSTA against ngspice on the repaired libraries and reruns of the matching decks. Case 185 was found by a Monte
Carlo of the fitted laws apart from the stored draw, and cases 186 to 191 come from a review of its repair against
its requirements, with planted errors in copies of the vectors and the aged library, a probe of 20 fresh seeds and
a copy of the build with the variance fault.
A case whose part is not built yet has its rule in the
part's row of ``signoff/pending`` and says here which stage must cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The noise sigma taken from the median of successive differences grows with defects faster than the 1 ms
       sampling period (2.3 times the true sigma at the nominal bias of Table I). In the 50 s window that moves
       the noise range by about two lower-mode steps and puts the recovered count 14 % low against a width of
       4.6 %.
     - high
     - Sigma comes from the Gaussian core of the differences, clipped at three sigmas and iterated until it
       settles. The clipping alone does not settle on the core where a defect faster than the sampling period puts
       a step in most differences, so each device is estimated on its own, starting from the lowest quarter of its
       differences, and a case takes the tenth percentile of its devices (case 46).
     - ``DefectFit.NoiseSigmaOfEveryDefaultLaw`` (worst 4.3 % on the synthetic tables). On the tt tables the
       ``mcf`` stage printed errors of -0.3 % to +3.2 %.
   * - 2
     - A length-doubled baseline cannot be caught when the patch changes code that the baseline and the watch
       share, because the watch then reruns at 0.30 um too and agrees with the rewritten baseline.
     - high
     - The fault's build writes the baseline with the patch, reverts it and rebuilds, so the watch runs at the
       true length.
     - Not built. The regression stage adds the ``baseline_length_doubled`` fault, caught by
       ``spec:regress_identical`` (``todo:fault:baseline_length_doubled``).
   * - 3
     - CI overruns 60 minutes on 2 cores once grid refinement, a model load per one-transient deck, MCF per corner
       and unrebuilt fault copies are counted (56 to 90 minutes).
     - high
     - One deck per table with a ``.control`` loop, sensitivities on the kit's 7x7 points for conducting groups
       only, small guard benches for fault copies, heavy benches that print what ``make`` wrote, and every bench
       row limited to tt.
     - The table deck loops over all 49 points in one ngspice run (``decks/arc_table.sp``). The CI time is
       measured by every CI run; the stage that characterizes all five cells redoes the time budget.
   * - 4
     - A trace generator that simulates every state change makes about 4.8e10 changes over the 18 cases, several
       CPU minutes for a 2 minute stage.
     - high
     - States are drawn only at the sampling instants with the exact flip probability, and one standardized
       noise-range table serves each window.
     - ``DefectTraces.FlipLawAgainstAnEventSimulation`` and ``make bench-mcf`` on one core. The fit's model takes
       the noise of each set of occupied defects from the extremes of normals drawn once, in place of the table.
   * - 5
     - The aged sigma bound of 5 % or 2 ps cannot fail at most points, because inv_4's sigma is 0.15 ps to 18 ps.
       A table sigma of zero or twice the truth passes, and so would a wrong symmetry group in xor2_1 or mux2i_1.
     - high
     - Validation points include the last interval of both axes, the figure \|sigma_table/sigma_direct - 1\| is
       held to 0.1 wherever sigma_direct is at least 0.2 ps, and arc classes that never exceed 2 ps are named.
     - ``aged_sigma_ratio_error`` and ``aged_sigma_error`` of the ``aged_sigma`` bench, on the delay tables for
       the ratio and on all four tables for the bound; ``CellSigma.RowsJustPastTheirBoundsAndTheWorstInBothOrders``.
   * - 6
     - A cache key without ``.spiceinit`` and the files it loads misses a new ``.osdi`` of the second kit, so the
       watch would report no change from the cache.
     - medium
     - The key covers the deck with every ``.include`` and ``.lib`` section expanded, the ``.spiceinit`` text, the
       hash of each file that it loads and the ngspice version line.
     - ``SpiceCache.ChangedModelFileMisses``, ``SpiceCache.ChangedSpiceinitMisses``,
       ``SpiceCache.RunnerHitsThenMissesAfterModelEdit`` and ``SpiceCache.SameSizeEditMisses``.
   * - 7
     - Writing refined tables under the kit's seven index values makes an 8x7 table that OpenSTA rejects, or the
       added row is dropped.
     - medium
     - Only thresholds, units, operating conditions and template names are copied from the kit. Every table
       writes its own ``index_1`` and ``index_2``.
     - ``LibertyWriter.EightBySevenTablesReadByOpenStaAndYosys`` and the ``liberty`` check of ``signoff run``.
   * - 8
     - A hand-trace error with a lone max of 0.001 nA prints about 1.5e-13 nA on a correct build, which
       ``signoff`` reads as a missing unit prefix.
     - medium
     - The figure is the hand trace's MCF itself, bounded within 0.01 nA of the hand value.
     - ``signoff`` row ``mcf_hand_trace`` passes at 9.25 nA, and the fault ``mcf_final_minus_initial`` makes it
       read 0.25 nA and fail.
   * - 9
     - Benches run once per corner and side by side from the project root, so two processes would share worker
       folders and their decks collide on a cache miss.
     - medium
     - Run folders are ``build/runs/PID-WORKER``, worker numbers are unique within a process, and every bench row
       sets ``corners = ["tt"]``.
     - ``SpiceRunner.TwoProcessesSideBySide``.
   * - 10
     - A first landing without characterization fails ``signoff`` outright, because the locked tt corner names a
       library that is missing or empty.
     - medium
     - The first landing characterizes inv_4, and tt_aged is added only with the derate.
     - The library step of ``make check`` and the ``liberty``, ``logic``, ``arcs`` and ``reference`` checks of
       ``signoff run`` on inv_4.
   * - 11
     - Sigma tables from 50 vectors in CI and from 200 in a full run differ by about 10 %, which breaks
       ``[[rebuilt]]`` against the committed aged library.
     - medium
     - Sigma tables always use the same 200 vectors through the sensitivities. Only the validation decks use 50
       in CI.
     - ``[[rebuilt]]`` on the committed aged library, which holds the sigma tables.
   * - 12
     - A start value of K of exactly 0 or 1 makes the logit infinite and the fit crash, which ``signoff`` counts as
       no catch.
     - low
     - Start values of K are clipped to 0.02 to 0.98, while K of 0 or 1 stays a legal input.
     - ``DefectFit.RecoversASmallCaseDrawnByTheGenerator`` fits a law with K = 0.
   * - 13
     - No row checks the fitted shifts that age the cells. A fit that writes every shift twice too large still
       recovers the right window counts, and the aged tables, Monte Carlo vectors and paths all use the same wrong
       law, so every row passes with twice the true ageing. A wrong N0 passes the same way.
     - high
     - A row compares the mean shift m_k in the aged netlist of nfet_01v8 and pfet_01v8_hvt with N0 times the mean
       shift of the true input law, bounded well inside a factor of 2.
     - Not built. The rule stands in ``todo:derate:fitted-shift``.
   * - 14
     - The 0.01 s window holds 10 samples. Three fast defects with equal steps are all occupied in a sample with
       probability 1/8, so 26 % of traces never show that state. The mean of max minus min is 2.47 steps against
       the 3 that the full step sum assumes, 18 % low, while W at a mean count of 3 and 500 devices is about 7 %.
       More devices do not help.
     - high
     - The fit's model takes the max minus min of simulated occupancy and noise at the window's sampling
       instants, with the generator's activation and dwell rules, in place of the full step sum.
     - ``DefectFit.ThreeFastEqualDefectsInTenSamples`` (2.47 steps within 0.05) and the fit's model, which is this
       range.
   * - 15
     - In CI, sigma_direct comes from the first 50 vectors and sigma_table from all 200. For normal data their
       ratio scatters by about 8.7 %, so a perfect table misses the 10 % bound at about one point in four, and a
       table that is 15 % wrong can pass where the noise cancels.
     - high
     - For the comparison only, the table sigma is recomputed from the stored sensitivities with the same first S
       vectors as the direct runs. The library keeps its 200-vector tables and both bounds stay.
     - ``CellSigma.SameVectorsCarryNoSamplingNoise``; ``aged_sigma_ratio_error`` in CI at S = 50.

   * - 16
     - The plan's table deck takes both edges from one transient, so the second edge starts from wherever the first
       left the cell. In a stacked cell the inner nodes still drift after the output settles. On nor3_1 (A, with B
       and C low, 10 ps and 0.5 fF) cell_rise was 126.3 ps after the ×4 settling allowance and 137.2 ps from the
       DC state, 8 % short, while the output's own settle check passed.
     - high
     - Each edge is its own transient that starts from the DC state of its input level, in the same ``.control``
       loop, so the model load is still paid once per table.
     - ``decks/arc_table.sp`` and the ``arcs`` check of ``signoff run`` on inv_4. A run of all five cells through
       this deck, outside CI and not committed, passed ``arcs`` on 156 of 156 items.
   * - 17
     - The step limit was a fixed share of the stop time, so the one retry also coarsened the step. On inv_4, 28 of
       49 delays moved past the watch's 0.1 % or 0.05 ps between the first run and the retry, by up to 3.8 ps,
       purely from the step.
     - high
     - The step limit comes from the edge's own time scale, which the retry leaves alone. Only the stop time
       stretches.
     - ``CellTable.RetryScaleLeavesNumbersAlone``.
   * - 18
     - The settling allowance (100 ps and 24 ns/pF) was fitted to inv_4. nor3_1, mux2i_1, xor2_1 and a21oi_2
       missed it at some or all points and would retry every time, doubling their cost.
     - medium
     - The truth deck measures each vector's small-signal output resistance with a 1 uA test current (0.35 kohm to
       12.4 kohm over the five cells), and the allowance is 24 time constants of the weaker output level, on the
       load and on 5 fF of the cell's own.
     - ``CellTruth.SettleAllowanceFromOutputResistance`` and ``CellTruth.LevelsJustInsideAndPastTheRailLimits``.
       The run of all five cells outside CI needed no retry.
   * - 19
     - The cache key cannot read the second kit's ``.spiceinit``. Its ``osdi`` line is quoted and holds
       ``$PDK_ROOT``, its models are found through ``sourcepath``, and ngspice looks in the run folder and the
       source path before the including file's folder, where the key looks in the other order.
     - medium
     - Not built. The key must strip quotes, expand variables, read ``sourcepath`` and follow ngspice's search
       order, tested on the kit's own ``.spiceinit``.
     - Not built. The rule stands in ``todo:sg13g2``.
   * - 20
     - Supply and well names are sky130's (VPWR, VGND, VPB, VNB), so an sg13g2 cell reads as having three outputs.
       Sizes with a suffix (``w=740.00n``) were read as plain micrometres.
     - medium
     - Sizes now honour their suffix. The supply names must come from the kit.
     - Suffixes: ``src/cell/netlist.cpp``. Supply names are not built; the rule stands in ``todo:sg13g2``.
   * - 21
     - A retried result was cached under the short deck's key with no record of the retry, so later runs reported
       no retry, and a change of the retry factor would have kept the old results.
     - low
     - The entry keeps its retry count, a hit adds it to the run's count, and the key holds the retry rule.
     - ``SpiceRunner.LateCrossingSucceedsOnRetry``.
   * - 22
     - A list with one value makes ``compose`` build a scalar, which the table deck cannot index.
     - low
     - The deck composes a leading 0 before its points and skips it. A grid file still needs two rising values on
       each axis.
     - ``CellTable.GridFileMustExistNameItsCellAndRise``. The refinement and the unseen-point check run decks of
       one point.
   * - 23
     - The memo of expanded model files is keyed on inode, size and the modification and change times. A kernel with
       a coarse change time could keep a stale entry for a same-size edit made within one tick, inside one process.
     - low
     - None yet. On this machine 2,000 same-size writes all changed the signature.
     - ``SpiceCache.SameSizeEditMisses`` on this machine only.

   * - 24
     - On the kit's 7x7 axes, inv_4's ``cell_fall`` bends between 0.2823 ns and 0.6507 ns of input transition and
       between 6.6 fF and 15.6 fF of load. A probe of 48 random points found three that missed 5 % or 2 ps, the
       worst at 0.444 ns and 11.61 fF by 1.40 times the bound. ``signoff``'s ``arcs`` check passed, because it
       simulates one point between grid points per table and that point lay elsewhere.
     - high
     - ``apex-drift grid`` refines each cell's axes until bilinear interpolation is within 2.5 % or 1 ps of every
       simulated midpoint and cell centre (inv_4 now has 13 by 15 points). The ``fresh_unseen`` bench checks the
       written tables at points that no step simulated, with the three probe points added to inv_4's, and CI
       fails when its row ``fresh_unseen_error`` misses.
     - ``UnseenCheck.KitAxesMissAndTheWorstIsNamed`` finds 1.42 times the bound at 0.444 ns and 11.61 fF on the kit's
       axes. ``signoff`` row ``fresh_unseen_error`` on the refined grid.

   * - 25
     - The unseen-point check drew 12 points an arc group. With its fixed seed it passed inv_4 on the kit's 7x7
       axes at 0.946, although 41 of 804 comparisons of a dense 200-point run on that library miss (worst 2.97).
       Only the three probe points caught the miss.
     - high
     - 48 points an arc group as a Latin hypercube in log transition and log load, one point in each of 48
       strata of each axis, and one more in the last interval of both axes.
     - ``UnseenCheck.KitAxesMissAndTheWorstIsNamed`` finds 1.96 times the bound from the drawn points alone.
       A probe of 40 seeds on the kit-axes library, listed below.
   * - 26
     - ``apex-drift unseen`` exited 0 on a miss, so ``make library`` passed and ``make samples`` could copy a
       failing library. Only the ``signoff`` row gated it, and a pending row could have held that row open.
     - medium
     - ``make library`` runs the check with ``--gate``, which exits 1 on a miss. ``tests/check_pending.sh``
       fails CI when ``signoff/pending`` holds a row for an accuracy gate (the kit median, unseen points, timed
       paths).
     - ``CliBadInput.UnseenGateExitsOneOnAMiss``, ``CliBadInput.AccuracyGateMayNotStandPending``.
   * - 27
     - ``characterize`` fell back to the kit's axes when a cell had no grid file, so a new cell could land
       unrefined. The check took its refinement records from the grid file without asking whether the library
       was built on it.
     - medium
     - A cell with no grid file stops ``characterize`` with exit 2 unless ``--kit-axes`` is given. The grid file
       must name its cell, and the check refuses a library whose tables are not on the file's axes.
     - ``CellTable.GridFileMustExistNameItsCellAndRise``, ``GridRefine.GridRecordNeedsRoundsAndTestedPoints``,
       ``UnseenCheck.KitAxesMissAndTheWorstIsNamed``.
   * - 28
     - The side-state choice of the new point code had no test in both orders, and the table form that the test
       covered was no longer called.
     - low
     - The table form is gone. The point form is tested in every order of three states, with the slowest state
       holding the smallest transition.
     - ``CellLogic.SlowestSideStateInBothOrders``.
   * - 29
     - The transition follows the side state with the largest delay. On a21oi_2's B1 arc, at the kit's 49 points,
       the fall delays of the three states differ by about 0.2 ps while their fall transitions differ by up to
       45 % (7.1 ps against 10.3 ps at 10 ps and 0.5 fF). A swap of the slowest state between grid points would
       step the transition table, and refinement would stop at its cap.
     - low
     - The grid refinement of a21oi_2 converged in 3 rounds (13 x 12). A probe of its B1 decks on that grid, a short
       program that is not committed, found the same side state slowest at all 156 points for both edges, with
       the fall delays as little as 0.18 ps apart.
     - ``signoff`` row ``fresh_unseen_error`` (B1 at 0.340 of the bound, the slowest state taken per point from
       direct runs of all three) and ``signoff`` check ``arcs``.
   * - 30
     - Refinement compares midpoints and cell centres only, so an error that changes sign inside an interval
       could pass it.
     - low
     - The unseen-point check samples inside the intervals. A dense run of 400 points on inv_4's refined
       library gave a worst of 0.402.
     - ``signoff`` row ``fresh_unseen_error``.
   * - 31
     - Pin charge was taken at the middle row of whatever grid was in use, so refinement moved it from 0.122 ns to
       0.282 ns.
     - low
     - The charge is taken at the transition of the grid nearest the kit's middle index value.
     - ``signoff`` check ``arcs`` (pin capacitance within a factor of 1.35).
   * - 32
     - The runner's output redirect opens the log without truncation. A deck run again under the same name in the
       same folder with a shorter log kept the old log's tail, and its stale measures were read and cached as the
       new run's. A probe of 40 seeds in one process gave worst errors up to 190 times the bound where clean runs
       gave 2.5.
     - high
     - The runner removes the old log before each run.
     - ``SpiceRunner.ShorterLogLeavesNoStaleLines``.

   * - 33
     - The guard could not see a wrong device size, \|Vds\|, nominal \|Vgs\| or polarity, because the table and the
       direct runs read them from the same place. With nfet_01v8 at W = 0.42, pfet_01v8_lvt at L = 0.5 and
       \|Vds\| = 0.9 V, every guard figure stayed under 4e-5 %.
     - high
     - A unit test holds the six devices and their deck fields to literal values, and one table point of an nfet and
       a pfet is compared with an operating point of a deck with literal sizes. The report takes its wording from
       the constants.
     - ``DeviceIdvg.SixDevicesAndTheirSweeps``, ``DeviceIdvg.TablePointAgainstALiteralDeck``.
   * - 34
     - A table from another temperature or other ngspice options passed the guard: tables made at 27 C gave at most
       0.78 % at 25 C. The folder is named by the corner alone.
     - medium
     - Each table records its corner, temperature, model entry, options, \|Vds\|, step and size, and is refused under
       other settings. The guard also compares the table's own \|Id\| with a plain operating point.
     - ``DeviceIdvg.MissingOrGarbledTableFileFails``, ``signoff`` row ``mcf_id_vs_direct``.
   * - 35
     - A table with a dropped row or 20 mV steps was read and used, and passed the guard at 0.15 %.
     - medium
     - The reader requires every 1 mV point from 0 to the nominal \|Vgs\|.
     - ``DeviceIdvg.MissingOrGarbledTableFileFails``.
   * - 36
     - Id at each bias and gm at Vdd in the report were never compared with a simulation, and gm at Vdd depends on
       the end slope of the interpolation.
     - low
     - The guard compares \|Id\| at every bias and gm at the nominal bias too.
     - ``signoff`` rows ``mcf_id_vs_direct`` and ``mcf_gm_vs_direct``.
   * - 37
     - The limit tests tried 126 C and 1.9 V only, not values just past the limits, and never showed that the limits
       themselves are accepted.
     - low
     - The tests try -40.001 C, 125.001 C and 1.801 V, and run at -40 C, 125 C and 1.8 V.
     - ``CliBadInput.UnknownDeviceAndBiasAboveNominal``.
   * - 38
     - A run of some devices rewrote the report with those devices alone, beside tables from an older run.
     - low
     - Only a run of all six writes the report. The recorded conditions cover the mixed settings.
     - ``CliBadInput.UnknownDeviceAndBiasAboveNominal``.

   * - 39
     - Nothing checked the noise sigma, the activation law or the equation 4 gap. A doubled noise and an activation
       time of e^x instead of 10^x passed every test.
     - medium
     - Unit tests hold the noise to 0.2 gm 10^μl, the mean MCF of 11 noise-only samples to 3.173 sigma, the
       drawn active counts to equation 6 over 4,000 devices, and a single fast defect's gap to 0.
     - ``DefectTraces.NoiseActiveCountAndGapByHand``.
   * - 40
     - The README said that the gap comes from windows too short to see every defect in both states. With the
       noise set to 0 the gaps fell from as low as -59 nA to between 0 and +2.7 nA, so the noise range makes most
       of it.
     - medium
     - The report splits the gap into a defect part, from the trace without noise, and a noise part, and the README
       says which dominates.
     - ``build/mcf/tt/report.md`` of ``make check``.
   * - 41
     - The shift-law guard drew from and compared with the same case-file entry, so a wrong value in the file or
       its reader could not show.
     - medium
     - The guard's reference cdf takes the default law's constants. A unit test holds all 18 entries to Table I and
       to those constants.
     - ``DefectCases.DefaultsHoldTableOneAndTheDefaultLaw``, ``signoff`` row ``mcf_amplitude_law``.
   * - 42
     - The 0.01 s window spans 11 samples, not the 10 that the plan's probe used (2.54 steps for three fast equal
       defects, not 2.47).
     - low
     - The README and the report state w / dt + 1 samples. The fit's model uses the same count.
     - The fit's model takes w / dt + 1 instants, as the generator does. ``DefectFit.ThreeFastEqualDefectsInTenSamples``
       checks the model's range over 10 instants.
   * - 43
     - An instance's later defects drew their state changes from the stream of its shifts, so a change of the
       window list changed every defect after the first.
     - low
     - Each defect's changes come from a stream of its own.
     - ``DefectTraces.DefectsDoNotDependOnTheWindows``.
   * - 44
     - The flip-law test covered one activation time only.
     - low
     - Activation on a sample, before the first sample with a dwell far below the sampling period, and past the
       trace are tested too.
     - ``DefectTraces.FlipLawAtTheEdgesOfActivation``.
   * - 45
     - An input error inside a case's thread exited 1, not 2.
     - low
     - The worker keeps the kind of error.
     - Not covered by a test: every input error of a case is raised before the threads start today.

   * - 46
     - Clipping at three sigmas, iterated from the median of the absolute differences, settled at up to 24 times the
       drawn sigma on single devices (45 nA against 1.86 nA for pfet_01v8 at nominal), because a fast defect's
       steps fill about half the differences and form a core of their own. Half the devices at nominal carry such a
       defect, so the median over devices fails too.
     - high
     - Each device's iteration starts from the lowest quarter of its absolute differences, and the case takes the
       tenth percentile over its devices, which all share the noise.
     - ``DefectFit.NoiseSigmaOfEveryDefaultLaw``.

   * - 47
     - Eigen's numerical Jacobian steps each parameter by a share of its value. The model moves in jumps of single
       draws, so a log count near zero saw no change at all and stayed at its start value (0.929 at 1 s for
       pfet_01v8 at nominal, against a true 3.48).
     - high
     - The Jacobian is a forward difference with fixed steps: 0.05 in a log count, 0.2 in logit K and 0.03 in the
       other parameters.
     - ``DefectFit.RecoversASmallCaseDrawnByTheGenerator``.
   * - 48
     - Occupancy masks over all 32 slots of a draw ran into thousands of masks wherever fast defects sat in slots that
       the count never includes, and one round of one case took 8 minutes.
     - medium
     - A draw keeps the slots that twice the round's count could include (at most 24).
     - ``make bench-fit``.
   * - 49
     - Equation 6 fitted without bounds to counts that grow slowly over the windows gave N0 = 6e6 and μN = 59, and the
       activation times drawn from it put most model defects below the sampling period.
     - medium
     - N0 is held between the largest count and 100 times it, μN within three decades of the windows and σN between
       0.3 and 5.
     - The fit's report gives the recovered equation 6 of every case.
   * - 50
     - With 1000 draws a window the fit stopped at counts 7 % to 25 % off on some cases (pfet_01v8_hvt at its
       midpoint, 6.43 against 5.13 at 50 s, after 3 and after 5 rounds alike), while 2000 draws brought pfet_01v8
       at nominal within 1 % to 3 % of every true count.
     - medium
     - The model takes 2000 draws a window, against the plan's 20,000, to keep the fit within the CI budget.
     - ``signoff`` row ``mcf_n_within_width``; its misses stand in ``signoff/pending``.

   * - 51
     - Start values from the two levels of whole 50 s traces were mostly merged levels of several defects or upper-mode
       steps (μl started at -2.58 against -3.29 for nfet_01v8 at nominal), the start counts came out about four
       times low, and the fit stopped near them with the law bent to make up (K 0.95, σl 0.4).
     - high
     - Two levels are read from the first second of each trace. A round whose counts outgrow their planned slots is
       planned again. The report gives each round's optimizer status.
     - ``signoff`` row ``mcf_n_within_width``: 80 of 90 counts within W, against 65 before.
   * - 52
     - Even from the true values the 50 s counts land 5 % to 8 % off. With 1000 draws another model seed moved them by
       3 %, and the case noise estimate, 2.6 % high, moves them by 3.7 %.
     - medium
     - 2000 draws, with each window's counts stratified. Each count's seed scatter (two refits of the last round
       with models of other seeds) is printed beside it. The noise sigma stays the case estimate: fitted, it lands
       within 1.3 % of the drawn sigma but the nominal counts lean further up (case 156). The controlled runs of
       ``doc/fit_study.rst`` find the misses to be the scatter of one set of devices along a valley of the
       distance (case 158), on top of a lean that the high noise estimate partly cancels (case 159).
     - ``DefectFit.SeedScatterAgainstTheSpreadOfSeparateRuns``, ``DefectFit.FittedNoiseSigmaOnTheGenerator``; the
       remaining misses stand in ``signoff/pending``.
   * - 53
     - The 50 s window held 12,595 masks a draw on average, and the run peaked at 6.6 GB on 8 threads.
     - medium
     - Slots bounded by half again the count, not twice it, and the noise extremes kept in single precision; the run
       peaked at 1.9 GB. A draw now keeps only the masks that can set its range (a high is dropped when a mask
       within it is as high, a low when a mask that holds it is as low), and the fit of all 18 cases peaked at
       386 MB on 8 threads and 150 MB on 2.
     - ``DefectFit.PrunedMasksGiveTheRangeOfAllMasks`` (the same range as every mask over 2000 draws, ties in both
       orders, a high just above kept); ``doc/mcf.rst`` gives the run.
   * - 54
     - Clamps and bounds were silent: the optimizer's status, equation 6 at a bound of μN (4.699 in four of six
       near-threshold cases, where the truth is 4.14), the slot cap.
     - medium
     - The report's notes give every round's status, replans and each bound of equation 6 that was reached
       (σN at 0.3 or 5, μN three decades outside the windows, N0 at the largest count or 100 times it).
     - ``DefectFit.BoundsOfEquationSixAreNoted`` (each bound at and just inside it),
       ``DefectFit.ForcedBoundStandsInTheReport`` (``apex-drift fit`` on counts that fall with the window).
   * - 55
     - The recovery test allowed 25 %, wider than the bench's worst miss, and its K = 0 check held only 0 <= K <= 1.
       The three-defect test runs the model without its planning and noise.
     - medium
     - The recovery test allows 15 %. The planned model at the true laws is held to 1000 generator devices by a
       two-sample Kolmogorov–Smirnov test at 0.001 in every window, and 30 % more defects must fail it.
     - ``DefectFit.RecoversASmallCaseDrawnByTheGenerator``, ``DefectFit.PlannedModelMatchesTheGenerator``.
   * - 56
     - ``fit`` writes ``build/mcf/fit.csv`` with no corner in its path, and ``mcf-figures`` checks only the header and
       the row count of it, not its rows against the case file or its age against the samples.
     - low
     - ``mcf-figures`` takes every case and window of the case file exactly once and refuses a fit older than the
       samples. The fit's files are written under ``build/mcf/CORNER/`` beside the samples that they come from.
     - ``CliBadInput.McfFiguresMatchTheFitToTheCaseFile``, whose files stand in ``build/mcf/tt/``;
       ``DefectFit.MissingOrGarbledFitInputFails``.

   * - 57
     - A refined table kept the kit's template ``del_1_7_7`` while its own index held 13 values, and ABC's Liberty
       reader asserts on that (``Scl_LibertyScanTable``), so Yosys's ``abc -liberty`` stopped with status 6.
       OpenSTA and Yosys's ``read_liberty`` accepted it.
     - medium
     - Every refined size gets a template of its own in the kit's style (``del_1_13_15``), with placeholder indexes
       as the kit writes them. Mapping an adder onto the five cells then crashed ABC with status 11 (case 68).
     - ``CellTable.RefinedGridsGetTemplatesOfTheirSize`` reads the sample with ABC.
   * - 58
     - A cell left out of the library could never get through CI. The ``[[rebuilt]]`` sample still held five cells,
       and after ``make samples`` two unit tests that counted five cells in the sample failed.
     - high
     - The sample tests read the cells that the sample holds. A cell of the five that the sample lacks must stand
       in ``signoff/pending`` as ``apex-drift:liberty:CELL/tt/present``, or its test fails.
     - ``FiveCells/SampleArcGroups.HoldsExactlyTheGroupsOfTheTruthDeck`` (one case a cell) and
       ``CellTable.RefinedGridsGetTemplatesOfTheirSize``.
   * - 59
     - The pending check read only the rows that matched its pattern, so a garbled list of cells left out (a colon
       after the key, NUL bytes) compared as empty on both sides and passed.
     - medium
     - A non-blank line of a written list that is not a row of its kind fails, for the fit's misses as well.
     - ``CliBadInput.AccuracyGateMayNotStandPending``.
   * - 60
     - The per-cell kit median was judged only inside ``characterize``. ``--keep-all`` wrote all cells and an empty
       list, and a cell at 12 % beside four at 5 % would pass ``signoff``, whose bound is on the whole library.
     - medium
     - ``--keep-all`` writes no list, so the pending check fails for want of it. ``apex-drift kit-report --gate``
       recomputes every written cell's median from ``signoff``'s per-entry CSV and fails CI on one over 10 %.
     - ``KitError.CellThatMissesIsLeftOutOfTheLibrary`` and ``KitReport.CellsOverTheBoundInBothOrders``.
   * - 61
     - A failed ``characterize`` left the last run's library and list in place, so a later check in the same tree
       judged stale files that agreed with each other. A run where every cell missed wrote no list.
     - medium
     - The library, its list and its candidate are removed before the cells are characterized. When every cell
       misses, the list is written with every row and the command exits 1.
     - ``KitError.CellThatMissesIsLeftOutOfTheLibrary`` (inv_4 alone on the kit's axes).
   * - 62
     - One list ``build/lib/left_out`` served every corner, so an aged run would overwrite the tt rows.
     - low
     - The list is named after its library (``build/lib/tt_025C_1v80.left_out``).
     - ``KitError.CellThatMissesIsLeftOutOfTheLibrary``.
   * - 63
     - The pending check compared keys alone, so a row kept an old error after the build measured a new one.
     - low
     - Rows are compared whole, with white space collapsed.
     - ``CliBadInput.AccuracyGateMayNotStandPending``.
   * - 64
     - The boundary test used 9.99 % and 10.01 %, so it could not tell "below 10 %" from "at most 10 %".
     - low
     - A case whose median is exactly 10 % in floating point (own 11, 22, 33, 44 against 10, 20, 30, 40) must be
       written.
     - ``KitError.KitMedianOfExactlyTheBoundIsWritten``.
   * - 65
     - Two kit arcs of one pin and sense were resolved silently to the last one.
     - low
     - A second match is an input error.
     - ``KitError.ArcOfTheSameSenseInBothOrders``.
   * - 66
     - ``characterize`` booked the transients of its unseen-point judgement as table transients, which would skew
       the CI time table.
     - low
     - The two counts are printed and reported apart.
     - The ``characterize:`` lines of ``make check``.
   * - 67
     - The README still said that every cell passes and did not describe how a cell is left out.
     - low
     - The sign-off section describes the rule, the list and ``--keep-all``.
     - Reading of the README.
   * - 68
     - ABC's ``&nf`` mapper crashed (status 11) mapping an adder onto the five cells, and on the kit's Liberty
       trimmed to the same cells too. It needs a buffer and a two-input NAND or NOR, and no ABC mapper ties pins
       of a wider cell. With a buffer alone it asserted in ``Nf_ManCutMatch``, and the classic ``map`` stopped
       for want of an AND2 or NAND2 equivalent.
     - high
     - ABC reads a copy of the written library with two views of its cells, a two-input NOR or NAND from a NOR3,
       A21OI or MUX2I with two pins tied and a buffer from two inv_4. ``techmap`` expands each view back into its
       cells, so the netlist and OpenSTA see the written library alone. Only one two-input view is offered,
       because with the MUX2I view beside the NOR3 one ABC built the adder from tied MUX2I cells.
     - ``make paths`` and ``paths-test`` cases ``whole_library``, ``inverter_only``, ``inverter_and_nor3``,
       ``inverter_and_a21oi`` and ``inverter_and_mux2i``. The departure stands in ``signoff/pending`` as
       ``todo:paths:abc-views``.
   * - 69
     - With ``TERM`` unset, as under ``env -i`` in CI, Yosys's ABC co-process hung for good once ``TMPDIR`` was
       36 characters or longer.
     - medium
     - The driver gives Yosys a fresh ``TMPDIR`` from ``mktemp -d /tmp/paths.XXXXXX`` and stops each tool after
       ``PATHS_TIMEOUT`` (300 s), which fails the step.
     - ``paths-test`` cases ``clean_environment`` (``env -i`` with no ``TERM``) and ``sta_timeout``.
   * - 70
     - Yosys caches a Liberty file converted for ABC under ``TMPDIR``, keyed on its path and a one-second
       modification time, so a library rewritten at the same path within a second could be served stale.
     - low
     - The fresh ``TMPDIR`` of every run holds no earlier cache.
     - ``paths-test`` case ``rewritten_library`` maps the five cells into one output folder, rewrites the same
       file with inv_4 and nor3_1 alone at once, maps it into the same folder, and must use those two cells only
       with no "using cached" line. The hazard itself was shown apart, with one shared ``TMPDIR`` and the
       rewritten file dated 5 s back: Yosys used the cached library and ``check -assert`` failed.
   * - 71
     - Nothing checked the logic of the mapped netlist. A view tying a21oi_2's A2 to B1, or a NOR3 view whose
       function was a NAND, mapped wrong logic and passed with a clean report.
     - high
     - Yosys proves the mapped netlist equivalent to the RTL (``miter -equiv``, ``sat -prove-asserts``) with the
       cells modelled from the written library, and a failed or missing proof fails the step.
     - ``paths-test`` cases ``mis_tied_view`` and ``nand_as_nor_view`` must fail; ``inverter_and_a21oi`` and
       ``inverter_and_mux2i`` must prove.
   * - 72
     - ABC does not map onto the written library alone, and the pending row said only that the mapping runs.
     - medium
     - The departure has a row of its own, ``todo:paths:abc-views``, and the README says how OpenSTA times a tied
       cell. ABC given the views as a second file failed on two-cell libraries.
     - ``signoff/pending``.
   * - 73
     - The report listed only the cells that the library holds, so a cell left out vanished from it.
     - medium
     - The report lists all five cells, marks one that the library lacks, and counts the instances with tied
       pins.
     - ``paths-test`` cases ``without_xor2`` and ``tied_pins_counted``.
   * - 74
     - ``paths-test`` copied the built library, so a cell rightly left out made its cases fail, and it checked an
       instance count that an ABC upgrade would change.
     - medium
     - The cases copy the committed sample, and they check the cells used and the proof, not counts.
     - ``make paths-test``.
   * - 75
     - The cache case ran its two passes into different output folders, whose paths could never share a cache
       entry, so it passed with the hazard of case 70 put back.
     - medium
     - Both passes go to one folder, the first must succeed, and the second log must hold no "using cached" line.
     - ``paths-test`` case ``rewritten_library``.
   * - 76
     - Most failure paths had no test: a tool warning, a time-out, no path, no slack, a missing ``yosys`` or
       ``yosys-abc``, a missing design file.
     - medium
     - Stub tools first on ``PATH`` and a settable ``PATHS_TIMEOUT`` give each its own case.
     - ``paths-test`` cases ``sta_warning``, ``sta_timeout``, ``sta_without_slack``, ``sta_no_paths``,
       ``yosys_warning``, ``missing_yosys``, ``missing_yosys_abc`` and ``missing_design_file``.
   * - 77
     - ``missing_sta`` cut ``PATH`` to ``/usr/bin:/bin`` and would fail wherever ``sta`` lies there.
     - low
     - The tool cases build a ``PATH`` of links to every tool that the driver needs, less the one under test.
     - ``paths-test`` cases ``missing_sta``, ``missing_yosys`` and ``missing_yosys_abc``.
   * - 78
     - The driver removed its output folder whole after changing to the project root, so ``paths.sh X.lib
       build/lib`` deleted the library it was given.
     - low
     - Arguments are made absolute first, and an output folder that is or holds the library, the cases or the
       project root is refused.
     - ``paths-test`` cases ``relative_arguments``, ``output_holds_library``, ``output_is_library_file``,
       ``output_holds_cases``, ``output_is_repository_root`` and ``output_holds_repository``.
   * - 79
     - The log scan matched "warning" or "error" anywhere, so a folder name holding the word failed a good run,
       and a failed run showed the tool's lines only in the log file. ``views.awk`` wrote a library with no header
       from a file with no closing brace.
     - low
     - The scan matches lines that begin with the tool's message word, and each offending line is printed after
       ``paths:``. ``views.awk`` refuses an empty file, a file with no cell and an unclosed cell or library.
     - ``paths-test`` cases ``error_in_folder_name``, ``malformed_library``, ``views_without_cells`` and
       ``views_without_closing_brace``.
   * - 80
     - A rename in ``src/device/idvg.cpp`` left the planted fault ``idvg_at_vdd`` unable to apply, which only the
       ``faults`` check of ``signoff`` found, after the fit, as a ``SIGNOFF FAIL``.
     - medium
     - The patch is taken again from the tree as it stands, and a unit test dry-runs every patch of
       ``tests/faults/`` and checks its first words.
     - ``CliBadInput.EveryPlantedFaultStillApplies``.

   * - 81
     - The CI table said 44 minutes on 2 cores, but the measured steps already took 28 (the fit 13.1 alone), a
       whole-path transient takes 5 to 9 s on one core and a five-cell watch 2.1 minutes a pass. Summed from
       measured rates, CI would reach 57 to 67 minutes on 2 cores.
     - high
     - The CI table comes from ``doc/ci_time.rst``. One vector a path is simulated, the watch stores 9 points a
       table, the fit may not get slower, and each stage has a 2-core allotment (timed paths 2, aged library 9,
       sigma 8, watch 3 minutes).
     - Timed paths: the ``timed paths`` row of ``doc/ci_time.rst``, measured under ``taskset -c 0,1``. Aged
       library: 482 s on 2 cores (derate step 422 s, aged timed paths 52 s, ``signoff`` 8 s) in a clean clone
       of cd5a091, within its 9 minutes (``doc/ci_time.rst``). Sigma: measured under ``taskset -c 0,1`` in
       ``doc/ci_time.rst``, over its 8 minutes (``ci:time:sigma`` in ``signoff/pending``). Fit: 376 s on 2 cores
       with the fit of c752a95, against 635 s before (``doc/mcf.rst``, ``doc/ci_time.rst``). The watch is not built
       and measures itself when it lands (``todo:regress``).
   * - 82
     - Both sigma rows compared the direct sigma with a sigma recomputed in memory from the sensitivities, so a
       writer that swapped ``ocv_sigma_cell_rise`` and ``ocv_sigma_cell_fall`` (13.0 ps against 3.0 ps on inv_4 at
       1.075 ns and 0.369 pF) passed both rows and ``[[rebuilt]]``.
     - high
     - The table sigma is read back from the written library and scaled by sigma_S/sigma_200 from the
       sensitivities.
     - The planted swap ``tests/faults/sigma_rise_fall_swapped.patch``, caught by ``aged_sigma_ratio_error``;
       ``sigma-figures`` also compares every written value with the stored files.
   * - 83
     - The fitted-over-true ratio of N0 times the mean shift spans 0.877 to 1.258 over six devices that share one
       true law, so one row within 0.8 to 1.25 lies inside the fit's own scatter and would fail after a refit with
       no fault present.
     - medium
     - Two rows: the netlist's shifts against the fitted law within 1 %, and the fitted law against the true law
       within 0.67 to 1.5, which still catches a factor of 2. The bench prints every transistor's and every
       device's ratio under its row, so no choice of one worst value can hide another past a bound.
     - ``derate_netlist_shift_ratio`` and ``derate_fitted_shift_ratio`` of ``signoff run``, with the planted
       doubling ``tests/faults/aged_shift_doubled.patch`` caught by the first.
       ``CellAged.FiguresPrintEveryRatioUnderItsRow``.
   * - 84
     - ``signoff`` copies the project with its build, so a print-only watch bench in the copy of the
       length-doubled fault reported the clean run's 0 and the fault went uncaught.
     - medium
     - The fault's build ends by running the watch target, which depends on the baseline file.
     - Not built. The rule stands in ``todo:fault:baseline_length_doubled``.
   * - 85
     - The fitted laws had three names in the plan and the issues, so a later move would leave the derate reading
       a stale file or none.
     - medium
     - One name, ``build/mcf/tt/fit_laws.csv``. The fit writes ``fit.csv``, ``fit_laws.csv`` and ``fit_pending``,
       and the MCF stage ``width.csv``, under ``build/mcf/CORNER/``, and ``mcf-figures``, the derate and the
       pending check read them there.
     - ``CellAged.FiguresPrintEveryRatioUnderItsRow`` (a missing ``build/mcf/tt/fit_laws.csv`` is named),
       ``CliBadInput.McfFiguresNeedTheirFile``; a clean-clone run of ``make check``.
   * - 86
     - OpenSTA's worst path of an output edge is often false on the mapped adder. a[0] and b[0] reach ``_24_``
       through A2 and through B1, so no vector holds B1, and 9 of the 12 worst paths (among them the worst,
       a[0] fall to parity rise at 1.5394 ns) are false. The gate would rest on 3 paths, two of them 2 stages long.
     - high
     - STA reports every path of each output edge (``-endpoint_path_count 5000``), the longest that a vector
       sensitizes is timed, and the longer ones are named as false. Fewer than ``min_paths`` (8) timed paths fail
       the run.
     - ``make timed-paths``: 12 paths timed, both edges at all six outputs, 37 longer paths named false.
       ``PathsSensitize.ThreeGatesByHand``.
   * - 87
     - The vector decides the figure. a[0] fall to carry_out fall (9 stages, STA 1.0775 ns) gives 1.0374 ns in
       ngspice with a[1..3] = 1 and b[1..3] = 0, and 0.9662 ns (11.5 %) with a[1..3] = 0 and b[1..3] = 1, because
       a21oi_2's B1 rise takes 136.8, 115.1 or 96.3 ps by side state. The rule had no tie rule, no bit order, and
       compared tied pins too.
     - high
     - The vector with every stage in its table's side state is preferred, then the most stages; ties go to the
       lowest vector, bit k being the k-th input bit in declaration order with each bus from bit 0. Tied pins are
       left out of the comparison.
     - ``PathsSensitize.TableStateDecidesBetweenVectors`` (both input orders) and
       ``PathsSensitize.TiedPinSwitchesWithThePath``. ``make timed-paths`` chose a[1..3] = 1, b[1..3] = 0 for
       this path and timed it at 3.86 %.
   * - 88
     - ``write_verilog`` ends the mapped adder with ``assign { carry[4], carry[0] } = { carry_out, carry_in }``,
       which a reader that refuses assigns, or follows only two-net ones, cannot read.
     - high
     - Assigns alias nets bit by bit, concatenations included, to a port name where there is one.
     - ``PathsDesign.ReadsPortsInstancesAndAliases`` and every ``make timed-paths`` run.
   * - 89
     - The design read the load from ``(net)`` lines, which carry no numbers, and did not list every line form of
       OpenSTA 3.1.0's report.
     - medium
     - The load is the Cap of the driving pin's line. The reader knows the header, clock, external delay,
       input port, cell pin, output port, required, arrival and slack lines, and ``No paths found.``; any other
       line fails with its line number, and each line's time must be the last time plus its delay.
     - ``StaReport.ReadsEveryPathOfThreeGates`` and ``StaReport.MissingEmptyOrGarbledReportFails``.
   * - 90
     - OpenSTA carries the worst slew of every arc into a pin, and pin capacitance is the largest of the side
       states, so STA is slow on stages behind an xor2_1 or a tied pin, and a 20 % to 80 % slew that moves the
       figure is not visible.
     - medium
     - Each stage's ngspice slew is printed beside STA's.
     - The per-stage tables of ``reports/paths_tt.md``. ``PathsSta.ArrivalRecomputedFromTheWrittenTables``
       requires the path's own arc to be no slower than STA's slew.
   * - 91
     - Paths through a tied pin are never timed on the adder, and the tied nor3_1 stage is far off on one edge:
       with B and C rising together at 0.1 ns and 5 fF it falls in 46.3 ps where STA's B arc says 71.0 ps.
     - medium
     - The report counts the timed stages that enter through a tied pin (none on the adder). A one-cell design
       times the tied path, and its miss stands pending as ``paths:tied_nor``.
     - ``PathsSpice.TiedNorPathStandsPendingWhenItMisses`` (53.2 % through B, rising input).
   * - 92
     - The adder has no port-to-port path through inv_4 alone, so the one-stage comparison with the table deck
       had nothing to run on.
     - medium
     - ``tests/cases/paths/one_stage.v`` holds one inv_4.
     - ``PathsSpice.OneStagePathAgainstTheTableDeck`` (137.07 against 137.06 ps, and 246.34 against 246.33 ps).
   * - 93
     - A last crossing still returns a number when the stop time cuts the final edge off after a glitch, and a
       miswired subcircuit port would still give crossings.
     - low
     - Every path net's first sample must hold the level that the vector gives before the edge and its last
       sample the level after, within 2 % of the supply. The endpoint must reach 98 % or 2 % of its rail, or the
       deck is run again four times as long.
     - ``PathsSpice.StopTooShortIsRetriedOrFails``.
   * - 94
     - A whole-path transient takes 7.2 s on an idle core at a 1 ps step, and up to 12 s with two runs side by
       side. Without ``num_threads=1`` two parallel runs took 65 s each.
     - low
     - The step is at most 2 ps (the ramp over 50), the stop time is twice STA's arrival with the ramp and
       200 ps, and the runner's ``.spiceinit`` keeps one thread a run.
     - The ``timed paths`` row of ``doc/ci_time.rst``.
   * - 95
     - Four digits leave a load in pF with two significant figures, so the recomputed arrival is 0.05 % to
       0.16 % off, and the check reads the same tables as STA, so it catches a misread edge or number but not a
       wrong table.
     - low
     - The report is read at six digits. A wrong table is the business of ``fresh_unseen_error`` and the
       ``arcs`` check of ``signoff``.
     - ``PathsSta.ArrivalRecomputedFromTheWrittenTables``, which also requires swapped tables and twice the
       delay to miss by more than 1 %.
   * - 96
     - The specification's plan simulates up to 16 sensitizing vectors drawn with a fixed seed and keeps the
       slowest, while the issue simulates one vector chosen by rule.
     - low
     - The bench follows the issue: one whole-path transient a path, because each takes 5 to 9 s on one core.
     - The README's "Timed paths" section. The shared architecture now describes the rule that is built, so the
       pending row ``doc:architecture:timed-paths`` was removed when the locked ``timed_path_error`` was adopted.
   * - 97
     - ``meas tran ... find v(net) at=$&tstop`` fails as out of interval when the last time point falls a
       rounding short of the stop time, so a good deck failed after its retry.
     - medium
     - The first and last levels are the first and last samples of each vector.
     - ``PathsSpice.OneStagePathAgainstTheTableDeck``.
   * - 98
     - 1.1 ns against 1.0 ns gives 10.000000000000009 %, so a path exactly at the bound failed in double
       precision while the figure prints as 10.0000.
     - low
     - The bound is judged on the figure rounded to 1e-4 %, as it is printed.
     - ``PathsBound.TenPercentPassesAndJustOverFails``.
   * - 99
     - ``-unique_paths_to_endpoint`` keeps one path of a pin sequence, so a sensitizable path that shares its pins
       with a longer false one of other edges was never reported (a[0] fall to sum[1] rise).
     - medium
     - The option is not used; every path is reported.
     - ``make timed-paths`` times a[0] fall to sum[1] rise.
   * - 100
     - A pin charge taken over the input ramp to its end still holds the Miller charge. At the kit's middle slew
       (0.1225 ns, a 0.204 ns ramp) a nor3_1 output has settled 0.102 ns after the input's 50 % point, before the
       ramp ends, so such a rise capacitance equals the charge over the whole swing.
     - high
     - The window runs per edge from the start of the input ramp to the input's 50 % point, as CCS's first
       receiver capacitance does, over half the supply. It is taken at the kit's middle input transition with
       the output on the grid's lightest load, and a pin keeps its largest side state.
     - ``PinCapacitance.WindowOfInv4MatchesAHandIntegration`` integrates the pin current that the same inv_4
       deck prints and gets 8.861 fF rise and 7.528 fF fall, where the deck gives 8.863 fF and 7.529 fF. The
       swapped edge and the window to the ramp's end (9.59 fF and 9.50 fF) both miss by more than 1 %.
       ``PinCapacitance.PlainCapacitorGivesTwoFemtofaradsByEachMethod`` gives 2 fF within 1 % on a made-up cell.
   * - 101
     - When the capacitance method is chosen by ``paths.error_pct`` on the designs that the same row judges, a
       combination can pass at 9.8 % while a design that the bench never ran stays over 10 %.
     - high
     - The method is fixed first on single-stage checks, and the charge over the whole swing stays only as a
       reference column. inv_4 and nor3_1, each through A, drive every pin state of the five cells at 0.0531 ns
       and 0.2823 ns, with the pin's own output on the grid's lightest load and on the kit's middle load. Their
       50 % delay into the pin is compared with their delay into each method's written capacitor, and the
       method with the smaller worst error in size is written. Delay matching uses a21oi_2 through A1, which is
       neither check driver, so that no check repeats a matching run. In the clean-clone CI run of 542350a,
       whose library report is ``reports/library_tt.md``, the worst errors were +7.0 % for delay matching, +7.7 % for the window
       and +13.0 % for the whole swing, so delay matching is written. Both worst cases are xor2_1's B in the
       side state whose load is the smaller (case 107), so the margin of 0.7 % between the two comes from the
       largest-state rule more than from the methods. The timed paths were regenerated afterwards, and the
       adder's worst path went from 3.51 % to 3.23 % (``reports/paths_tt.md``). The review times a design that
       the project does not hold.
     - The single-stage check table of ``reports/library_tt.md``, rewritten by every ``make library``.
       ``PinCapacitance.ChecksKeepEachEdgeAndMethodInItsColumn`` plants distinct rise and fall values per
       method on the 2 fF cell, and ``PinCapacitance.SampleWritesTheBalancedCapacitorOfEachEdge`` compares the
       sample's inv_4 A with a second matching run balanced by hand.
   * - 102
     - One path is timed per output edge, so a mux tree with one output gives at most two timed paths, and all
       the evidence on mux2i_1 would rest on them.
     - medium
     - Each design has at least four outputs and ``min_paths`` of 8.
     - Not built. The rule stands in ``todo:paths:designs``.
   * - 103
     - The aged timing of the first derate part names only the adder, and three designs at about 35 s each on 2
       cores exceed the 2-minute allotment of the timed paths.
     - medium
     - The path bench times every design with every library that it is given, so the aged library times all
       three. The timed paths are allotted 3 minutes on 2 cores, and the aged paths fall inside the derate's 9.
     - Not built. The rule stands in ``todo:paths:designs`` and ``todo:derate:aged``, and the step is measured
       under ``taskset -c 0,1`` into ``doc/ci_time.rst`` when it lands.
   * - 104
     - The changed lock fails ``signoff``'s lock check on every CI run until it is adopted. With constant-tied
       views, four mapping-driver cases fail, because three require a cell with tied pins and one plants an
       edit that no longer matches.
     - high
     - The lock is adopted with the project's own ``timed_path_error`` row dropped in the same commit. The views
       tie each spare pin to its constant (nor3_1 C = 0, a21oi_2 A2 = 1, mux2i_1 A0 = 0), the three cases
       require a cell with a constant pin, and ``mis_tied_view`` plants nor3_1 C = 1. Pin capacitance and the
       three designs follow as separate stages.
     - ``signoff lock`` and the ``lock`` check of every ``signoff run``. In ``make paths-test``:
       ``inverter_and_nor3``, ``inverter_and_a21oi``, ``inverter_and_mux2i``, ``mis_tied_view``,
       ``unchanged_edit``, the three ``view_*`` cases, which prove each expanded view on its four input vectors,
       and ``view_with_wrong_constant``. ``PathsSpice.ConstantPinsTieToTheRails`` checks the deck text.

   * - 105
     - ngspice replaces ``{$&k}`` in ``let`` and ``meas`` but not in an ``if`` condition, so a bisection that
       compared ``cap_{$&k} - input`` in the condition read a vector that does not exist and failed every step.
     - low
     - The delay is put into a vector by ``let`` first, and the condition compares that vector.
     - The matching deck now sweeps its capacitors in one transient and no longer bisects;
       ``PinCapacitance.MatchingScalesTheCapacitorByTheCopies`` runs it.
   * - 106
     - ngspice refuses to index a vector of length 1, so the matching deck of inv_4, whose pin has one side
       state, failed.
     - low
     - Every vector of the matching deck has one spare element.
     - ``PinCapacitance.PlainCapacitorGivesTwoFemtofaradsByEachMethod`` matches a cell with one pin state.
   * - 107
     - One value per edge cannot serve every driver, nor every side state. A slower edge lets more Miller
       charge in before its 50 % point. nor3_1 at 0.0531 ns into inv_4's A rising is 6.6 % fast against the pin
       with the matched 8.985 fF, and 7.4 % fast with the window's 8.863 fF. xor2_1's B is 7.0 % slow in the
       side state whose load is the smaller, because the larger state is written.
     - medium
     - No scalar serves every edge. The written value is balanced over side states and counts of copies (case
       166), a receiver model with two capacitances, as CCS has, would carry more, and the check table and the
       timed paths give the effect.
     - The single-stage check table of ``reports/library_tt.md``.
   * - 108
     - Swapping the rise and fall window in the step that turns a table point into capacitance passed every
       test and ``signoff``, because the hand integration only compared the deck with itself and ``signoff``
       judges the mean.
     - high
     - The step is ``state_capacitance``, tested with unequal charges on both edges, and the sample's inv_4 A
       is compared per edge with a second matching run.
     - ``PinCapacitance.EachEdgeTakesItsOwnCharge`` and
       ``PinCapacitance.SampleWritesTheBalancedCapacitorOfEachEdge``, which misses by over 16 % with the edges
       swapped.
   * - 109
     - The first checks favoured delay matching. nor3_1 was both the matching driver and a check driver, so half
       of matching's rows repeated the matching run, and every check put the pin's output on the lightest load,
       where the Miller charge is largest. A probe with the output on 6.2 fF gave inv_4's A a worst error of
       2.85 % for the window against 6.75 % for matching.
     - medium
     - Matching uses a21oi_2 through A1, and every check also runs with the output on the kit's middle load.
       Each worst error is printed with its sign, driver, transition, edge, state and load.
     - The single-stage check table of ``reports/library_tt.md``.
   * - 110
     - The window depends strongly on the input transition at which it is taken. inv_4's A rising gives 7.16 fF
       at 0.01 ns, 8.86 fF at 0.1225 ns and 11.01 fF at 1.5 ns, and nothing showed it.
     - medium
     - The report gives every pin's window at the kit's first, middle and last transitions from the table
       decks, at no extra cost. Matching is taken at the same middle transition.
     - The window table of ``reports/library_tt.md``.
   * - 111
     - Matching's interpolation could run the wrong way (``share`` replaced by ``1 - share``) and pass, because
       the test put the target halfway and the 2 fF test allows 1 % against a last bracket of 0.54 %.
     - low
     - The target is put a quarter of the way up the last bracket's delays.
     - ``PinCapacitance.MatchingInterpolatesInLogCapacitance``.
   * - 112
     - Matching fell back to the bracket's middle when its end delays did not rise, hid a target outside the
       last bracket by clamping, and never checked that the last bracket was the first one halved the set
       number of times. A check did not require positive delays into the capacitors.
     - low
     - Each of these is a ``RunError`` naming the pin. The sweep that replaced the bisection refuses delays that
       do not rise with the capacitor, a target outside its ends and a garbled count of copies.
     - ``PinCapacitance.MatchingInterpolatesInLogCapacitance`` feeds a case just past each limit.
   * - 113
     - A time step limit of a fifteenth of the input transition moved check delays by up to 2 % against one of
       a three-hundredth (mux2i_1 at 0.2823 ns), which is larger than the margin between the methods.
     - low
     - The check deck limits the step to a fortieth of the transition, which stays within 0.25 % of a
       three-hundredth on the inv_4 and mux2i_1 decks. The heavy checks, whose edges are slower, limit it to a
       tenth. On the inv_4 and nor3_1 decks the report's worst rows moved by at most 0.04 % against a fortieth,
       but the review found up to 0.74 % on other rows of nor3_1's heavy deck (case 174).
     - A rerun of those two decks at both limits, and of the heavy decks at a tenth and a fortieth.

   * - 114
     - A design of mostly nor3_1 and a21oi_2 misses the timed-path bound for reasons of the method, not of the
       tables. ``tests/cases/paths/seg7_decoder.v`` (20 nor3_1, 3 a21oi_2, 7 inv_4) at 0.4 ns and 2 fF, on the
       library of 542350a, times digit[1] rise to segments[6] fall at 0.5122 ns in STA against 0.4549 ns in
       ngspice (12.60 %), under the path's only sensitizing vector. OpenSTA carries into ``_51_``'s B1 the
       0.1096 ns slew of ``_50_``'s arc from B, whose net holds under that vector, where the path's own arc
       from C gives 0.0517 ns. The path recomputed from the written tables with its own slews gives 0.4889 ns
       (7.48 %). Most of the rest is ``_51_`` (a21oi_2 B1 rising), whose table holds the slowest side state
       (A1 = 1, A2 = 0) at 0.1423 ns, where the vector's state takes 0.1006 ns in ngspice.
       ``tests/cases/paths/rotate4.v`` (10 mux2i_1, 1 xor2_1) at 0.04 ns and 15 fF times all 8 paths within
       3.32 %.
     - high
     - Each path is to be timed under the vector that ngspice simulates: with its own slews (the arcs from nets
       that hold under the vector disabled in OpenSTA, or the path recomputed from the tables), and with one
       timing group per side state under ``when``, so that the vector's state is timed. This changes the
       library's structure and what the STA figure means, so it needs its own design and review before the
       three designs can be gated.
     - Not built. The rule and the figures stand in ``todo:paths:designs``.

   * - 115
     - A random sweep of single-line faults in ``src/`` (12 faults, two fixed seeds, each judged by a whole
       ``make check`` on a copy of 151a087) left four that nothing caught. Three were missing tests: a sample row
       of a window that the case file lacks read past the list in ``read_fit_input``, Liberty's implicit AND
       before a parenthesis or a negation was never parsed, and the characterization's deck count was never
       compared. The fourth, ``: 0.0`` changed to ``: 2`` for ``y11`` in ``Table2::lookup``
       (``src/liberty/table.cpp``), changes nothing. ``y11`` is weighted by ``d1 * d2``, and the fraction of an
       axis of one point is 0, so the corner value that the change sets is always multiplied by 0.
     - medium
     - A test for each of the three. The fourth cannot be caught by any test, because the changed line has no
       effect on any result.
     - ``DefectFit.SampleRowOfAnUnknownWindowIsRefused``, ``CellLogic.ImplicitAndBeforeAParenthesisOrANegation``
       and the deck count in ``UnseenCheck.KitAxesMissAndTheWorstIsNamed``.

   * - 116
     - Most bad-input branches were never reached by a test. A build with gcc's ``--coverage`` (not in CI), run
       through the unit tests and the CLI tests at 29a9ce9, reached 106 of the 228 ``throw InputError`` sites
       in ``src/``: cell 23 of 34, cli 10 of 24, common 17 of 32, defect 12 of 35, device 9 of 12, liberty 10
       of 29, paths 20 of 50 and spice 5 of 12. A settings path that named a folder was read as an empty table.
     - medium
     - A test reaches every site of the stage readers with a missing, garbled or out-of-range input and checks
       its message, with a case just inside and just past each bound. ``parse_toml_file`` refuses a folder. The
       same build at 13f8908 reached 190 of 229 sites: cell 33 of 34, cli 23 of 24, common 32 of 33, defect 35
       of 35, device 11 of 12, liberty 29 of 29, paths 20 of 50 and spice 7 of 12. The sites left unreached
       are these. Thirty in ``src/paths/`` check the mapped netlist and its paths in the timed-path bench,
       which reads what Yosys writes; they are left for the timed-path repair. ``logic.cpp`` (a side state
       without a value) and ``idvg.cpp`` (columns of unequal length) guard states that their callers cannot
       build from a file. Two rethrow an input error from a pool worker (``cli/common.cpp``,
       ``spice/runner.cpp``). The toml++ catch and ``expand.cpp``'s failed ``stat`` are for read failures that
       the library and the preceding existence check already turn into other errors. ``runner.cpp`` also
       refuses ngspice missing from the ``PATH`` and two malformed jobs that only the bench's own code builds.
       The readers that pick a worst, least or greatest value (``slowest``, ``worst_entry``, ``worst_path``,
       ``largest_over_states``, ``worst_check`` and the kit error's worst entry) already had unequal values in
       both orders.
     - ``tests/unit/readers_test.cpp`` (13 tests), ``CliBadInput.McfFiguresRefuseGarbledWidthAndFitFiles`` and
       ``CliBadInput.CommandArgumentsMustBeWhole``.
   * - 117
     - ``make derate`` was to depend on ``fit`` and the library, which are phony, so the derate step of
       ``make check`` would have drawn the MCF traces and run the whole fit again (786 s on 2 cores), and so would
       ``make samples``.
     - high
     - ``derate`` and ``aged-netlists`` depend on the binary alone, and ``apex-drift derate`` fails with a message
       naming ``build/mcf/tt/fit_laws.csv`` when the fit has not run.
     - ``CellAged.FiguresPrintEveryRatioUnderItsRow`` (the missing law file is named); the derate step of a
       clean-clone ``make check``.
   * - 118
     - The fault's build ``make build/bin/apex-drift aged-netlists`` runs its goals in parallel under the
       Makefile's ``--jobs``. A probe with a two-goal Makefile ran the second goal on the old file, so an
       ``aged-netlists`` target that did not depend on the binary would write clean netlists with the clean binary
       in ``signoff``'s copy, and the doubled shift would go uncaught.
     - high
     - ``aged-netlists`` depends on ``build/bin/apex-drift``.
     - The ``aged_shift_doubled`` fault of ``signoff run``, caught by ``derate_netlist_shift_ratio`` at 2.
   * - 119
     - The change from fresh to aged lies mostly inside the 5 % or 2 ps bound, so neither ``signoff``'s arcs
       check nor the aged unseen-point gate can tell the aged library from a wrong one. A probe on a scratch
       project with the fresh tables under the aged name failed 4 of 120 delay and slew items at tt_aged, each
       at most 2 points past 5 %, and a library made on netlists of half the shift failed none. A stale library
       is easy to get, because ``make aged-netlists`` after a new fit rewrites the netlists and not the library.
     - high
     - The aged library's header names the SHA-256 of each aged netlist that it was characterized from, and
       ``unseen --aged`` (the ``aged_unseen`` bench) and ``paths --with-aged`` refuse a library whose netlists
       have changed since. ``derate-figures`` does not, because the doubled-shift fault rewrites the netlists in
       ``signoff``'s copy and its row must see the doubled values rather than a refusal. The derate report also gives, at the unseen points that both checks draw, the change of
       the aged table over the change of the direct runs where the latter is at least 2 ps. That figure has no
       bound in the specification, so it is reported and gates nothing. A writer that put fresh tables into the
       aged library from the aged netlists of the same run would still pass every gate and show in that figure
       only.
     - ``CellAged.LibraryMustComeFromTheNetlistsNow``, ``CellAged.ChangeRatiosAtSharedPoints``; the change
       figure of ``reports/derate_tt.md``.
   * - 120
     - Both shift rows took the law through the same reader and the same moments, so a wrong row of the fit's
       file (another bias, or the true law) gave fitted ratios of 0.877 to 1.204, and the count active by 50 s in
       place of N0 gave 0.672 and 0.693. All of these pass 0.67 to 1.5, and the netlist row stays at 1.
     - medium
     - A test takes the law from six rows whose N0 differ and requires the recovered nominal one, and the
       moments are checked against a hand calculation of the case file's pfet law to 1e-8 relative.
     - ``CellAged.LawOfTheRecoveredNominalRow``, ``CellAged.MomentsOfOneLawByHand``.
   * - 121
     - The read-back trusted the aged netlist alone. A writer that dropped a transistor, hung a source from the
       wrong net, or gave a pfet source the sign of an nfet's would pass the netlist row, because the library is
       characterized from the same netlist.
     - medium
     - The read-back walks the extracted netlist. Every transistor must stand in the aged netlist with the same
       terminals, model and sizes, with its gate on a node of its own that exactly one source drives from the
       extracted gate net, and the shift is signed by the device type. Any miss reads 0, with its reason, and
       so does a transistor that only the aged netlist holds.
     - ``CellAged.ShiftsReadBackFromTheWrittenNetlist`` (seven broken netlists and a doubled source).
   * - 122
     - The aged library pays for its 4,786 table transients and its 1,868 unseen-point transients, which the
       fresh library takes from the unit tests' cache, so the 9-minute 2-core allotment was at risk, with no room
       left for aged grid refinement in CI.
     - medium
     - Measured under ``taskset -c 0,1`` and entered in ``doc/ci_time.rst``. Aged grids are checked offline
       with ``apex-drift grid CELL --check --aged``, never in CI.
     - The derate table of ``doc/ci_time.rst``: 482 s on 2 cores in a clean clone of cd5a091.
   * - 123
     - The aged corner used the fresh grids, and nothing applied the grid rule (half the bound, 2.5 % or 1 ps,
       between points) to the aged tables.
     - medium
     - ``apex-drift grid CELL --check --aged`` simulates the test points of a committed grid on the aged
       netlists and compares them with the rule, with no refinement. A cell that misses gets its own aged grid
       by the same command under the same rule.
     - ``apex-drift grid CELL --check --aged --corner tt`` on each cell's committed grid, run once outside CI on
       the aged netlists of this part: 0 misses in all five, worst 0.837 (inv_4), 0.938 (nor3_1), 0.865
       (a21oi_2), 0.901 (mux2i_1) and 0.984 (xor2_1) times the rule's bound, 17,094 transients. So the aged
       corner keeps the fresh grid files.
   * - 124
     - A cell left out of the aged library broke two steps. The pending check read only the fresh list of cells
       left out, and an ``aged_unseen_error`` row in ``signoff/pending`` would have turned the gate's miss into
       SIGNOFF OPEN. The timed paths of a design mapped onto the fresh library would have failed in OpenSTA's
       link with no clear message.
     - medium
     - ``tests/check_pending.sh`` reads the fresh and the aged lists together and refuses an ``aged_unseen``
       row. ``paths --with-aged`` names the cell that the aged library lacks before it times anything.
     - ``CliBadInput.AccuracyGateMayNotStandPending``, ``CellAged.PathsNameACellThatTheAgedLibraryLacks``.
   * - 125
     - ``unseen`` wrote its CSV and report section beside its library, so the aged check would have overwritten
       ``build/lib/unseen.csv`` and the Unseen section of ``build/lib/report.md``, and the row bounds of the
       two shift rows were never tested, so a typo in them would pass every test.
     - low
     - The aged check writes ``build/derate/unseen.csv`` and the Unseen section of ``build/derate/library.md``.
       A test reads both shift rows from ``signoff/apex-drift.toml`` and requires 0.989 and 1.011 outside the
       first and 0.991 and 1.009 inside, and 0.66 and 1.51 outside the second and 0.68 and 1.49 inside.
     - ``CellAged.ShiftRowsOfTheConfigurationSeparateTheCases``, which reads the rows from
       ``signoff/apex-drift.limits.toml`` since the lock holds them.
   * - 126
     - Case analysis removes held arcs from OpenSTA 3.1's path search but not from its slew merging. A nor3_1
       behind a net held at 0 keeps the held arc's 0.4141 ns output slew where its own arc gives 0.3797 ns, and
       a21oi_2 B1 under case analysis takes its state's group for delay but hands on the slowest state's slew.
     - high
     - Every timing edge that OpenSTA marks disabled by a constant is also disabled with ``sta::disable_edge``.
       Open: the vector-timed figure is not built yet and stands in ``signoff/pending`` under
       ``todo:paths:designs``.
     - Not built. The vector-timed paths add a two-stage test that fails when the second stage sees the slowest
       state's slew or a held arc's slew.
   * - 127
     - NLDM delay can fall with input slew at light loads, so the graph-based figure can lie below the
       vector-timed one, and a bound of one by the other would fail on a good library.
     - medium
     - The graph-based figure gets no bound. The library instead requires the default group to be at least
       every conditional group's ``cell_rise`` and ``cell_fall`` at every point, and ``characterize`` refuses a
       cell where it is not. Transitions are not held to it, because the default keeps the slowest state's own
       transition.
     - ``CellLogic.DefaultGroupAtLeastEveryConditionalGroupInBothOrders`` (above, equal and below at one point,
       each table, both orders); ``CellLogic.TimingGroupValuesFromTheSameRunsInBothOrders``.
   * - 128
     - The CI table left the conditional groups out of the later stages (about 1,400, 750 to 1,300 and 480 more
       transients), the derate step had grown since its last 2-core figure, and CI reached about 58 minutes on
       2 cores.
     - medium
     - Conditional groups take their tables from the default group's decks. Their unseen points add
       686 transients to each library. The whole run of a clean clone was measured under ``taskset -c 0,1`` and
       ``doc/ci_time.rst`` rebuilt from it.
     - ``doc/ci_time.rst``, from the clean clone named there.
   * - 129
     - A side net that pulses under a path's vector passes the static hold rule, and case analysis would time it
       as a constant even if the pulse overlapped the path's edge.
     - low
     - The path deck checks that every side input of every path stage stays within 10 % of its rail from the
       start's 50 % point to the endpoint's crossing. Open with the vector-timed paths (``todo:paths:designs``).
     - Not built. The vector-timed paths add a path test with a side pulse that overlaps the edge.
   * - 130
     - ``signoff``'s reference CSV names a conditional group ``B1-Y@!A1&!A2``, so the kit-error reader, which
       split the name at the dash, failed ``make kit-report`` with "no timing group 1 from B1 to Y@!A1&!A2".
       ``signoff`` also drops the spaces of a ``when``.
     - high
     - The reader splits off ``@WHEN`` and matches the group whose condition holds for the same input vectors,
       however it is spelt. The arc classes of the report carry the condition.
     - ``KitReport.ConditionalEntriesTakeTheGroupOfTheirCondition``; ``make kit-report`` in ``make check``.
   * - 131
     - The committed mux2i_1 grid failed the grid rule once each state was judged on its own: A0 when
       ``A1&!S`` missed 4 test points, worst 1.18 times the rule's bound (``cell_fall`` at 0.8629 ns and
       4.22 fF), and A1 when ``A0&S`` 3. a21oi_2 passed at 0.994.
     - medium
     - The refinement and ``grid --check`` compare every conditional group as an arc group of its own, and
       mux2i_1 was refined again: 12 x 12 in 3 rounds, 6,348 transients, worst 0.956 of the rule's bound.
     - ``apex-drift grid CELL --check`` on a21oi_2 (0 misses, worst 0.994) and mux2i_1 (the refined grid file
       records its last round).
   * - 132
     - Without case analysis OpenSTA hands on the largest transition of every group of an arc, not the default
       group's own. On mux2i_1 A0 and A1 a faster state's transition lies above the default's by up to 49.7 %
       (43.5 ps). In mux2i_1 driving inv_4 the inv_4 delay grew 5.6 %. The adder holds no mux2i_1 and its
       arrival stayed 1.4845 ns.
     - medium
     - The default keeps the slowest state's own transition, which ``signoff`` judges against that state. The
       library report gives each conditional group's largest transition over the default's, and the user guide
       says that graph-based timing takes the largest transition of every group. The vector-timed paths
       disable the other groups.
     - The conditional section of ``reports/library_tt.md``. rotate4 is timed with both libraries by the
       vector-timed paths (``todo:paths:designs``).
   * - 133
     - ``[[rebuilt]]`` fails until the committed samples carry the conditional groups, and the OpenSTA test of
       the groups reads the sample.
     - medium
     - Both samples are written again by ``make samples`` in the same change.
     - ``signoff``'s rebuilt check; ``LibertyWhenSta.CaseAnalysisPicksEachStateGroup``.
   * - 134
     - a21oi_2 B1 when ``A1&!A2`` is the slowest state at all 156 points on both edges, so its group and the
       default share every table. A miss at the conditional group's own unseen points is a miss of the written
       default tables, yet dropping only the conditional group would leave the default written and ungated.
     - medium
     - A conditional entry whose table value equals the default group's at its point counts against the cell's
       default tables, so such a miss leaves the cell out.
     - ``KitError.ConditionalGroupJustPastItsBoundIsLeftOutAlone`` (the shared and the unshared miss).
   * - 135
     - A conditional group dropped from the written library would pass ``unseen --gate`` and the
       ``fresh_unseen`` bench unnoticed, and so would one lost by a writer fault.
     - medium
     - ``unseen`` lists every conditional group of the truth deck that the library lacks and fails unless the
       library's list of groups left out names it.
     - ``UnseenCheck.MissingConditionalGroupMustBeListed``.
   * - 136
     - ``tests/check_pending.sh`` refused every line of a list of cells left out that was not a cell row, so an
       ``arc:`` row would have failed the pending step. No group misses today, so CI never ran that path.
     - medium
     - The pending check takes ``arc:CELL/CORNER/PIN/SENSE/WHEN`` rows from both libraries' lists and holds them
       equal to ``signoff/pending``.
     - ``CliBadInput.ConditionalGroupLeftOutMustStandPending``.
   * - 137
     - ``arc_changes`` paired fresh and aged groups by their place among groups of one kind, so a group dropped
       from one library only would pair the later groups with the wrong state.
     - medium
     - Groups pair by output, related pin, sense and ``when``. A conditional group that one library lacks has no
       row, and the derate report names it.
     - ``CellAged.ConditionalGroupsPairByTheirCondition``.
   * - 138
     - OpenSTA takes the largest of every group whose ``when`` holds, with no warning. With ``!A1&!A2`` and
       ``!A1`` on one arc, A1 = 0 and A2 = 0 gave 0.13556 ns for 0.11861 ns. A ``when`` that names the related
       pin is never selected, yet its slew is merged.
     - low
     - The reader refuses two groups of one output and related pin whose conditions share an input vector, and
       a ``when`` that depends on its related pin.
     - ``LibertyCondition.GarbledOrRepeatedConditionFailsWithItsLine``.
   * - 139
     - Mapping the adder onto the aged library into ``build/paths`` would remove the fresh mapping, whose report is
       committed as ``reports/paths_tt.md``.
     - low
     - ``make paths-aged`` maps into ``build/paths/aged`` and adds its section to the fresh mapping's report,
       which then names both libraries.
     - The paths-aged step of ``make check``.
   * - 140
     - The added unseen points (7 groups, 49 points, 2 edges, 2 libraries, 1,372 transients) and the 56 more
       ``signoff`` arc items leave little of the 2 minutes allotted on 2 cores.
     - low
     - Measured under ``taskset -c 0,1`` in a clean clone and entered in ``doc/ci_time.rst``.
     - ``doc/ci_time.rst``.
   * - 141
     - OpenSTA reports a path once for each timing group that a stage may take, so with the conditional groups
       the adder's queries returned 7,074 repeats of paths already seen. The clean-clone run of a148f76 listed 754
       false paths where 31 are distinct, and a query that reached the 5,000 paths that ``sta/paths.tcl`` asks for
       could cut a distinct path that no repeat stands in for. Found in the timed-path report of that run.
     - low
     - The path bench sets aside a path whose start, pins and edges repeat an earlier one (the first, longest,
       is kept), gives the count of repeats in its report, and fails when a query reaches the count.
     - ``PathsSta.RepeatsThroughAnotherTimingGroupAreSetAside``, ``PathsSta.QueryThatReachesTheCountIsNamed``.
   * - 142
     - At the table decks' time step (``span/500``) a 5 mV step of a transition is mostly crossing error. On inv_4
       A fall_transition at 1.5 ns and 0.563 pF the nfet group moved it by 325 fs against 605 fs converged, so the
       linear sigma was 0.179 ps against 0.326 ps, and a direct Monte Carlo at the same step agreed with the wrong
       table. Delays moved within 2.2 %.
     - high
     - The sensitivity decks take ``span/1000`` (within 13 % of the converged step of that transition and 1 % of a
       delay's) and the direct runs that judge them ``span/2000``. Both stop each transient once the output
       settles, which leaves every measure as it was and pays for most of the finer step.
     - ``CellSigma.DirectSigmaOfTenSamplesBySecondDeck`` against plain decks at ``tstop/4000``, within 1 %.
   * - 143
     - No figure checks the variance of the shift vectors, and every transistor of the five cells has s = 1, so a
       draw that dropped the 1/s scale or the Poisson count would pass both sigma rows, which read the same file.
     - high
     - The draw is tested at s = 0.5, 1 and 2 against N0·E[ΔVth] and N0·E[ΔVth²]/s, and its share of no defect
       against e^(−N0·s). The written sigma is the law's closed form, held to a fresh draw (case 185), and the
       closed form to a draw at s = 2. A planted fault that drops 1/s is not built.
     - ``CellSigma.VectorsFollowTheCountAndShiftLaws``, ``CellSigma.LawSigmaByHandAndAgainstALargeDraw``; the
       fault stands open in ``todo:sigma:review``.
   * - 144
     - ``echo $&value`` prints 6 digits, so a delay near a nanosecond changes in steps of 10 fs, as large as some
       5 mV steps (nor3_1 X3 rise read 20 fs against 10 fs converged).
     - low
     - The sigma decks print every value with ``print`` under ``numdgt=12``. ``meas`` itself keeps 7 significant
       digits, so a nanosecond delay now moves in steps of 1 fs.
     - The sensitivities file (for example 2.846851000000e-10 s).
   * - 145
     - Grouping on the aged netlist would see every gate on its own ``aged_gate_Xn`` node and make inv_4 eight
       groups. The held-off groups and the division by the member count were probed and found sound (0 ± 1 fs from
       nor3_1's held nfets, and inv_4's four members within 1.2 % of one member).
     - low
     - Groups are taken from the extracted netlist.
     - ``CellSigma.SymmetryGroupsAndTheGroupsThatConduct`` (2, 6, 8, 10 and 10 groups); the derate report's
       left-out table (under 0.01 % in every cell at bc757f6 plus this change).
   * - 146
     - ``early_and_late`` gives one sigma to both tails of a skewed sum of a few defects (skewness 0.50 over inv_4's
       four pfets), so mean + 3σ falls about 12 ps short of the late 99.865 % point at inv_4's slowest corner.
     - medium
     - The caveat is stated in ``doc/derate.rst``. Moment tables (``ocv_std_dev``, ``ocv_mean_shift``,
       ``ocv_skewness``) are not written.
     - Open in ``todo:sigma:review``.
   * - 147
     - OpenSTA 3.1 drops a sigma group with a misspelt ``sigma_type``, or one placed at pin level, with no warning,
       so reading the library with no warning does not show that the tables are used.
     - medium
     - The reader refuses a sigma table without ``sigma_type : "early_and_late"``, and a test reads the written
       sigma back through OpenSTA's POCV arrival variance and 3-sigma slews. A conditional group is not read back
       so.
     - ``LibertyWriter.SigmaTablesReadByOpenStaAndBackInTheirSlots`` (both arrival sigmas and both slews equal the
       written tables' lookups to 1e-6).
   * - 148
     - The default group takes the state that is slowest at the means, and a21oi_2 B1's cell_fall leads the next
       state by only 0.17 to 0.5 ps at small points, so the late tail of another state can be larger. The table and
       the direct runs share the rule, so validation cannot test it.
     - medium
     - Each conditional group is judged on its own state. Choosing the state by mean + 3σ is not built.
     - ``CellSigma.DefaultGroupTakesTheSlowestStateOfEachEdge``; the rule stands open in
       ``todo:sigma:review``.
   * - 149
     - The scaling by sigma_S/sigma_200 cannot see a writer that writes the 50-vector sigma (about 9 % off) or a
       zero table where sigma_direct stays under 0.2 ps, and bilinear interpolation across a sign change of a
       transition's sensitivity gives 0.41 ps against 0.03 ps on inv_4 within the 2 ps floor.
     - medium
     - ``sigma-figures`` compares every written value with sigma_200 from the stored files, to 1e-6, and ``make
       derate`` fails on a difference. Transition sigma is bounded by ``aged_sigma_error`` alone and its ratio is
       printed, because on the kit's axes it missed by up to 0.37 where sigma is 0.3 to 0.9 ps. The sigma grid
       gains points by the grid rule (case 154).
     - The written-value comparison of ``sigma-figures``.
   * - 150
     - The stage as planned (19 decks of one table deck a step, 6,615 point runs, a 1.6 s model load a deck and 250
       validation decks) would take about 20 minutes on 2 cores against its 8.
     - high
     - One deck per cell and step over every side state it concerns, transients that stop once the output
       settles, and the decks longest first. The sigma decks load the entry's corner section copied alone, which
       loads in 0.2 s against 2.2 s (case 151).
     - ``ModelEntry.CornerSectionGivesTheEntrysCurrents``; ``doc/ci_time.rst``, where the stage's time over its
       allotment stands in ``ci:time:sigma``.
   * - 151
     - A copy of the entry's tt section that dropped the bipolar, diode, resistor and capacitor model files loaded
       in 0.2 s against 2.2 s, but the saving came from reading one section alone, because ngspice opens the
       includes of every section of an entry that it reads (``models_fet.spice`` 19 times). The drops were the only
       way that the copy could differ silently, and a copy without ``parameters_cap_nom.spice`` gave the same
       currents. Found by the review of the copy, with strace and timed loads.
     - medium
     - The corner's section is copied whole, with every file made absolute.
     - ``ModelEntry.CornerSectionGivesTheEntrysCurrents``.
   * - 152
     - The copy was tested at tt with the continuous entry alone, and ``signoff`` cannot see a wrong copy, because
       both sigmas of ``aged_sigma`` come from decks that load it.
     - medium
     - The copy is compared with its entry for all five corners and both entries, with no cache.
     - ``ModelEntry.CornerSectionGivesTheEntrysCurrents`` (10 pairs, six devices at three biases, equal to every
       printed digit).
   * - 153
     - The copy's name held only the entry and corner, so two processes with other kits or entries would write
       over each other's copy between building their decks and running them.
     - medium
     - The copy is named by the SHA-256 of its text and taken from the absolute entry path.
     - ``ModelEntry.CornerSectionGivesTheEntrysCurrents`` (the two entries give two files).

   * - 154
     - On the kit's 7 x 7 axes the delay ratio held at 0.094 with the committed draw of validation points, but the
       draws of seeds 1 and 2 gave up to 0.112 (inv_4 cell_rise at 1.12 ns and 0.229 pF, table 9.97 ps against
       8.97 ps direct). Sensitivities simulated at a21oi_2's worst point gave a linear sigma within 0.3 % of the
       direct one, so the miss is bilinear interpolation between kit points. Found by ``sigma-figures --seed``.
     - high
     - Each cell's sigma grid is refined by the grid rule (delay sigma within 6 % or 0.15 ps at every interval
       midpoint and cell centre, transition sigma within 3 % or 1.5 ps) and committed in
       ``tests/cases/grids/sigma/``. a21oi_2 and mux2i_1 stop after round 2, because their full grids (15 x 15
       and 15 x 13) would carry CI past 60 minutes on 2 cores, and stand in ``signoff/pending`` with their worst
       miss.
     - ``CellSigma.SigmaGridRuleJustPastItsBoundsAndItsFile``; ``sigma-figures`` with the committed draw (worst
       delay ratio 0.049) and seeds 1, 2 and 3 (0.063, 0.047 and 0.051).

   * - 155
     - Traces drawn without noise gave counts 5 to 18 W high (pfet_01v8_hvt at nominal, 13.09 against 7.17 at
       50 s). Many of their MCFs are exactly 0, and the model's cdf at a block of equal draws took its top while
       the tied data kept their ranks, so the distance was least with the model's share of zeros at half the
       data's. Found by the ``no_noise`` run of ``apex-drift fit-study``.
     - medium
     - Tied data share the mean of their block's empirical cdf, and a model value that draws hold takes the
       middle of their block. The runs without noise now land within 1.44 W, as those with noise do.
     - ``DefectFit.DistanceCdfAndQuantilesByHand`` (three tied points by hand, a block of equal draws, unsorted
       data refused); ``reports/fit_study_pfet_01v8_hvt_nominal.md``.
   * - 156
     - Fitted as a parameter, the noise sigma lands within 0.4 % to 1.3 % of the drawn one, where the case estimate
       is 2.6 % to 3.05 % high. The fit of all 18 cases then held only 73 of 90 counts within W (worst 6.24 W,
       pfet_01v8_lvt at nominal and 50 s), against 83 with the estimate held, because the counts at the nominal
       bias rise with the lower noise.
     - medium
     - The noise sigma stays the case estimate. Fitting it stays an option of ``fit-study`` (``fitted_sigma``).
     - ``DefectFit.FittedNoiseSigmaOnTheGenerator`` (within 5 % of the drawn sigma); ``doc/fit_study.rst``.
   * - 157
     - Comparing the shift law, cut at 5 noise sigma, with the shifts of the two-level traces held only 58 of 90
       counts within W (pfet_01v8 at nominal 6.82 W low at 50 s). The two-level traces lack the small steps that
       their reading cannot split from noise, as the first document warns of such step lists.
     - low
     - Not taken. The two-level shifts set only the start law. The term stays an option of ``fit-study``
       (``two_level``).
     - ``doc/fit_study.rst``.
   * - 158
     - The misses lean one way across a case's windows. With the true shift law held, pfet_01v8_hvt's counts land
       within 0.76 W, and the summed distance there (0.301) differs from the fit's (0.281) by far less than its
       own scatter, so the data cannot tell a wider lower mode with more defects from the truth. Over six other
       sets of 500 devices the error at 50 s has a standard deviation of 1.11 W and 1.41 W (pfet_01v8_hvt and
       nfet_01v8 at nominal), which the windows share through the one shift law.
     - medium
     - W is the width of directly counted defects and stays the acceptance. Each miss stands in
       ``signoff/pending`` with its seed scatter. The lean within this valley is case 159.
     - ``reports/fit_study_pfet_01v8_hvt_nominal.md`` and ``reports/fit_study_nfet_01v8_nominal.md``
       (``true_shift_law``, ``method+data_seed_1`` to ``_6``).
   * - 159
     - The mean error of +0.19 W over six other sets of devices came from two errors that cancel. With the drawn
       noise sigma the same six sets give +0.93 to +2.01 W a window, every window's mean positive. The case's
       noise estimate, 3.05 % high, holds the counts down by about as much as the lean lifts them. With 6000
       draws one of four other sets slid to +7.69 W at 50 s, so more draws do not stop the lean.
     - high
     - Not fixed. An unbiased noise estimate alone would raise the misses, and the fit has no constraint on the
       lower mode of the law, which the runs point to. ``todo:mcf:fit:lean`` holds it open with these numbers.
     - ``reports/fit_study_pfet_01v8_hvt_nominal_lean.md``, ``reports/fit_study_pfet_01v8_hvt_nominal_seeds.md``.
   * - 160
     - The first seed scatter refitted the last round on its own draws taken again with replacement. The refits
       barely moved, and at 10 s and 50 s the scatter was 0.36 and 0.42 of the spread of fits with other model
       seeds. Resampling also undid the count strata.
     - high
     - The scatter comes from two refits of the last round, each with a model of another seed planned anew,
       started from the fit's end.
     - ``DefectFit.SeedScatterAgainstTheSpreadOfSeparateRuns`` (each window within a factor of 2 of the spread of
       ten fits with other seeds; 0.61 to 1.07 measured).
   * - 161
     - The fitted-noise test held the fitted sigma within 5 % of the drawn one, which the case estimate already met:
       the fit moved from 13.946 nA to 14.057 nA, away from the drawn 13.701 nA, and passed.
     - medium
     - The test also asks that the fitted sigma lie nearer the drawn one than the estimate. It does not, and the
       miss stands in ``signoff/pending`` as ``test:fit:fitted_noise``, which the test requires while the miss
       lasts and refuses after. The fitted sigma is not the fit's method (case 156).
     - ``DefectFit.FittedNoiseSigmaOnTheGenerator``.
   * - 162
     - At review the pending rows were those of 89eada9, ``doc/fit_study.rst`` did not exist, and the fit's report,
       plots and study tables were written under ``build/mcf/`` with no corner, so another corner would overwrite
       them.
     - medium
     - The rows are those of the run of this commit, the study is committed with its tables in ``reports/``, and
       the report, plots and study tables are written under ``build/mcf/CORNER/``.
     - ``DefectFit.ForcedBoundStandsInTheReport`` reads ``build/mcf/tt/report.md``; the pending check of
       ``make check``.
   * - 163
     - New limits had no case just past them: the current step below 0, the flat table's 20 slots, the two-level
       term's 10 shifts, a noise sigma of 0 under a fitted noise, ``--seeds`` and ``draws_0`` of ``fit-study``,
       and a report with no seed scatter, which threw.
     - low
     - A test at each. The option of more draws in the short windows, which nothing used, is gone, and a report
       with no refit leaves the scatter blank.
     - ``DefectFit.LimitsOfTheModelJustPastThem``, ``CliBadInput.FitStudyRefusesBadRunsAndSeeds``.
   * - 164
     - Against 2500 generator devices (five data seeds) the model at the true laws, with two seeds of 4000 draws,
       gave a mean MCF 1 % to 6 % above the data's in every window (z from −0.7 to −2.4) and a summed distance of
       1.8 and 2.6 where about 1.35 is expected. The two-sample test on 1000 devices cannot resolve an offset of
       this size.
     - low
     - Not resolved. It stands in ``todo:mcf:fit:lean`` as the comparison over 10,000 devices that would settle it.
     - None yet.
   * - 165
     - With the seed scatter's two refits the fit took 636 s on 2 cores (57b96a8), over its aim of 8 minutes
       (shared design review case 28). A profile of the whole fit on one core put 30 % of the time in pruning the
       masks (a search of the kept masks for each mask, and sorts of pointers whose comparisons counted bits),
       34 % in the generator's changes of state, which must stay as they are, and 6 % in the model's evaluations.
     - medium
     - Masks of up to 16 slots that are at least half as many as the sets of their slots are pruned from a table
       of all sets (the best high within, and the best low above, each set, one pass a slot), which keeps exactly
       what the search keeps. Otherwise the search remains, with plain sort keys and only masks with fewer slots
       searched. The counts are bit-identical. The table alone, for every draw of up to 16 slots, made the whole
       fit on one core slower (median 1,216 s against 1,167 s), because a short window's few masks paid for a
       table of up to 65,536 sets.
     - ``DefectFit.PrunedMasksGiveTheRangeOfAllMasks`` (the table against the search on 200 sets of masks, and
       2 and 17 slots), ``DefectFit.SmallCaseMatchesTheStoredFit``; ``doc/ci_time.rst``.
   * - 166
     - Pin capacitance matched on one copy at a fast edge put paths through nets loaded towards
       ``max_capacitance`` 12 % to 14 % early.
     - high
     - Matching into one, a middle and a full load of copies, balancing the worst delay error.
     - ``loaded_nets`` in ``make timed-paths``; ``PinCapacitance.SampleWritesTheBalancedCapacitorOfEachEdge``.
   * - 167
     - With each receiver's output loaded (path a of ``loaded_nets`` with the inv_4 outputs on 0.1 pF), STA is
       10.60 % late (10.81 % aged), against 6.31 % with the one-copy values. Matching leaves every copy's output
       on 0.5 fF, where the Miller charge is largest.
     - high
     - The copies' outputs and the going-on copy's are matched on the lightest and on the cell's largest table
       load (case 176).
     - ``loaded_receivers`` and ``heavy_receivers`` in ``make timed-paths``.
   * - 168
     - Four inv_4 each driving 40 open inv_4 (0.440 pF of 0.563 pF) is 10.04 % early. The falling value, matched
       on the driver's delay alone, misses the slew that the receivers' Miller charge after the 50 % point slows.
     - high
     - Each net is also matched on the delay through a going-on copy to its output, its error scaled to the
       driver's stage (case 176).
     - ``heavy_fanout`` in ``make timed-paths``; ``PinCapacitance.PlainCapacitorGivesTwoFemtofaradsByEachMethod``.
   * - 169
     - ``loaded_nets`` leaves its receivers' outputs open and puts at most 9 copies on an inv_4, the conditions
       the matching uses, so its 5.98 % says little about other designs.
     - medium
     - The bench holds loaded receivers (0.1 pF and 0.4 pF) and inv_4 into 40 open inv_4. Full fanout on every
       other driver is not built.
     - ``tests/cases/paths/bench.toml``.
   * - 170
     - The full-load count comes from the window's guess, so 14 x 9.859 fF exceeds a21oi_2's 0.128 pF, and that
       inv_4 net's rising edge reaches 1.539 ns, past ``max_transition``. Those points set inv_4 A's balance.
     - medium
     - Not built. The count must come from the written value and stop at ``max_transition``.
     - None yet.
   * - 171
     - The written method's single-stage checks reach +14.3 % (xor2_1 B) and +11.0 % (inv_4 A into one copy on
       16.8 fF), and no limit judges them. xor_long, eight heavy xor2_1 stages, is 9.18 % early.
     - medium
     - Not built. A single-stage limit derived from the path bound.
     - The report's check table.
   * - 172
     - OpenSTA takes xor2_1 X's fall slew from the arc of B's rise, 0.5685 ns against 0.275 ns, so xor_long
       falls 17.88 % late (case 114's mechanism, before this change as well).
     - medium
     - Not built.
     - None yet.
   * - 173
     - The pin stage ran 20 decks fresh and 25 aged, the largest (mux2i_1's full load) 138 s and 2.3 GB, and
       ngspice uses 2 threads unless ``num_threads`` is set.
     - medium
     - The full-load decks run one a pin state, and the middle count is gone (case 176). The 2-core run of
       4a8ae55 took 690 s for the library and 1,309 s for derate.
     - The clean-clone runs of 4a8ae55 in ``doc/ci_time.rst``.
   * - 174
     - The heavy checks' step of a tenth of the transition moves delays by up to 0.74 % against a fortieth on
       nor3_1's heavy deck.
     - low
     - Not changed. The shift is stated in case 113.
     - The review's rerun at both limits.
   * - 175
     - Every measure of the check and matching decks is named ``arrival``, so a failed one leaves the last value,
       and the runner's retry then fails the run without naming the net.
     - low
     - Each crossing is measured under its node's name, after the delay is set to -1 s, by one helper that both
       decks call.
     - ``PinCapacitance.ACrossingThatFailsIsRefusedAndNeverTakesAnEarlierValue`` puts one crossing out of reach.
   * - 176
     - Matching every copy on the lightest load, by the driver's delay alone, left heavy_receivers 13.72 % late
       and heavy_fanout 10.04 % early, because STA cannot see a receiver's own load.
     - high
     - Balance over both receiver loads and the delay through a going-on copy.
     - ``make timed-paths`` on the five designs of the bench.
   * - 177
     - nor3_1 into nine xor2_1 B is 10.03 % early. B matches 5.25 fF with A low, 3.86 fF with A high.
     - high
     - Not built. Three capacitance methods failed. No value holds both endpoint designs.
     - ``PathsRun.DesignsOutsideTheBenchStandPendingWhileTheyMiss``.
   * - 178
     - The late side of the bench had under a point of margin where inv_4's receivers reach its
       ``max_capacitance``. Path a with the receivers on 0.55 pF was 9.44 % late, 9.58 % aged, and the bench's
       heaviest was 0.4 pF.
     - medium
     - ``max_receivers`` (0.56 pF) joins the bench.
     - ``make timed-paths``.
   * - 179
     - The scale of a match through a going-on copy (its delay over the driver's) reaches 13.6 at an elasticity of
       0.036, and such a flat point's sweep spans about 3 % of its delay, so a shift at another corner can put the
       delay outside the sweep and fail the run. With every scale 1 the balance gives inv_4 A 10.03 / 8.12 fF,
       which moved the review's path errors both ways.
     - medium
     - Not changed. The scale counts an error in the driver's stage, as a path does. A flat point outside its
       sweep is a RunError that names it, never a silent value.
     - ``PinCapacitance.MatchingInterpolatesInLogCapacitance`` refuses a delay just past either end.
   * - 180
     - A copy's output was measured at its first 50 % crossing, and the path decks take an endpoint's last, so a
       glitching output would have been matched on another crossing than the one a path sees.
     - low
     - Copy outputs are measured at their last crossing.
     - ``PinCapacitance.CopiesAreMeasuredAtTheirLastCrossing``.
   * - 181
     - The stop time allows 3 small-signal time constants of a copy into its heavy load, and a stacked output
       (nor3_1 on 52 fF) exceeds that resistance, so a missed crossing rests on the runner's retry.
     - low
     - Not changed. The retry doubles the stop, and a crossing that still fails is refused by name.
     - ``PinCapacitance.ACrossingThatFailsIsRefusedAndNeverTakesAnEarlierValue``.
   * - 182
     - A delay through a going-on copy shorter than the driver's own (inv_4 on 0.5 fF, 1115 ps against 1330 ps)
       gives a scale under 1, which no test read.
     - low
     - A test reads one 3 ps short.
     - ``PinCapacitance.MatchingInterpolatesInLogCapacitance``.
   * - 183
     - One mux2i_1 full-load deck of one pin state takes 175 s of CPU and peaks at 1.33 GB, so two at once on
       2 cores need about 2.7 GB. The decks hold fewer copies than the three levels before.
     - low
     - Not changed. The 2-core time stands in the row ``ci:time:sigma``.
     - The clean-clone run of ``doc/ci_time.rst``.
   * - 184
     - The heavy decks' falling edges at the pin reach only 0.44 to 0.55 ns, against up to 1.5 ns in paths. The
       window table suggests a small effect (inv_4 A fall 7.53 to 7.64 fF), which no run measured.
     - low
     - Not built.
     - None yet.
   * - 185
     - The sigma tables were one draw's sample sigma of 200 vectors, and sigma-figures scaled them by that draw's
       own sigma, so mux2i_1 A1 cell_rise sat 15 % under the fitted law's sigma, which no row saw.
     - high
     - Write the law's closed form; hold every node to a fresh draw.
     - ``aged_sigma_population_error`` in ``make derate`` and ``signoff``.
   * - 186
     - With σ_S/σ_law as the validation's scale, a common error of the written law sigma cancels, so every written
       value 1.04 times too large passed at 0.992 on the new row while the direct rows stayed at 0.589 and 0.0470.
     - medium
     - The validation scales by σ_S/σ_drawn, the fresh draw's sigma, so the direct rows see the written values too.
     - The planted fault of case 187 fails both rows (3.830 and 2.982).
   * - 187
     - No planted fault exercised the new row. N0·Var[ΔVth] in place of N0·E[ΔVth²] gives 0.79 to 0.82 of the law's
       sigma and, before case 186's fix, failed that row alone.
     - medium
     - ``tests/faults/law_variance_without_mean_square.patch`` with a ``[[fault]]`` entry on
       ``aged_sigma_population_error``.
     - ``signoff``'s fault run; ``CliBadInput.EveryPlantedFaultStillApplies``.
   * - 188
     - The fresh draw shares the sensitivities, the law file and ``draw_vectors`` with the tables, and vectors written
       before a re-fit were caught only if off by more than about 4 %.
     - low
     - The fresh draw's transistors must carry the stored means and law sigmas to 1e-9, and the docs say what the
       draw shares.
     - ``CellSigma.AFreshDrawMustComeFromTheStoredLaws``.
   * - 189
     - Over 20 seeds the new row's worst node ranged from 0.14 to 0.33 of the bound (4127 the highest), so a common
       factor of 1.045 fails and 1.04 passes, because the 2 ps floor bounds nearly every node.
     - low
     - Not changed. The floor is the specification's.
     - The review's probe over 20 seeds.
   * - 190
     - The linearization is judged on the first 50 stored vectors only, the draw that case 185 found unrepresentative
       (X2 of mux2i_1 at 0.726 of the law's variance), where the late tail is under-sampled.
     - low
     - Not built. The direct decks could run the first S fresh vectors.
     - ``make derate SAMPLES=200`` runs all 200 stored ones.
   * - 191
     - ``--gate`` returned on the first kind of failure, so a population miss hid the direct misses and the written
       mismatches.
     - low
     - Every failure is printed before the gate fails.
     - The planted fault's run prints both rows.

Notes on cases 13 to 15
-----------------------

Case 13 holds by reading the plan. No stage of the plan compares the fitted law or N0 with the true law, and the
parts that use them all read the same fitted file.

Case 14 was checked with a NumPy probe of 200,000 windows of 10 samples with three independent fair states
(seed 20211). It gave a mean of 2.469 steps and 26.3 % of windows that never showed all three occupied. The
width 1.96·sqrt(2/3)/sqrt(500) is 7.2 %.

Case 15 was checked with a NumPy probe of 20,000 sets of 200 standard normal samples. The standard deviation of
the ratio of the 50-sample sigma to the 200-sample sigma was 8.7 %, and 24.9 % of sets lay more than 10 % from 1.

Neither probe is committed, because the parts that they concern are not built. The stages that build those parts
must turn each case into a test of their own.

Notes on cases 25 and 32
------------------------

The draw of case 25 was probed with a short C++ program, which is not committed, linked against the bench's
library. It characterized inv_4 on the kit's 7x7 axes and ran the check with no fixed probe points for seeds
1 to 40 in one process, each from an empty cache. Before the fix of case 32, seeds 7 to 11, 14, 16 and 18 of a
second pass gave worst errors from 6.5 to 190.8 times the bound, where the first pass had given 1.4 to 3.1. A
cache entry of seed 29 held 104.8 ps for a point whose deck gives 238.7 ps in 24 separate runs. After the fix,
every seed found the miss, with worst errors from 1.35 to 3.25 and a median of 2.05.
