Mapping and timed paths
=======================

Yosys mapping
-------------

``make paths`` maps the 4-bit adder with sum parity of ``tests/cases/paths/adder4_parity.v`` onto the written
library with Yosys (``read_liberty -lib``, ``read_verilog``, ``synth -noabc``, ``abc -liberty``), proves the mapped
netlist equivalent to the RTL with a SAT miter over every input, and times it with OpenSTA (``read_liberty``,
``read_verilog``, ``link_design``, ``report_checks``) against a 5 ns virtual clock, with the inputs driven by inv_4 and
5 fF on every output. A missing tool or design file, a tool line that begins with a warning or error, a netlist
that uses no cell or a cell that the library lacks, a failed proof, a report with no path or no slack, or a tool
that runs past ``PATHS_TIMEOUT`` (300 s) fails the step. The report ``build/paths/report.md`` lists all five cells,
with the instances of each, how many of them have a pin tied to a constant and how many have two pins on one net,
and the worst path. A cell that the library lacks is marked so.

ABC's ``&nf`` mapper needs a buffer and a two-input NAND or NOR, and it never ties pins of a wider cell together, so
on the five cells alone it crashes (status 11) before it maps anything. The kit's own Liberty trimmed to the same
five cells crashes in the same way. ``tests/cases/paths/views.awk`` therefore adds two views of the written cells to
the copy of the library that ABC reads: a two-input NOR or NAND from the first of nor3_1 (C = 0), a21oi_2
(A2 = 1) and mux2i_1 (A0 = 0), and a buffer from two inv_4. ``techmap`` with ``views_map.v`` expands each view back
into its cells, so the written netlist, the proof and OpenSTA see the written library alone. This departs from
mapping onto the written library alone and stands in ``signoff/pending`` as ``todo:paths:abc-views``. Giving ABC the
views as a second file (``abc -liberty LIB -liberty VIEWS``) maps the five cells but fails on a two-cell library,
because ABC refuses a file with two cell classes.

Each view ties its spare pin to the constant that leaves the two-input function, and Yosys writes the tie as
``1'h0`` or ``1'h1``. A pin tied to another input would load that input's driver twice, and OpenSTA would time the
two pins as if they switched one at a time. A constant tie also leaves the cell in the side state that its table
holds for the remaining arcs.

Yosys runs with a short ``TMPDIR`` of its own, because with ``TERM`` unset it hangs once the path of its ABC script
grows past 80 columns, and because it caches a Liberty file under ``TMPDIR`` by path and a one-second modification
time.

``make paths-aged`` maps and proves the same design onto the aged library into ``build/paths/aged/``, and adds
its cell table and proof to ``build/paths/report.md`` under "Mapping onto tt_025C_1v80_aged.lib", so the
mapping report names both written libraries. ``make check`` runs it after the derate. A view keeps the default
timing groups of its cell alone, because a conditional group's ``when`` can name the pin that the view ties.

``make paths-test`` runs 42 cases of the driver on copies of the committed sample in ``build/paths-test/``. They map
and prove the sample and libraries of inv_4 with each of the three two-input views, where the view's cell must
carry a constant pin. Each view, expanded alone, is proved against its two-input function on all four input
vectors. The cases require a failure for a missing, truncated or malformed library, for an inverter alone, for a
view tied to the wrong constant (nor3_1 C = 1, in the proof of the adder and in the view's own vectors), for a
planted edit that leaves the file unchanged, for a NAND offered as a NOR, for a missing design file or tool, for
stub tools that warn, time out or print no path or no slack, and for an output folder that holds the library, the
cases or the repository. A library rewritten at the same path must be read afresh, and the driver must run under
``env -i`` with an empty ``HOME``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Instances
     - With a constant pin
     - With tied pins
   * - sky130_fd_sc_hd__inv_4
     - 6
     - 0
     - 0
   * - sky130_fd_sc_hd__nor3_1
     - 4
     - 4 (C = 0)
     - 0
   * - sky130_fd_sc_hd__a21oi_2
     - 4
     - 0
     - 0
   * - sky130_fd_sc_hd__mux2i_1
     - 0
     - 0
     - 0
   * - sky130_fd_sc_hd__xor2_1
     - 11
     - 0
     - 0

The worst path of this report runs from ``b[0]`` to ``parity`` and arrives at 1.5508 ns, with inv_4 driving every
input. The cell counts come from ``make paths`` in ``make check`` on a clean clone of commit 542350a, and the
arrival from ``make paths`` on commit f8b4958. The mapping uses
no mux2i_1, so this path does not exercise its tables. That path is false (see "Timed paths"), and the timed paths
are judged against ngspice below.

Timed paths
-----------

``make timed-paths`` runs ``apex-drift paths --corner tt --with-aged --gate``, which times every design listed in
``tests/cases/paths/bench.toml`` with OpenSTA and simulates the same paths with every cell at transistor level, once
with the fresh library on ``build/netlist/tt/`` and once with the aged library on ``build/netlist/tt_aged/``. The
bench holds the adder, which ``make paths`` maps, and five designs mapped by hand, whose nets are loaded by real
receivers towards the drivers' ``max_capacitance``, so that their edges reach about 1 ns:

.. list-table::
   :header-rows: 1

   * - Design
     - Netlist
     - Receivers
   * - ``loaded_nets``
     - ``loaded_nets.v``
     - three paths through every cell, the receivers' outputs open
   * - ``loaded_receivers``
     - ``loaded_receivers.v``
     - path a of ``loaded_nets`` with every inv_4 receiver's output a port on 0.1 pF
   * - ``heavy_receivers``
     - ``loaded_receivers.v``
     - the same with every receiver's output on 0.4 pF
   * - ``max_receivers``
     - ``loaded_receivers.v``
     - the same with every receiver's output on 0.56 pF (inv_4 ``max_capacitance`` 0.563 pF)
   * - ``heavy_fanout``
     - ``heavy_fanout.v``
     - four inv_4, the first three each driving 40 inv_4 (0.44 pF) with open outputs

A design is named by its constraints file, so two designs can share a netlist. Each design's results go to ``build/paths/DESIGN/CORNER/`` and its sections to
``build/paths/report.md``. The row ``timed_path_error`` of ``signoff`` holds the worst error over every design and
both libraries to 10 %. It is an accuracy gate, so a miss fails CI and never
stands in ``signoff/pending``. The design stays mapped onto the fresh library, and a cell that the aged library
lacks stops the run with its name before anything is timed.

Each design's constraints are in a file of its own next to it (``adder4_parity.toml``, ``loaded_nets.toml`` and so
on). Each sets one input transition of 0.1 ns (20 % to 80 %) on every input and one load on every output
(``output_load_pf``), and may give named outputs loads of their own (a table ``port_loads_pf``). Every output stays
within its driver's ``max_capacitance``. ``sta/paths.tcl`` reads the written library and the mapped netlist,
sets the transition with ``set_input_transition`` and no driving cell, so that ngspice can apply the ramp of the
characterization decks, and reports every path to each output with each edge, longest first. The report is read
line by line, and a line of any form that the reader does not know fails the run with its line number. OpenSTA
reports a path once for each timing group that a stage may take, so a cell with conditional groups repeats its
paths. A path whose start, pins and edges repeat an earlier one is set aside, and the first (the longest, through
the default groups) is kept. A query that reaches the 5,000 paths that the script asks for fails the run, because
a distinct path could then be missing.

A path is sensitized when, with every other input held, the start input switches with the path's edge, every net
of the path switches with its stage's edge, and every other input of each cell on the path holds. An input tied to
the pin that the path enters by switches with it and is not held. The bench evaluates the netlist from the cells'
Liberty functions over every input vector (2^9 for the adder). For each output and edge it times the longest path that some vector
sensitizes and names the longer ones as false. Among the sensitizing vectors it prefers one that gives every
stage the side state that the stage's table holds at the stage's transition and load (the slowest one, found by
running the table deck at that point in each side state), then the one with the most such stages. Ties go to the
lowest vector, whose bit k is the k-th input bit in declaration order, each bus from bit 0. The report names the
rule that chose each vector.

One deck per path (``decks/path.sp``) instantiates every cell of the design from ``build/netlist/tt/`` (or ``tt_aged``), ties a pin on ``1'h0`` to
``vgnd`` and one on ``1'h1`` to ``vpwr``, holds the inputs at the vector's levels and ramps the start input from its DC
level. The delay runs from the start's 50 % point to the last 50 % crossing of the endpoint in its edge, so a
glitch before the final edge is passed. Each path net must start and end within 2 % of its levels, and the endpoint must reach 98 % or 2 % of its
rail, or the deck runs once more four times as long. The report gives each stage's delay and 20 % to 80 % slew
beside STA's. The error of a path is \|STA − ngspice\| / ngspice.

.. list-table::
   :header-rows: 1

   * - Start
     - End
     - Edges
     - Stages
     - STA (ns)
     - ngspice (ns)
     - Error
   * - b[0]
     - carry_out
     - rise to rise
     - 9
     - 1.4511
     - 1.4085
     - 3.03 %
   * - a[0]
     - carry_out
     - fall to fall
     - 9
     - 1.0673
     - 1.0374
     - 2.88 %
   * - b[0]
     - parity
     - rise to rise
     - 7
     - 1.3951
     - 1.3801
     - 1.09 %
   * - b[0]
     - parity
     - rise to fall
     - 7
     - 1.2988
     - 1.2677
     - 2.45 %
   * - a[0]
     - sum[0]
     - fall to rise
     - 2
     - 0.5695
     - 0.5667
     - 0.49 %
   * - a[0]
     - sum[0]
     - fall to fall
     - 2
     - 0.4481
     - 0.4323
     - 3.67 %
   * - a[0]
     - sum[1]
     - fall to rise
     - 3
     - 0.6486
     - 0.6541
     - 0.84 %
   * - b[0]
     - sum[1]
     - rise to fall
     - 3
     - 0.5784
     - 0.5648
     - 2.41 %
   * - b[0]
     - sum[2]
     - rise to rise
     - 5
     - 0.9793
     - 0.9581
     - 2.21 %
   * - b[0]
     - sum[2]
     - rise to fall
     - 5
     - 0.9145
     - 0.8913
     - 2.60 %
   * - b[0]
     - sum[3]
     - rise to rise
     - 7
     - 1.3151
     - 1.2883
     - 2.08 %
   * - b[0]
     - sum[3]
     - rise to fall
     - 7
     - 1.2503
     - 1.2189
     - 2.57 %

These figures come from ``make timed-paths`` on commit f8b4958, and ``reports/paths_tt.md`` holds the run's report
with every stage, the aged library's too (worst 3.83 %). Every path's vector put each stage in its table's side
state. The 33 longer paths that no vector sensitizes are false, among them OpenSTA's worst, a[0] fall to parity
rise at 1.5502 ns, because a[0] and b[0] reach ``_24_`` both through A2 and through B1. STA is slow on 11 of the 12
paths, because the written pin capacitances are balanced over slow edges as well, and the adder's edges are fast.

``loaded_nets`` has three paths, each timed from both edges of its input:

.. list-table::
   :header-rows: 1

   * - Start
     - Stages
     - Edges
     - STA (ns)
     - ngspice (ns)
     - Error, fresh
     - Error, aged
   * - a (inv_4, then four nor3_1 each driving three inv_4)
     - 5
     - fall to rise
     - 1.8199
     - 1.9191
     - 5.17 %
     - 5.11 %
   * - a
     - 5
     - rise to fall
     - 2.4132
     - 2.5831
     - 6.58 %
     - 6.62 %
   * - b (inv_4, a21oi_2, mux2i_1, xor2_1, inv_4)
     - 5
     - rise to rise
     - 1.4240
     - 1.4324
     - 0.59 %
     - 0.27 %
   * - b
     - 5
     - fall to fall
     - 1.6771
     - 1.7896
     - 6.29 %
     - 6.34 %
   * - c (four inv_4, each driving eight inv_4)
     - 4
     - rise to rise
     - 0.5613
     - 0.5889
     - 4.70 %
     - 4.65 %
   * - c
     - 4
     - fall to fall
     - 0.6586
     - 0.6911
     - 4.70 %
     - 4.61 %

STA and ngspice are given for the fresh library. STA is early on every path of ``loaded_nets``, whose receivers'
outputs are open, so their Miller charge loads each net while its edge still moves.

The worst path of each design of the bench:

.. list-table::
   :header-rows: 1

   * - Design
     - Worst path
     - STA (ns)
     - ngspice (ns)
     - Error, fresh
     - Error, aged
   * - ``adder4_parity``
     - a[0] fall to sum[0] fall
     - 0.4481
     - 0.4323
     - 3.67 %
     - 3.83 %
   * - ``loaded_nets``
     - a rise to y fall
     - 2.4132
     - 2.5831
     - 6.58 %
     - 6.62 %
   * - ``loaded_receivers``
     - a rise to y fall
     - 2.4132
     - 2.2994
     - 4.95 %
     - 5.09 %
   * - ``heavy_receivers``
     - a rise to y fall
     - 2.4132
     - 2.2140
     - 9.00 %
     - 9.14 %
   * - ``max_receivers``
     - a rise to y fall
     - 2.4132
     - 2.2045
     - 9.46 %
     - 9.61 %
   * - ``heavy_fanout``
     - c rise to w rise
     - 2.1281
     - 2.3172
     - 8.16 %
     - 8.10 %

STA gives y the same arrival whatever its receivers drive, because it cannot see a receiver's own load, while
ngspice spans the open receivers of ``loaded_nets`` (early) to the receivers on 0.56 pF of ``max_receivers``
(late). One capacitance per edge must serve that whole spread, and the balanced value of
``doc/characterization.rst`` puts it near the middle. These figures come from the same run.

Two figures that ``signoff`` does not simulate are checked at one point each by the unit tests. The STA arrival of
a two-stage path of ``tests/cases/paths/three_gates.v`` is recomputed from the written tables at the report's slews
and loads within 1 %, and the delay of one inv_4 in a path deck (``tests/cases/paths/one_stage.v``) matches the table
deck within 1 % on both edges. Swapped tables, a swapped edge or twice the delay miss by more than 1 % in both.

OpenSTA carries the worst slew of every arc into a pin, and a pin's capacitance is balanced over its side states,
so STA can run slow on stages behind an xor2_1. A nor3_1 with C tied to B, timed by STA as if B switched alone,
misses the bound by far when both rise together (``tests/cases/paths/tied_nor.v``, 53.2 %). It stands in
``signoff/pending`` as ``paths:tied_nor``. The mapping views tie spare pins to constants, so the adder holds no tied
pin. 14 of its 66 timed stages are nor3_1 cells with C = 0, and the report counts them.

When nor3_1 drives xor2_1 B pins to near its ``max_capacitance``, each pin draws about 5.25 fF with A low and
3.86 fF with A high and its output heavily loaded, while the library holds one value per edge (4.411 fF rising).
A path that ends on such a net misses the bound whichever value is written. ``tests/cases/paths/xor_endpoint_low.v``
(A low) is 13.94 % early and ``xor_endpoint_high.v`` (A high, each xor2_1 output on 76.9 fF) is 11.85 % late. On
copies of the fresh library with that one value raised to 4.55 fF they give 11.64 % and 14.84 %, and at 4.65 fF
9.98 % and 17.00 %. A path that goes on through one of the xor2_1 cells gains that cell's own stage.
``xor_fanout.v`` (nine receivers, A low) is 10.03 % early, 10.05 % aged, and ``xor_fanout_ten.v`` is 10.33 %.
Three changes to the way pin capacitance is balanced were tried against them and left out, because each left
another design of the bench over the bound (``doc/design_review.rst`` case 177). All four stand in
``signoff/pending`` outside the bench, and
``PathsRun.DesignsOutsideTheBenchStandPendingWhileTheyMiss`` holds each row to its fresh figure. These figures come
from ``apex-drift paths`` on the libraries of commit f8b4958.
