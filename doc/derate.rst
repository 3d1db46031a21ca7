Ageing derate
=============

The aged library assumes that every defect of equation 6 is charged, so each transistor of the five cells takes
the saturated count N0 of its device type's fitted law at the nominal bias. The laws come from
``build/mcf/tt/fit_laws.csv``, which ``apex-drift fit`` writes (the ``recovered`` rows). The cells hold two device
types, nfet_01v8 (w 0.65, l 0.15) and pfet_01v8_hvt (w 1, l 0.15), both of the size that the fit models.

Shift of a transistor
---------------------

A transistor of area A against the fitted device's area A0 has s = A/A0. Its defect count is Poisson with mean
N0·s, and each shift of equation 5 is scaled by 1/s, so its shift has the mean and variance below. Both come in
closed form from the two lognormal modes of equation 5, whose log10 is normal with (μ, σ).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Value
   * - E[ΔVth]
     - K·10^μl·exp((σl ln 10)²/2) + (1 − K)·10^μu·exp((σu ln 10)²/2)
   * - E[ΔVth²]
     - K·10^2μl·exp(2(σl ln 10)²) + (1 − K)·10^2μu·exp(2(σu ln 10)²)
   * - mean m
     - N0·E[ΔVth], for any s
   * - variance v
     - N0·E[ΔVth²]/s

Every transistor of the five cells has s = 1. ``CellAged.AreaScalingAtTwiceTheArea`` checks s = 2 on a made-up
cell, and ``CellAged.MomentsOfOneLawByHand`` checks both moments against a hand calculation.

Aged netlists
-------------

``apex-drift derate`` writes ``build/netlist/tt_aged/CELL.spice`` from the extracted netlist. Each transistor's
gate moves to an inner node behind a voltage source of its mean shift, so that V(gate) = V(net) − m for an nfet and
V(net) + m for a pfet. Capacitors, comments and the subcircuit lines are kept as they are. A transistor of a
device without a fitted law, a line that is neither a transistor nor a capacitor, or a transistor without its
``w=`` or ``l=`` stops the writer with an error that names the file and line. ``make aged-netlists`` writes the
netlists alone.

``CellAged.SourceEqualsTheGateMovedInALiteralDeck`` runs a made-up cell of one nfet and one pfet through the
writer and compares its drain currents with fresh transistors whose gate voltage is moved by m in a deck of
literal values. Both must agree to 1e-6 relative. With the test's own law (m = 30.5 mV) they agree to the printed
nine digits, and the shift lowers the nfet's current by 6.6 %.

Aged library
------------

``make derate`` runs ``apex-drift derate --corner tt`` and then ``apex-drift unseen --corner tt --aged --gate``.
The first characterizes the aged netlists on the fresh grids of ``tests/cases/grids/`` with the models of tt,
judges each cell at unseen points with the draw and bound of the fresh library, and writes
``build/lib/tt_025C_1v80_aged.lib`` (library ``apex_drift_tt_025C_1v80_aged``) with the cells that pass. The aged
library carries the same conditional timing groups as the fresh one (a21oi_2 B1, mux2i_1 A0 and A1), each judged
at its own unseen points. A cell that misses is left out, and so is a conditional group on its own, and each is
named in ``build/lib/tt_025C_1v80_aged.left_out``, whose rows must stand in ``signoff/pending``. The median error against the kit's tables is printed but not judged, because the aged corner
is unlike the kit by design. The second command checks the written library and fails when its worst point is over
the bound. ``build/derate/library.md`` holds the characterization report and the unseen points, and
``build/derate/report.md`` the shifts and the change of every arc class from the fresh library. The committed
sample is ``lib/tt_025C_1v80_aged.lib``, which ``make samples`` refreshes. The library's header names the SHA-256
of each aged netlist that it was characterized from, and ``unseen --aged`` and ``paths --with-aged`` refuse it
once a netlist has changed, for example after ``make aged-netlists`` with a new fit.

The aged tables use the fresh grids, because they meet the grid rule on the aged netlists too. ``apex-drift grid
CELL --check --aged`` simulates every test point of the committed grid (each interval midpoint and cell centre) on
the aged netlists and compares it with bilinear interpolation, with the refinement's bound of 2.5 % or 1 ps. Run
once on the aged netlists of this part, it found no miss in any of the five cells, with xor2_1 the closest at 0.984
times the bound. With the conditional groups compared as groups of their own, and mux2i_1 on its refined
12 x 12 grid, the same check at commit 009ba66 found no miss in a21oi_2 (worst 0.944) or mux2i_1 (worst 0.945),
in 12,098 transients. A cell that misses gets its own aged grid files, made by ``apex-drift grid`` under the same
rule. The check of all five cells takes 18,654 transients, so it is not part of CI.

The ``--aged`` option points ``characterize``, ``unseen`` and ``paths`` at the aged netlists and library of the
corner, and ``apex-drift paths --with-aged`` times every design of the bench with both libraries.

Sigma tables
------------

The aged library also carries LVF sigma tables. Every timing group holds ``ocv_sigma_cell_rise``,
``ocv_sigma_cell_fall``, ``ocv_sigma_rise_transition`` and ``ocv_sigma_fall_transition`` with ``sigma_type :
"early_and_late"``, on the cell's sigma grid and a template of its size (``sigma_1_9_12`` for inv_4). They come
from sensitivities, so no table needs a simulation per Monte Carlo vector, and the committed sample equals the
rebuilt one.

A symmetry group is the set of a cell's transistors with one model, size, gate net and pair of channel nets, taken
from the extracted netlist (inv_4 has 2, nor3_1 6, a21oi_2 8, mux2i_1 10 and xor2_1 10). At each point of the sigma
grid and in each side state, every group is stepped by +5 mV from the aged means, and its change over 5 mV and
its member count gives the sensitivity of one member. A group whose gate is a side input held at its off level is
not stepped in that state. For the side state of each cell that leaves the most groups out, every group is stepped,
and the derate report gives the change of sigma when the left-out ones count too. It must stay under 1 %.

Each transistor's shift is a Poisson count of mean N0·s of shifts of equation 5, each scaled by 1/s, so a
transistor with no defect has no shift at all, and its variance is N0·E[ΔVth²]/s. The transistors shift
independently, so the written sigma at a point is the law's own in closed form, the square root of the sum over the
counted groups of the squared sensitivity of one member times the members' variances. A conditional group takes its
own side state. The default group takes, at each point and output edge, the state whose delay is largest at the
means, for the delay and the transition alike, as its delay tables do. 200 shift vectors of each cell are also
drawn with a fixed seed, and the validation below runs the first of them.

``apex-drift derate`` writes the vectors to ``build/derate/sigma/vectors.csv``, with each transistor's mean and law
sigma, sqrt(N0 E[dVth^2] / s), beside its shifts, the sensitivities to
``build/derate/sigma/sensitivities.csv`` and a parametric copy of each aged netlist, whose sources take their shift
from a parameter, to ``build/derate/sigma/CELL.spice``. One deck per cell and step runs every side state that the
step concerns at every grid point. These decks and the validation decks below end each transient once the output
settles, which leaves every measure as it was. They take a finer time step than the table decks' ``span/500``,
because there the crossing error moved a 5 mV step of a transition by up to half of it: ``span/1000`` for the
sensitivities, within 13 % of the converged step of that transition and 1 % of a delay's, and ``span/2000`` for
the direct runs that judge them.
They print every value with ``print``, which keeps the 7 significant digits of ``meas`` where ``echo`` gives 6.
They load the corner's section of the entry from a copy in ``build/models/``, named by its text, because ngspice
opens the includes of every section of an entry that it reads, and the section alone loads in 0.2 s against
2.2 s. ``ModelEntry.CornerSectionGivesTheEntrysCurrents`` holds each copy equal to its entry for every corner and
both entries.

Sigma grid
----------

Bilinear interpolation of sigma between the kit's 7 x 7 points missed the direct sigma by up to 11 % (inv_4
cell_rise at 1.12 ns and 0.229 pF), past the ratio row's 10 %, because the sensitivities are far from bilinear
there. Each cell's sigma grid is therefore refined from the kit's axes by the grid rule, made tighter than the
rows as the table grids' rule is: at every interval midpoint and cell centre, the simulated delay sigma of every
timing group must lie within 6 % or 0.15 ps of the interpolated one, and the transition sigma within 3 % or
1.5 ps. An interval that misses gains its midpoint, for at most six rounds and 16 points an axis, as the table grids.
``apex-drift sigma-grid CELL`` runs the refinement from the shift vectors and parametric netlists of the last
``make aged-library`` and writes ``tests/cases/grids/sigma/CELL.toml``, whose comments give each round, and
``make sigma-grids`` refines every cell. ``apex-drift sigma-grid CELL --check`` compares the committed grid alone,
and ``--rounds N`` stops after N rounds and writes the grid with the misses that stand.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - Cell
     - Sigma grid
     - Refinement
   * - sky130_fd_sc_hd__inv_4
     - 9 x 12
     - 4 rounds, no miss
   * - sky130_fd_sc_hd__nor3_1
     - 11 x 10
     - 4 rounds, no miss
   * - sky130_fd_sc_hd__a21oi_2
     - 11 x 10
     - stopped after round 2 with 6 misses, worst 1.31 times the rule (15 x 15 after 6 rounds had none)
   * - sky130_fd_sc_hd__mux2i_1
     - 9 x 9
     - stopped after round 2 with 8 misses, worst 1.72 times the rule (15 x 13 after 6 rounds had none)
   * - sky130_fd_sc_hd__xor2_1
     - 10 x 8
     - 2 rounds, no miss

The grids were refined on the sigma of the stored 200 vectors. ``sigma-grid --check`` on the law's sigma at commit
f761141 found the misses of the table, and none in inv_4, nor3_1 or xor2_1 (worst 0.983, 0.982 and 0.787 times
the rule). The full grids of a21oi_2 and mux2i_1 would take their sensitivities alone to about 19 minutes on 2
cores, which would carry CI past its 60 minutes, so both stop after round 2 and stand in ``signoff/pending`` with
their worst miss. On these grids the delay ratio of the validation was at most 0.049 with the committed draw of
points, and 0.063, 0.047 and 0.051 with seeds 1, 2 and 3 (``sigma-figures --seed`` on the build of commit
39bc988, with the draw's sigma written), where the kit's 7 x 7 axes had given 0.094 and, with seed 2, 0.112.

Note that ``early_and_late`` gives one sigma for both tails. The shift of a transistor is a skewed sum of a few
defects, so the late tail is longer than the early one, and mean + 3σ falls short of the 99.865 % point of the
delay (by about 12 ps at inv_4's slowest corner, where σ is about 18.5 ps).

Validation
----------

``apex-drift sigma-figures`` reads the sigma tables back from the written library and judges them against direct
Monte Carlo runs. Each arc group gets two points of the cell's kit axes, drawn with a fixed seed (``--seed``), one of
them in the last interval of both axes. Its default and conditional groups share them. One deck per sample and cell
applies that sample's shifts as gate-series sources and runs every side state of every arc group at its points.
``make derate`` runs the first 50 of the 200 vectors (``SAMPLES=200`` runs all of them), and one more deck per cell
runs the means.

Every node of every written table is first compared with the sample sigma of 10,000 fresh vectors of the fitted
laws, drawn with a seed of their own, through the same sensitivities. The fresh draw shares the sensitivities, the
law file and the drawing code with the written tables, and its transistors must carry the stored means and law
sigmas, so vectors written from another fit are refused. The table sigma is then interpolated at each validation
point and scaled by σ_S/σ_drawn, where σ_S is the sample sigma of the same first S stored vectors as the direct
runs and σ_drawn that of the fresh draw, both through the stored sensitivities. The comparison so carries the
stored draw's sampling error on both sides, and it judges the linearization, the interpolation and the written
values up to the fresh draw's own noise (about 1 % a node). Every written value is also compared with the closed
form recomputed from the stored files, to 1e-6 relative.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - Figure
     - Bound
     - Definition
   * - ``error_over_bound``
     - at most 1
     - \|σ_table − σ_direct\| / max(5 % of σ_direct, 2 ps), every timing group, table and point
   * - ``ratio_error``
     - at most 0.1
     - \|σ_table/σ_direct − 1\| of ``cell_rise`` and ``cell_fall`` wherever σ_direct is at least 0.2 ps
   * - ``transition_ratio_error``
     - none
     - the same ratio of the two transition tables, printed for review
   * - ``population_sigma_error``
     - at most 1
     - \|σ_written − σ_drawn\| / max(5 % of σ_drawn, 2 ps) at every node of every written table, σ_drawn over
       the 10,000 fresh vectors

The report ``build/derate/sigma.md`` lists every entry with the mean of the direct runs beside the aged table, and
names each arc class (cell, related pin and output edge) whose direct delay sigma stays under 2 ps at both points,
because the 2 ps floor is loose there, and each timing group's worst node against the fresh draw. ``make derate``
fails when an entry or a node is past a bound or a written value differs from the stored files, and prints every
such failure first. In ``make derate`` at commit a81d198 the worst node lies at 0.332 of the bound (nor3_1 A
cell_rise at 1.5 ns and 1.1 fF, written 22.29 ps, drawn 21.63 ps), where the sigma of the stored 200 vectors had
put 249 of the 8,264 nodes past it, the worst at 2.649 (mux2i_1 A1 cell_rise at 1.5 ns and 68.7 fF, 29.13 ps
against 34.43 ps). The planted fault ``tests/faults/law_variance_without_mean_square.patch`` writes N0·Var[ΔVth]/s
in place of N0·E[ΔVth²]/s, 0.79 to 0.82 of the law's sigma, and ``aged_sigma_population_error`` must catch it
(3.830 on a copy of that build, with ``aged_sigma_error`` at 2.982).

The transition sigma is not held to the ratio bound. A transition moves by a few tens of femtoseconds for a 5 mV
step, its sensitivity can change sign between two grid points, and bilinear interpolation of such a table missed the
direct sigma by up to 32 % where σ is 0.3 to 0.9 ps (``make check`` on a clean clone of 39bc988). The first row
still bounds it.

Shift inferred from the current step
------------------------------------

The derate report also sets beside each device's mean shift m the shift that the second document's measurement
would infer from it (section III.A). For nfet_01v8 and pfet_01v8_hvt at each sensing bias, m is applied by a
gate-series source at \|Vds\| = 0.1 V, and the shift is inferred as ΔId/gm at the sensing bias and at Vdd, with ΔId
and gm from direct operating points (gm from a millivolt either side). The gm of the direct points is compared
with the Id-Vg table at the midpoint bias. A gate-series source shifts the whole channel evenly, so the table shows
only the part of the document's gap that comes from the curvature of Id-Vg. In ``make check`` on a clean clone of
commit 4242117, the inferred shift lay within 5 % of m at every bias (30.64 mV at the pfet's near-threshold bias
and 33.18 mV at Vdd, for m = 32.16 mV), far from the factor of 2 that the document measures on real devices, whose
causes (localized current paths under a trap and the mobility loss from its charge) a uniform shift cannot show.

Sign-off
--------

``signoff/apex-drift.toml`` adds the corner ``tt_aged`` (process tt, 1.8 V, 25 °C, the aged library) with
``unlike_kit``, so ``signoff``'s liberty and arcs checks simulate the aged tables on the aged netlists, and its
reference check against the kit is left out. Six rows judge the aged part.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - Row
     - Bound
     - Figure
   * - ``aged_unseen_error``
     - at most 1
     - worst \|table − direct\| / max(5 % of direct, 2 ps) of the aged library at unseen points, an accuracy gate
   * - ``derate_netlist_shift_ratio``
     - 0.99 to 1.01
     - each source read back from the aged netlists over N0·E[ΔVth] of its device's fitted law
   * - ``derate_fitted_shift_ratio``
     - 0.67 to 1.5
     - N0·E[ΔVth] of the fitted law over that of the true law of ``tests/cases/mcf/default.toml``, for nfet_01v8
       and pfet_01v8_hvt at the nominal bias
   * - ``aged_sigma_error``
     - at most 1
     - ``error_over_bound`` of the ``aged_sigma`` bench, an accuracy gate
   * - ``aged_sigma_ratio_error``
     - at most 0.1
     - ``ratio_error`` of the ``aged_sigma`` bench, an accuracy gate
   * - ``aged_sigma_population_error``
     - at most 1
     - ``population_sigma_error`` of the ``aged_sigma`` bench, an accuracy gate

The ``derate`` bench (``apex-drift derate-figures``) prints every transistor's and every device's ratio under its
row's name, and ``signoff`` judges each value, so no choice of a worst one can hide a value past a bound. The
second row cannot be tighter, because N0 is extrapolated from the 69 % of defects active by 50 s, and the
fitted-over-true ratio of the six devices, which share one true law, spans 0.877 to 1.258 (clean-clone run of
151a087). The planted fault ``tests/faults/aged_shift_doubled.patch`` doubles every source in the writer. Its
build runs ``make aged-netlists`` in ``signoff``'s copy of the project, because the bench only reads the
netlists, and ``derate_netlist_shift_ratio`` must catch it.

The planted fault ``tests/faults/sigma_rise_fall_swapped.patch`` writes each group's ``cell_fall`` sigma under
``ocv_sigma_cell_rise`` and the other way round. Its build runs ``make aged-library``, which writes the aged library
again from the cache, and ``aged_sigma_ratio_error`` must catch it.
