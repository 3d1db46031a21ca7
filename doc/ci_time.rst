CI time
=======

``.ci/run`` installs the missing Debian packages, builds the bench and runs ``make check``, which runs every step
below in turn and prints the wall time of each. The ngspice workers, the fit's threads and ``make``'s jobs all
take the number of cores in the process's affinity mask, so a run under ``taskset -c 0,1`` uses two cores
throughout. The specification allows 60 minutes.

Steps
-----

Both columns come from clean clones of commit b3b7c4e run with an empty ``HOME`` under ``env -i``, one on all
8 cores of this machine and one under ``taskset -c 0,1``. Every package was already installed, so the first row
holds only the check for them. A transient is one input edge at one table point. The timed-path row comes from
later runs, which the paragraph below the table names, and the totals leave it out.

.. list-table::
   :header-rows: 1
   :widths: 18 50 10 10

   * - Step
     - Work
     - 8 cores (s)
     - 2 cores (s)
   * - packages
     - ``dpkg-query`` for each package, ``apt-get`` for the missing ones
     - 1
     - 0
   * - build
     - C++ build of the bench and the unit tests
     - 78
     - 224
   * - netlists
     - ``signoff extract`` of the five cells
     - 4
     - 7
   * - unit tests
     - 138 GoogleTest cases with 2,734 transients, among them inv_4 and xor2_1 on the kit's axes, whose runs also
       fill the cache with every deck of the library's unseen-point check
     - 133
     - 269
   * - library
     - 4,686 table transients of the five cells; the judgement's 1,868 unseen-point transients come from the cache
     - 91
     - 318
   * - paths
     - Yosys and ABC mapping, SAT proof and OpenSTA
     - 0
     - 0
   * - timed paths
     - OpenSTA, the vector search, the side-state decks at the stages' points and one whole-path transient for
       each of the 12 timed paths (48 transients, 15 ngspice runs)
     - 17
     - 35
   * - mapping cases
     - 36 runs of the mapping driver
     - 13
     - 11
   * - Id-Vg
     - six DC sweeps in 1 mV steps
     - 2
     - 5
   * - MCF
     - 18 cases of 500 devices
     - 8
     - 20
   * - fit
     - three rounds of the model fit for every case
     - 326
     - 786
   * - ``signoff run``
     - its own simulations and the three planted faults
     - 25
     - 37
   * - kit error and pending list
     - no simulation
     - 0
     - 0
   * - total
     -
     - 681
     - 1,677

The timed-path step was added after those runs. In a clean clone of commit fc5d3ba run under ``taskset -c 0,1``
it took 35 s, within its allotment of 2 minutes, and the whole run took 1,109 s, with the fit at 466 s and the
unit tests at 212 s. In a clean clone of commit 1476b5f on all 8 cores it took 17 s, and the whole run 450 s. The
unit tests of the timed paths add 14 ngspice runs (15 transients) from an empty cache. In a clean clone of commit
646497a on all 8 cores, after the views were tied to constants, the timed paths took 27 s, the 42 mapping cases
13 s, the 158 unit tests 153 s with 2,750 transients, and the steps of ``make check`` 564 s in all.

Pin capacitance added five matching decks and five check decks to the library step, one of each per cell. In a
clean clone of commit 542350a on all 8 cores the library took 87 s, the 168 unit tests 136 s with 2,790
transients, the timed paths 17 s, and the steps of ``make check`` 547 s in all. The ten added decks of that commit,
run alone from their filled files under ``taskset -c 0,1``, two at a time, took 17.7 s for matching and 33.3 s for
the checks, 51.1 s together.

Moving the commands into ``src/cli/`` (commit 29a9ce9) adds translation units to the build. Two clean builds of
each of 29a9ce9 and 6b55026 with ``make -j8 all``, taken in turn on this machine with nothing else running, gave
a median of 73.2 s against 68.2 s (``farm-bench``, ratio 1.074), so the build step grew by 5 s and no other step
changed. That is well inside the run-to-run spread of the whole check, whose fit step alone took 251 s to 334 s
across this session's clean-clone runs. A clean clone of commit 5ac2bf1, with the reader and survivor tests,
passed 238 checks on 8 cores with the build at 88 s and the 186 unit tests at 184 s, while a stopped run of the
same commit still held cores for its first minutes, so those two figures are not a clean timing.

The ageing derate (commit cd5a091) adds three pieces: the derate step, which writes the aged netlists,
characterizes them and checks the aged library at unseen points, the aged half of the timed paths, and the
tt_aged corner, two benches and one fault in ``signoff``. A clean clone run under ``taskset -c 0,1``, whose first
20 minutes overlapped a 6-core run of the same commit on the other cores, gave the times below.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Piece
     - Work
     - 2 cores (s)
   * - derate step
     - 4,786 table transients and 1,868 unseen-point transients of the aged cells, which no earlier step
       caches, then the aged library's own check from the cache
     - 422
   * - aged timed paths
     - the side-state decks and 42 whole-path transients on the aged netlists, run alone with ``--aged
       --no-cache`` in the same clone (the fresh half took 43.5 s the same way)
     - 52
   * - ``signoff``
     - two runs each of the whole configuration and of a copy without the aged corner, benches, rows and fault
       (31.9 s and 32.8 s against 23.5 s and 25.7 s)
     - 8
   * - total
     -
     - 482

So the part adds 8.0 minutes on 2 cores, within its allotment of 9. The whole 2-core run took 2,569 s (42.8
minutes) from the build to the pending list, with the build at 365 s, the unit tests at 367 s, the library at
390 s and the fit at 822 s. The 6-core run of the same commit took the derate step in 237 s and the timed paths
in 75 s. The aged grid check of ``doc/derate.rst`` (17,094 transients) is not part of CI. A clean clone of commit 44b37d3 on
all 8 cores, with nothing else running, took 746 s from the build to the pending list, with the derate step at
144 s and the timed paths at 36 s.

The whole run took 11.4 minutes on 8 cores and 28.0 minutes on 2 before the timed paths and the derate. The fit is the longest step on both, close
to half of the run, and the unit tests and the table transients come next. On a fresh machine the packages add
the time that ``apt-get`` takes to fetch and install them.

Transients per second
---------------------

Each cell was characterized alone with ``characterize --keep-all --jobs 1`` from an empty cache, pinned to one
core (``taskset -c 7``) while a two-core CI run held cores 0 and 1.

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

A larger cell runs fewer transients a second, because its extracted netlist holds more devices and
capacitors. In the CI runs the same 4,686 transients ran at 14.8 a second on 2 workers (7.4 each) and at 52 a
second on 8 workers (6.5 each).
