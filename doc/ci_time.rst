CI time
=======

``.ci/run`` installs the missing Debian packages, builds the bench and runs ``make check``, which runs every step
below in turn and prints the wall time of each. The ngspice workers, the fit's threads and ``make``'s jobs all
take the number of cores in the process's affinity mask, so a run under ``taskset -c 0,1`` uses two cores
throughout. The specification allows 60 minutes.

Steps
-----

Both columns come from clean clones of commit 39bc988 run with an empty ``HOME`` and no cache, one under
``taskset -c 0,1`` and one under ``taskset -c 2-7``. The two started together, so the 2-core run shared the machine
with the 6-core one for its first 22 minutes (build to fit), and with the final check run of commit 4c2c638 on
cores 2 to 7 from its derate step on. Every package was already installed, so the first row holds only the check
for them. A transient is one input edge at one table point.

.. list-table::
   :header-rows: 1
   :widths: 18 50 10 10

   * - Step
     - Work
     - 6 cores (s)
     - 2 cores (s)
   * - packages
     - ``dpkg-query`` for each package, ``apt-get`` for the missing ones
     - 0
     - 0
   * - build
     - C++ build of the bench and the unit tests
     - 127
     - 350
   * - netlists
     - ``signoff extract`` of the five cells
     - 3
     - 7
   * - unit tests
     - 233 GoogleTest cases with 3,520 transients, among them the unseen-point check of the committed sample,
       whose runs fill the cache with every deck of the library's own check
     - 220
     - 458
   * - library
     - the table transients of the five cells; the judgement's unseen-point transients come from the cache
     - 184
     - 261
   * - paths
     - Yosys and ABC mapping, SAT proof and OpenSTA
     - 1
     - 1
   * - mapping cases
     - 42 runs of the mapping driver
     - 14
     - 12
   * - Id-Vg
     - six DC sweeps in 1 mV steps
     - 4
     - 4
   * - MCF
     - 18 cases of 500 devices
     - 9
     - 17
   * - fit
     - three rounds of the model fit for every case
     - 284
     - 635
   * - derate
     - the aged netlists, the aged library's table and unseen-point transients, the sensitivities (26,754
       transients) and the sigma validation (3,876 transients in 255 decks), then the aged library's own check
       from the cache
     - 377
     - 1,312
   * - aged mapping
     - Yosys and ABC mapping and SAT proof onto the aged library
     - 1
     - 0
   * - timed paths
     - OpenSTA, the vector search, the side-state decks and one whole-path transient for each of the 12 timed
       paths, with each library
     - 55
     - 140
   * - ``signoff run``
     - its own simulations at tt and tt_aged and the five planted faults, among them the sigma swap, whose build
       writes the aged library again from the cache
     - 44
     - 85
   * - kit error and pending list
     - no simulation
     - 0
     - 0
   * - whole run
     - from ``.ci/run``'s start to its last line
     - 1,323
     - 3,278

The 2-core run took 54.6 minutes of the specification's 60, against 36.3 minutes for a148f76 before the sigma
stage. The derate step is now the longest, and the sigma stage within it is most of what it added.

Runs of 4a8ae55
---------------

After the timed-path bench grew to six designs and the pin capacitance was balanced over receiver loads, two clean
clones of commit 4a8ae55 ran with an empty ``HOME`` and no cache, one under ``taskset -c 6,7`` and one under
``taskset -c 0-5``, started together. Other work of the same session (unit tests, ``sigma-grid --check`` of every
cell and cached ``make derate`` runs) shared cores 0 to 5 for most of the 6-core run, so its steps are slow by an
unknown share. The 2-core run had its two cores to itself.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14

   * - Step
     - 6 cores (s)
     - 2 cores (s)
   * - packages
     - 1
     - 1
   * - build
     - 96
     - 262
   * - netlists
     - 2
     - 4
   * - unit tests (255 cases)
     - 308
     - 497
   * - library
     - 338
     - 690
   * - paths and mapping cases
     - 10
     - 10
   * - Id-Vg and MCF
     - 10
     - 14
   * - fit
     - 232
     - 324
   * - derate (sensitivities 147 s and 384 s, sigma validation 36 s and 105 s)
     - 927
     - 1,309
   * - aged mapping
     - 1
     - 1
   * - timed paths (six designs, two libraries)
     - 216
     - 450
   * - ``signoff run``
     - 25
     - 36
   * - whole run
     - 2,166
     - 3,598

The 2-core run took 59.97 minutes of the specification's 60. The aged sigma stage took 489 s of its 480 s
allotment. The later commits of issue 41 add about 2 s to the sigma validation (a fresh draw of 10,000 vectors)
and one planted fault to ``signoff run``.

Fit
---

The fit may not be slower than the 635 s of the 2-core run above, and its aim is 8 minutes (design review case
81). The clean-clone run of 57b96a8 under ``taskset -c 0,1`` took 636 s for the fit step, with a peak of 233 MB,
while six one-core runs held cores 2 to 7 and slowed every step of that run by about 1.45 times (library 382 s,
derate 1,935 s, timed paths 229 s, whole run 4,167 s). On 8 threads in the working tree the fit took 231 s with a
peak of 606 MB. The masks pruned in that commit took the peak down from 1.9 GB, and the seed scatter's two refits
of the last round (``doc/mcf.rst``) take about a third of the fit's time.

A profile of the whole fit of 57b96a8 on one core (``perf record``, 1,161 s) put its time here:

.. list-table::
   :header-rows: 1

   * - Part
     - Share
   * - pruning the masks: the search 17.7 %, its sorts of pointers 12.5 %
     - 30 %
   * - the generator's changes of state (``changes``, ``log``, the uniforms and the engines)
     - 34 %
   * - counting the masks' instants (``occupancy_masks`` and the sort of the masks met)
     - 8 %
   * - the noise extremes' quantiles (``erf_inv``, ``normal_quantile``, ``mask_noise``, ``expm1``)
     - 8 %
   * - the model's evaluations (``range_of_extremes``, ``Model::sample``)
     - 7 %

The generator's part must stay as it is, so the pruning was cut (design review case 165). Three whole fits of
57b96a8 on one core each, side by side, took 1,140, 1,167 and 1,178 s (median 1,167 s, peak 140 MB). With the
search's plain keys alone, one such run took 1,069 s. With the table of all sets for the masks that fill it, the
whole fit on 6 threads (cores 2 to 7) took 216 s against 273 s with the search alone, so the two together take the
fit to about 0.72 of its time at 57b96a8. Every count is bit-identical (``DefectFit.SmallCaseMatchesTheStoredFit``).

Aged sigma
----------

The stage's allotment is 8 minutes on 2 cores (design review case 81). In the 2-core run above it took
770 s, 12.8 minutes, so it stands in ``signoff/pending`` as ``ci:time:sigma``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Part
     - Work
     - 6 cores (s)
     - 2 cores (s)
   * - sensitivities
     - 41 decks of a cell and step, 13,377 points of both edges at ``span/1000``
     - 168
     - 604
   * - validation
     - one deck per sample and cell, 50 samples, and one at the means, at ``span/2000``
     - 44
     - 166

Three changes, measured on the cells' decks before this run, brought the stage down from about 20 minutes on
2 cores. Each transient stops once the output settles, which halved an xor2_1 deck of 49 points (6.98 s to 3.78 s
with the kit's entry). The decks load the corner's section alone, in 0.2 s against 2.2 s, which matters most for
the 255 short validation decks. One deck per cell and step holds every side state, so the 143 decks of one state
and step became 41. The sensitivities' step of ``span/1000`` costs about 1.35 times the table decks'
``span/500`` (18.3 s against 13.6 s of CPU for one xor2_1 deck of 196 points) and 0.55 times ``span/2000``.

The sigma grids set most of the cost. On the kit's 7 x 7 axes the sensitivities held 7,154 points, and the full
refinement of a21oi_2 (15 x 15) and mux2i_1 (15 x 13) would have held 23,444, about 21 minutes on 2 cores alone,
which would carry CI past 60 minutes. Those two cells stop after round 2 of their refinement (see "Sigma grid" in
``doc/derate.rst``).

Conditional timing groups
-------------------------

The conditional groups take their tables from the default group's decks, so the table steps do not grow. They add
49 unseen points to each of their seven groups in each library (686 transients a library) and 112 items to
``signoff``'s arc check (413 against 301). Each part was timed on two cores of its own (2 and 3, 4 and 5, 6 and 7,
while the 2-core CI run held 0 and 1), three runs of each side by side with a copy of the same library whose
conditional groups were removed (and named in its list of groups left out), every run from an empty cache. The
medians are whole-process wall times, and the three comparisons ran at the same time.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Part
     - With the groups (s)
     - Without (s)
     - Added (s)
   * - ``unseen`` of the fresh library
     - 176.7
     - 113.3
     - 63.4
   * - ``unseen --aged`` of the aged library
     - 168.7
     - 115.0
     - 53.7
   * - ``signoff run --only arcs`` at tt and tt_aged
     - 12.8
     - 11.0
     - 1.8
   * - total
     -
     -
     - 118.9

So the conditional groups add about 2 minutes on 2 cores, at the edge of their allotment of 2 minutes. In CI the
fresh half falls in the unit tests, which fill the cache for the library step, and the aged half in the derate.

Transients per second
---------------------

Each cell was characterized alone with ``characterize --keep-all --jobs 1`` from an empty cache, pinned to one
core (``taskset -c 7``) while a two-core CI run held cores 0 and 1, at commit b3b7c4e (mux2i_1 on its former
11 x 10 grid).

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15

   * - Cell
     - Transients
     - Time (s)
     - Transients per second
   * - sky130_fd_sc_hd__inv_4
     - 390
     - 35.1
     - 11.1
   * - sky130_fd_sc_hd__nor3_1
     - 624
     - 53.3
     - 11.7
   * - sky130_fd_sc_hd__a21oi_2
     - 1,560
     - 203.0
     - 7.7
   * - sky130_fd_sc_hd__mux2i_1
     - 1,320
     - 176.4
     - 7.5
   * - sky130_fd_sc_hd__xor2_1
     - 792
     - 108.2
     - 7.3
   * - all five
     - 4,686
     - 576.0
     - 8.1

A larger cell runs fewer transients a second, because its extracted netlist holds more devices and capacitors. The
unseen points of the conditional groups all fall on a21oi_2 and mux2i_1, which is why they cost more a transient
than the check as a whole.
