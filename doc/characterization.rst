Characterization
================

The function of a cell comes from its own extracted netlist. A DC deck applies every input vector and gives the
truth table, the Liberty function, the arc groups (related pin and timing sense) with their side states, the
leakage of each vector as the power drawn from VPWR and VPB, and the output's small-signal resistance under a
1 uA test current.

Each arc group and side state is simulated over a list of table points in a ``.control`` loop, 24 points to a deck,
so the models load once for 48 transients and a large grid spreads over the workers. Each point takes two transients, one for each input edge, and each starts from the DC state of its input level.
The input is a straight ramp whose 20 % to 80 % time is the index value. Delay is taken between the 50 % points and
transition between 20 % and 80 %. The output must settle within 2 % of its rail before the transient ends. The
stop time allows 24 time constants of the output resistance on the load, and a measure that finds no crossing gets
one retry with a four times longer stop time and the same step limit. A table holds the slowest side state at
every point, with that state's own transition.

Conditional timing groups
-------------------------

An arc group whose related pin switches the output in more than one side state gets, besides its default group,
one timing group per side state with ``when`` and ``sdf_cond``. The truth table decides which arcs get them:
a21oi_2 B1 (three states) and mux2i_1 A0 and A1 (two each). The groups come from the same table decks as the
default, which already simulate every state at every point to find the slowest, so they cost no table transient.
They follow their default group in truth-table order.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - ``when``
     - ``sdf_cond``
   * - sky130_fd_sc_hd__a21oi_2
     - B1 negative_unate
     - ``!A1&!A2``, ``A1&!A2``, ``!A1&A2``
     - ``A1 == 1'b0 && A2 == 1'b0`` and so on, in the same pin order
   * - sky130_fd_sc_hd__mux2i_1
     - A0 negative_unate
     - ``!A1&!S``, ``A1&!S``
     - ``A1 == 1'b0 && S == 1'b0``, ``A1 == 1'b1 && S == 1'b0``
   * - sky130_fd_sc_hd__mux2i_1
     - A1 negative_unate
     - ``!A0&S``, ``A0&S``
     - ``A0 == 1'b0 && S == 1'b1``, ``A0 == 1'b1 && S == 1'b1``

The default group, with no ``when``, keeps at every point and output edge the state with the largest delay and that
state's own transition, so it stays usable by a tool that ignores ``when``. ``characterize`` refuses to write a
cell whose default ``cell_rise`` or ``cell_fall`` is below one of its conditional groups' at any point. Transitions
are not compared that way, and a faster state's transition can lie above the default's (by up to 113 ps on mux2i_1
A1 when ``!A0&S``, at 1.5 ns and 0.5 fF). OpenSTA without case analysis hands on the largest transition of every
group of an arc, so graph-based timing of a stage behind mux2i_1 is slower with the conditional groups than
without. The library report lists each conditional group with its state, its delays at the kit's middle point, the
spread between the states there and that transition excess.

With ``set_case_analysis`` on the side pins (a port or an internal pin), OpenSTA 3.1 disables every other group of
the arc, the default included, and times the state's own group. ``signoff``'s arcs check simulates each
conditional group in its own state.

Each conditional group is an arc group of its own for the grid rule and the unseen-point check, with its own
draw of unseen points. A conditional group that misses the unseen-point bound is left out of the written library
while its default group stays, and its row ``arc:CELL/CORNER/PIN/SENSE/WHEN``, with the worst point, goes to the
library's list of groups left out. Where a state is the slowest, its group and the default share their tables, so
a miss of the conditional group at a point where both tables give the same value is a miss of the default tables
too, and leaves the cell out. The aged library is written by the same code and carries the same groups.

Pin capacitance
---------------

Pin capacitance is written per edge by delay matching balanced over fanouts and receiver loads. a21oi_2, driven
through A1 by a ramp at the kit's middle input transition, drives copies of the pin in each side state, once into
one copy and once into as many copies as load a21oi_2 to its largest kit table load (0.128 pF, at most 64 copies).
The copies' outputs sit on the grid's lightest load in one net and on the cell's largest table load, its
``max_capacitance``, in another. With many copies, copy 0 of each net carries the other load, so that the copy a
path goes on through can be lightly or heavily loaded whatever the other copies drive. Beside the nets, a21oi_2
drives 9 capacitors from 0.7 to 1.6 times the window's value in equal log steps, one transient per edge, and each
capacitor drives a copy of the pin on each of the two loads through a unit-gain voltage source, which draws no
charge from it.

Each net is matched twice. The first match is the capacitor that gives the driver's own 50 % delay, and the second
is the capacitor that gives the same delay from the driver's input to the output of a going-on copy. The second
holds the slew that the receivers' gate-drain (Miller) charge hands to the next stage after the 50 % point, which
the first cannot see. Each match is interpolated in log capacitance between the two sweep points that hold the
pin's delay, and those two points also give the delay's elasticity in the capacitor, d ln(delay) / d ln(C).

One value per edge must serve every side state, fanout and load. A receiver whose output is open switches while
its input still moves and loads the net with its Miller charge, and one whose output is heavily loaded barely
moves and draws less. The written value is the capacitor whose worst error over every match of the pin is the
least. A match's error is its delay taken as the matched delay times (C / matched C) to the power of its
elasticity, relative to the driver's own delay into the copies, so that an error through a going-on copy counts
in the driver's stage as it does on a path. ``capacitance`` is the mean of the two edges.

The library report gives three other methods for every pin as well: the charge over the whole swing, the window
from the start of the input ramp to its 50 % point (the window of CCS's first receiver capacitance), and the
capacitor matched on one copy on the lightest load, the largest over the pin's side states. inv_4 and nor3_1 drive
every pin state at 0.0531 ns and 0.2823 ns, into one copy with its output on the lightest and on the kit's middle
load, and into as many copies as fill their own largest table load (at most 16) with each output on the lightest
load. Their delay into the written capacitors is compared with their delay into the copies. No scalar holds every
check within 10 %, because a fast edge into a heavy load wants the one-copy value and a slow one the full-load
value. The balanced value has the smallest worst error of the four methods, and the report's check table gives
each pin's worst case.

.. list-table::
   :header-rows: 1

   * - Method
     - Worst single-stage error
     - Where
   * - delay matching balanced over fanouts and receiver loads (written)
     - -15.3 %
     - xor2_1 B, nor3_1 into 11 copies, rising
   * - delay matching on one copy
     - -22.8 %
     - a21oi_2 B1, nor3_1 into 10 copies, rising
   * - window to the input's 50 % point
     - -21.3 %
     - inv_4 A, nor3_1 into 5 copies, rising
   * - whole swing
     - +22.4 %
     - nor3_1 B, nor3_1 into 16 copies, falling

These figures come from ``make library`` on commit f8b4958 (``reports/library_tt.md``). The receiver loads and the
match through a going-on copy were added for the misses of the path bench (``doc/design_review.rst`` case 176),
after a sweep of inv_4 A's two values on patched copies of the library had shown which values serve its designs.
No value is taken from that sweep, and every written value comes from the matching decks alone. The whole paths of
``doc/paths.rst`` judge the written values.

Grids and unseen points
-----------------------

The kit's seven index values per axis are too coarse for the bound of 5 % or 2 ps between points, so each cell
reads its axes from ``tests/cases/grids/CELL.toml``, which ``apex-drift grid CELL`` writes. The refinement starts
from the kit's tt axes. Each round simulates the midpoint of every interval on both axes and the centre of every
grid cell, and compares them with bilinear interpolation of all four tables of every default and conditional
group. An interval whose
midpoint misses 2.5 % or 1 ps, half the bound, is split at that midpoint. A centre that misses alone splits the
axis whose neighbouring midpoints miss by more. After six rounds, or past 16 points on an axis, a miss that still
stands is an error that names the cell, arc, table and point, and no file is written. The file records the rounds
and every off-grid point that the refinement simulated. The library gives each refined size a table template of
its own, named in the kit's style (``del_1_13_15``), because ABC refuses a table whose index is longer than its
template's.

``apex-drift unseen`` then checks the written library. For every cell and timing group it draws 48 points as a
Latin hypercube in log transition and log load over the whole grid, so each axis's range holds one point in each
of 48 strata, and one more in the last interval of both axes. The draw is fixed by a base seed and the group's
name (cell, related pin, sense and ``when``). A default group is compared with the slowest side state, a
conditional group with the states that its ``when`` allows. A conditional group that the library lacks must be
named in the library's list of groups left out, or the command fails. No
point lies on a grid value of either axis or on a point that the refinement simulated, and a library whose axes
differ from its grid file is refused. Fixed extra points of a cell come from ``tests/cases/unseen/CELL.toml``.
Each point is simulated with the table deck, and the error of each of the four tables is \|table - direct\| over
5 % of direct or 2 ps, whichever is larger. The command prints the worst as ``error_over_bound`` with its point,
writes every comparison to ``build/lib/unseen.csv`` and adds a section per arc group to ``build/lib/report.md``.
``make library`` runs it with ``--gate`` on the written library after characterization, and the ``fresh_unseen`` bench
of ``signoff`` then finds its decks in the cache.

``characterize`` stops with exit 2 when a cell has no grid file. ``--kit-axes`` characterizes on the kit's axes
instead, which the tests use to show the miss that refinement removes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Grid
     - Rounds
     - Transients of the refinement
     - Arc groups
     - Unseen points a group
     - Worst error over bound
   * - sky130_fd_sc_hd__inv_4
     - 13 x 15
     - 4
     - 1,450
     - 1
     - 52
     - 0.333 (cell_fall at 0.399 ns and 20.9 fF)
   * - sky130_fd_sc_hd__nor3_1
     - 13 x 8
     - 3
     - 2,250
     - 3
     - 49
     - 0.406 (B, cell_fall at 1.30 ns and 36.4 fF)
   * - sky130_fd_sc_hd__a21oi_2
     - 13 x 12
     - 3
     - 5,750
     - 3, and 3 conditional
     - 49
     - 0.393 (B1 when ``!A1&A2``, cell_fall at 1.45 ns and 4.8 fF)
   * - sky130_fd_sc_hd__mux2i_1
     - 12 x 12
     - 3
     - 6,348
     - 4, and 4 conditional
     - 49
     - 0.379 (A1, fall_transition at 36.8 ps and 0.6 fF)
   * - sky130_fd_sc_hd__xor2_1
     - 11 x 9
     - 3
     - 2,856
     - 4
     - 49
     - 0.479 (B negative, cell_fall at 1.23 ns and 45.1 fF)

The unseen-point check of all five cells runs 2,554 transients, 686 of them for the seven conditional groups.
mux2i_1 was refined again once its conditional groups were compared on their own, because on its former 11 x 10
grid A0 when ``A1&!S`` missed the rule by 1.18 times (``cell_fall`` at 0.8629 ns and 4.22 fF). a21oi_2 keeps its
grid, whose worst test point is 0.994 of the rule's bound.

Cells left out
--------------

``characterize`` judges every cell before it writes the library. It writes a candidate library of all the cells to
``build/lib/candidate/`` and reads it back. For each cell it takes the median of \|own - kit\| / \|kit\| over every
point of the cell's delay and slew tables, with the kit's table of the same pin, sense and name interpolated at
the points of the refined grid, and it runs the unseen-point check on the candidate. A cell whose kit median is
over 10 % or whose worst unseen-point error is over the bound is left out of ``build/lib/tt_025C_1v80.lib``. Its
row, ``apex-drift:liberty:CELL/tt/present`` with both figures, goes to ``build/lib/tt_025C_1v80.left_out``, and the
same row with the same figures must stand in ``signoff/pending``, or ``make check`` fails. The table "Cells written"
of ``build/lib/report.md`` gives both figures of every cell. When every cell misses, the command writes the list,
writes no library and exits 1. The library, its list and its candidate are removed at the start of every run, so
a failed run leaves none of them behind.

``--keep-all`` writes every cell unjudged and no list, so the pending check fails after it. Only ``make bench-runner`` uses it.

After ``signoff run``, ``apex-drift kit-report --gate`` reads ``signoff``'s per-entry comparison
(``build/signoff/apex-drift/models/reference.tt.csv``) against the written library and writes
``build/lib/kit_error.md``. It gives the median and worst error of every cell and of every arc class (cell, related
pin, sense and table), and the signed median over each half of both axes. It fails when a written cell's median
is over 10 %, which would mean that the judgement of ``characterize`` let the cell through.

Kit error
---------

``reports/kit_error_tt.md`` breaks the kit error down by cell and arc class. Against the kit's tt tables the written
tables are slow wherever the output is driven through two or three devices in series, and close where it is
driven through one.

.. list-table::
   :header-rows: 1

   * - Cell
     - Kit median
     - Largest signed medians by table
   * - sky130_fd_sc_hd__inv_4
     - 2.96 %
     - cell_rise +3.0 %
   * - sky130_fd_sc_hd__nor3_1
     - 9.15 %
     - rise_transition +17.7 % to +18.1 %, cell_rise +14.7 % to +18.2 % (three PMOS in series)
   * - sky130_fd_sc_hd__a21oi_2
     - 4.54 %
     - A1 cell_fall +11.5 %
   * - sky130_fd_sc_hd__mux2i_1
     - 5.38 %
     - A0 and S rise tables +8 %, cell_fall when ``A1&!S`` and ``A0&S`` -13.2 % and -16.3 %
   * - sky130_fd_sc_hd__xor2_1
     - 9.50 %
     - rise_transition +11.1 % to +12.2 %, cell_rise +7.6 % to +11.5 %, negative-unate cell_fall +7.9 % to +10.6 %

These medians come from the clean-clone CI run of commit 009ba66 and cover every timing group. The kit has one
group per arc, which ``signoff``'s reference check and ``kit-report`` compare with every state's group. The kit's
mux2i_1 tables lie close to the slowest state, so the faster states' ``cell_fall`` groups read 13 % to 16 % fast,
and the conditional groups moved the medians of a21oi_2 from 3.80 % and of mux2i_1 from 4.86 % (commit 43935db),
mux2i_1 on its refined 12 x 12 grid.

xor2_1's figure comes from its rise tables, whose pull-up runs through two pfet_01v8_hvt in series, and from the
falls of its negative-unate arcs, which run through two nfet_01v8 in series. Its rise_transition is 10.9 % to
12.4 % slow at every transition for loads of 6 fF and more, up to the heaviest load (77 fF), where the cell's own
capacitance hardly counts, so the difference lies in the drive of the series devices and not in the load or the
input edge. At the heaviest load the fall transitions of its negative-unate arcs are 12.7 % slow and those of its
positive-unate arcs, through one NMOS, 3.5 %. inv_4, built from the same PMOS unstacked, is within 0.3 % at heavy
load, and nor3_1 with three PMOS in series is 18 % slow. a21oi_2, a 2x cell with a two-high PMOS
stack, is within about 1 % at heavy load, so stack depth alone does not set the error.

The following was run to find the cause, with the ``characterize --keep-all`` of commit 1f357f2 on copies of the
project, and compared with a script that is not committed.

.. list-table::
   :header-rows: 1

   * - Run
     - inv_4
     - nor3_1
     - xor2_1
     - xor2_1 rise_transition at the heaviest load
   * - extracted netlist, model entry continuous (the product)
     - 2.96 %
     - 9.15 %
     - 9.50 %
     - +12.2 %
   * - the kit's schematic netlist
     - 5.21 %
     - 9.58 %
     - 8.79 %
     - +10.2 %
   * - extracted netlist without its wire capacitors
     - 4.03 %
     - 6.59 %
     - 6.29 %
     - not computed
   * - model entry combined
     - 2.96 %
     - 9.15 %
     - 9.50 %
     - +12.2 %
   * - the kit's older discrete models (``libs.tech/ngspice``)
     - 8.26 %
     - 7.88 %
     - 2.34 %
     - +0.6 %

Side state and sense grouping are ruled out by structure, because each of xor2_1's four arc groups has one side
state and the kit's four timing groups carry no ``when``. The extracted netlist sets the light-load end only, and
the schematic netlist leaves the heavy-load deficit in place. The two model entries give the same tables,
because the combined entry loads the same FET models. The older discrete models bring xor2_1 to 2.34 % but move
inv_4 to 8.26 %, so neither model set on this machine matches all three cells, and the gap between the stacked
cells and inv_4 at heavy load stays near 12 points (xor2_1) and 17.5 points (nor3_1). The likely cause is that
the kit's tables give series stacks more drive than these models do. What in the kit's own characterization
does so is not on this machine. The input waveform and the body effect were not varied.
