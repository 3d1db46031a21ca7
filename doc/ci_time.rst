CI time
=======

``.ci/run`` installs the missing Debian packages, builds the bench and runs ``make check``, which runs every step
below in turn and prints the wall time of each. The ngspice workers, the fit's threads and ``make``'s jobs all
take the number of cores in the process's affinity mask, so a run under ``taskset -c 0,1`` uses two cores
throughout. The specification allows 60 minutes.

Steps
-----

Both columns come from clean clones of commit a148f76 run with an empty ``HOME`` and no cache, one under
``taskset -c 0,1`` and one under ``taskset -c 2-7``. The two ran side by side, so each shared the machine with the
other for the 6-core run's 16 minutes, and the 2-core run also shared it with timing runs on cores 2 to 7 after
that. Every package was already installed, so the first row holds only the check for them. A transient is one
input edge at one table point.

.. list-table::
   :header-rows: 1
   :widths: 18 50 10 10

   * - Step
     - Work
     - 6 cores (s)
     - 2 cores (s)
   * - packages
     - ``dpkg-query`` for each package, ``apt-get`` for the missing ones
     - 1
     - 1
   * - build
     - C++ build of the bench and the unit tests
     - 110
     - 301
   * - netlists
     - ``signoff extract`` of the five cells
     - 2
     - 5
   * - unit tests
     - 218 GoogleTest cases with 3,476 transients, among them the unseen-point check of the committed sample,
       whose runs fill the cache with every deck of the library's own check, the conditional groups' included
     - 194
     - 283
   * - library
     - 5,154 table transients of the five cells; the judgement's 2,554 unseen-point transients come from the
       cache
     - 103
     - 300
   * - paths
     - Yosys and ABC mapping, SAT proof and OpenSTA
     - 0
     - 0
   * - mapping cases
     - 42 runs of the mapping driver
     - 11
     - 12
   * - Id-Vg
     - six DC sweeps in 1 mV steps
     - 2
     - 5
   * - MCF
     - 18 cases of 500 devices
     - 8
     - 21
   * - fit
     - three rounds of the model fit for every case
     - 252
     - 680
   * - derate
     - the aged netlists, 5,194 table transients and 2,554 unseen-point transients of the aged cells, which no
       earlier step caches, then the aged library's own check from the cache
     - 193
     - 443
   * - aged mapping
     - Yosys and ABC mapping and SAT proof onto the aged library
     - 1
     - 1
   * - timed paths
     - OpenSTA, the vector search, the side-state decks and one whole-path transient for each of the 12 timed
       paths, with each library (90 transients, 30 ngspice runs)
     - 55
     - 90
   * - ``signoff run``
     - its own simulations at tt and tt_aged (413 arc items) and the four planted faults
     - 31
     - 38
   * - kit error and pending list
     - no simulation
     - 0
     - 0
   * - whole run
     - from ``.ci/run``'s start to its last line
     - 963
     - 2,180

The 2-core run took 36.3 minutes, against 41.2 minutes for a clean clone of commit 43935db under the same
``taskset -c 0,1`` (unit tests 350 s, library 353 s, fit 706 s, derate 531 s, timed paths 94 s, ``signoff`` 44 s).
Its steps move by tens of seconds from run to run with the load on the other cores, which is larger than the part
that the conditional groups add below. The fit is the longest step on both, about a third of the run, and the
derate, the build, the library and the unit tests come next. On a fresh machine the packages add the time that
``apt-get`` takes to fetch and install them. The timed paths of a148f76 still ran the vector search on every
repeat of a path through another timing group (review case 141), which later commits set aside.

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
