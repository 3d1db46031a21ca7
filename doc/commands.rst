Commands
========

.. list-table::
   :header-rows: 1

   * - Command
     - Purpose
   * - ``apex-drift characterize --cells inv_4,nor3_1 --corner tt``
     - write the Liberty library of the chosen cells that meet the kit median and the unseen-point bound
   * - ``apex-drift grid CELL``
     - refine the cell's table grid and write ``tests/cases/grids/CELL.toml``
   * - ``apex-drift unseen``
     - check the written tables of every default and conditional group at unseen points against direct runs (``--lib FILE``, default ``build/lib/tt_025C_1v80.lib``; ``--gate`` exits 1 on a miss); a conditional group that the library lacks must stand in its list of groups left out
   * - ``apex-drift kit-report``
     - break ``signoff``'s comparison with the kit down by cell and arc class into ``build/lib/kit_error.md`` (``--csv FILE``, ``--lib FILE``; ``--gate`` exits 1 on a written cell over 10 %)
   * - ``apex-drift truth CELL``
     - print a cell's function and its arc groups with their side states
   * - ``apex-drift header``
     - print what is read from the kit's tt Liberty header
   * - ``apex-drift idvg --corner tt``
     - sweep the Id-Vg tables of the six devices into ``build/idvg/CORNER/`` (``--devices LIST`` for some)
   * - ``apex-drift delta-id DEVICE --bias V --shift V``
     - print the current step that a threshold shift takes at a sensing bias, from the table
   * - ``apex-drift mcf --corner tt``
     - draw the defect traces of every case and write their MCF per window to ``build/mcf/CORNER/`` (``--cases FILE``)
   * - ``apex-drift mcf-guards``
     - print the MCF step's guard figures, as the ``mcf_guards`` bench does
   * - ``apex-drift fit --corner tt``
     - fit the counts and the shift law back from ``build/mcf/CORNER/``, write ``fit.csv``, ``fit_laws.csv`` and
       ``fit_pending`` there, and judge every count against W
   * - ``apex-drift fit-study pfet_01v8_hvt/nominal --runs as_is,method --seeds 4``
     - refit one case, drawn again in memory, under controlled changes (the noise sigma, traces without noise,
       model draws, model and data seeds, the true activation or shift law), each with ``--seeds`` model seeds,
       and tabulate every window's count against the truth in ``build/mcf/CORNER/study/``
   * - ``apex-drift mcf-figures``
     - print the MCF stage's figures from ``build/mcf/CORNER/``, as the ``mcf`` bench does
   * - ``make netlists``
     - copy ``signoff extract`` netlists to ``build/netlist/tt/``
   * - ``make grids``
     - refine the grids of the characterized cells
   * - ``apex-drift sigma-grid CELL``
     - refine a cell's sigma grid by the grid rule and write ``tests/cases/grids/sigma/CELL.toml`` (``--check``
       compares the committed grid alone, ``--gate`` exits 1 on a miss); ``make sigma-grids`` refines every cell
   * - ``make samples``
     - refresh the committed samples ``lib/tt_025C_1v80.lib`` and ``lib/tt_025C_1v80_aged.lib``
   * - ``apex-drift derate --corner tt``
     - write the aged netlists ``build/netlist/tt_aged/`` from ``build/mcf/tt/fit_laws.csv``, characterize and judge
       them into ``build/lib/tt_025C_1v80_aged.lib``, and write ``build/derate/report.md`` (``--cells LIST``,
       ``--netlists-only`` for the netlists alone), with the sigma tables from the sensitivities and shift
       vectors that it stores in ``build/derate/sigma/``; ``make derate`` runs it, the unseen-point gate of the
       aged library and the sigma gate, ``make aged-library`` runs it alone, and ``make aged-netlists`` writes
       the netlists alone
   * - ``apex-drift sigma-figures --corner tt``
     - judge the aged library's sigma tables against one deck per Monte Carlo sample at two points of every arc
       group and every node of them against 10,000 fresh vectors of the fitted laws, print every figure as the
       ``aged_sigma`` bench does and write ``build/derate/sigma.md``
       (``--samples N`` of the 200 vectors, default 50; ``--seed N`` for other points; ``--gate`` exits 1 past a
       bound)
   * - ``apex-drift derate-figures --corner tt``
     - print every shift ratio of the aged netlists and of the fitted laws, as the ``derate`` bench does
   * - ``make paths``, ``make paths-aged``, ``make paths-test``
     - map ``tests/cases/paths/adder4_parity.v`` onto the written library (or ``LIB=FILE``) and time it, map and prove it onto the aged library as a section of the same report, or run the mapping driver's failure cases
   * - ``apex-drift paths``
     - time the longest sensitized path of each output edge of every design of ``tests/cases/paths/bench.toml`` with OpenSTA and with ngspice (``--lib FILE``, ``--design FILE`` for one design's constraints, ``--with-aged`` for the aged library on the aged netlists too, ``--gate`` exits 1 over 10 %); ``make timed-paths`` runs it with both libraries
   * - ``make reports``
     - copy the short reports of the last ``make check`` to ``reports/`` (library, kit error, mapping and timed paths, Id-Vg and MCF, derate, the aged library and its sigma)
   * - ``make bench-mcf``, ``make bench-fit``
     - time the MCF stage or the fit on one core, median of three runs, with its peak memory
   * - ``make bench-runner``
     - time the inv_4 decks raw through ngspice against the bench with an empty cache

Every command takes ``--settings FILE``, a TOML file with any of the keys below, and the options ``--kit``,
``--corner``, ``--temp``, ``--model-entry``, ``--jobs`` and ``--no-cache`` over it. With ``--aged``,
``characterize``, ``unseen`` and ``paths`` take the aged netlists of ``build/netlist/CORNER_aged/`` and the aged
library (``build/lib/tt_025C_1v80_aged.lib``) with the models of the corner.

.. list-table::
   :header-rows: 1

   * - Key
     - Default
     - Meaning
   * - ``kit``
     - ``sky130hd``
     - process kit
   * - ``model_entry``
     - ``continuous``
     - ``continuous`` loads ``combined/continuous/sky130.lib.spice``, ``combined`` loads ``combined/sky130.lib.spice``;
       the sigma decks load a copy of its corner's section alone
   * - ``corner``
     - ``tt``
     - tt, ss, ff, sf or fs
   * - ``temp``
     - 25
     - temperature in C, from -40 to 125
   * - ``vdd``
     - 1.8
     - supply in V
   * - ``reltol``, ``gmin``, ``method``
     - 1e-4, 1e-15, trap
     - ngspice options written into every deck
   * - ``jobs``
     - nproc
     - ngspice workers, one thread each
   * - ``cache``
     - ``build/cache``
     - run cache, also set by ``$APEX_DRIFT_CACHE``

A gmin of 1e-15 is the default because 1e-12 puts a conductance across every junction that dominates the
leakage of a cell. For inv_4 with its input low, the ``arcs`` check of ``signoff run`` reported 13.78 pW at a gmin of
1e-12 and 0.83 pW at 1e-15. ``signoff/apex-drift.toml`` passes the
same options to ``signoff``.

Bad input exits 2 with a message that names the problem and writes nothing. A failed ngspice run exits 1 and
names the deck and its log in ``build/runs/PID-WORKER/``.
