# apex-drift

apex-drift is a C++17 regression bench for defect-centric variability on the sky130 process. It runs the maximum
current fluctuation (MCF) method on six sky130_fd_pr devices, derates five sky130_fd_sc_hd cells with the fitted
threshold shifts into fresh and aged Liberty, and watches how the results move when the model files, the ngspice
options, the corner or the temperature change. Every number comes from the bench's own ngspice runs.

The bench drives ngspice 45 in batch mode with decks filled from the templates in `decks/`, reads what `.measure`
and `echo` print, and caches each run under the SHA-256 of its deck with every model file expanded. The design is
in `doc/design_review.rst`, the CI time table in `doc/ci_time.rst` and the sign-off configuration in `signoff/`.

## Running it

On a fresh machine you need one of two commands, run from the project root. Each installs the Debian packages
that are missing (with `apt-get`, as root) before it builds.

| Command | What it does |
| --- | --- |
| `make run` | characterizes the five cells, leaves out any that misses the kit median or the unseen-point bound, checks the written tables at unseen points, sweeps the Id-Vg tables, draws the MCF traces and fits them, maps the adder onto the library, times its paths against ngspice, and prints where the library (`build/lib/tt_025C_1v80.lib`) and the reports are |
| `make check` | builds, runs the unit tests, writes the library, maps a small design onto it and times its paths against ngspice, writes the Id-Vg tables, the MCF samples and the fit afresh, runs `signoff run signoff/apex-drift.toml`, breaks the kit error down, prints `signoff/pending` and ends with `check: N passed, N failed` |

`$PDK_ROOT` must name the folder that holds `sky130A`. The bench also needs `ngspice`, `sta`, `yosys`,
`yosys-abc` and `signoff` on the `PATH`. These come with the machine, not from a package, and `make deps` stops
with a message if one is missing.

## Sign-off

The project's sign-off is the `signoff` command, a tool that the bench needs and does not contain. `make check`
runs it whole, and its last line is the verdict. Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`, the one list of what is not built or not met yet.
CI fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

`signoff/apex-drift.limits.toml` is a locked copy of the specification's limits and must not be edited. It
holds the kit, the tt corner, the five cells and the specification's rows of every stage that is built.
`signoff/apex-drift.toml` includes it and adds the bench's simulation options, the committed Liberty sample, the
benches that print the rows' figures and the planted faults. The row `fresh_unseen_error` of the `fresh_unseen`
bench is an accuracy gate, so a miss fails CI and never stands in `signoff/pending`. A cell whose own figures
miss is left out of the library instead, and stands in `signoff/pending` by name with its errors until it passes
(see "Cells left out").

## Results

| Cell | Grid | Kit median error of delays and slews | Worst unseen-point error over bound | Written |
| --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | 13 x 15 | 2.96 % | 0.333 | yes |
| sky130_fd_sc_hd__nor3_1 | 13 x 8 | 9.15 % | 0.406 | yes |
| sky130_fd_sc_hd__a21oi_2 | 13 x 12 | 3.80 % | 0.379 | yes |
| sky130_fd_sc_hd__mux2i_1 | 11 x 10 | 4.86 % | 0.379 | yes |
| sky130_fd_sc_hd__xor2_1 | 11 x 9 | 9.50 % | 0.479 | yes |
| all five | | 5.37 % (bound 10 %) | 0.479 (bound 1) | |

These figures come from `make check` on a clean clone of commit b3b7c4e at tt_025C_1v80. The kit median and the
unseen-point error of each cell are the figures by which `characterize` judged it, and `apex-drift kit-report`
gave the same kit medians from `signoff`'s per-entry comparison. The whole median is `signoff`'s figure
`kit_median_error_tt_extracted_pct`. liberty, logic, arcs (150 of 150) and reference pass for all five cells.
nor3_1 and xor2_1 lie closest to the kit bound (see "Kit error"). On the kit's 7 x 7 axes inv_4 gave a kit
median of 2.14 % and missed the unseen-point bound, so `characterize --kit-axes` leaves it out.

| MCF figure | Value | Bound |
| --- | --- | --- |
| `mcf_guards.delta_id_vs_direct_pct`, worst of 18 | 1.3e-6 % | at most 1 % |
| `mcf_guards.hand_trace_mcf_na` | 9.25 nA | 9.24 to 9.26 nA |
| `mcf_guards.amplitude_ks_over_critical` | 0.679 | at most 1 |
| `mcf.width_40dut_nt10_pct` | 13.95 % | 13 % to 15 % |
| `mcf.n_error_over_width`, 90 values | 80 within W, worst 1.64 | at most 1; the 10 misses stand in `signoff/pending` |

These come from `make check` on a clean clone of commit 8b1a4a6.

The worst of the 12 timed paths of the mapped adder is 3.23 % from ngspice, against the bound of 10 %
(`timed_path_error`, from `make check` on a clean clone of commit 542350a; see "Timed paths").

## Commands

| Command | Purpose |
| --- | --- |
| `apex-drift characterize --cells inv_4,nor3_1 --corner tt` | write the Liberty library of the chosen cells that meet the kit median and the unseen-point bound |
| `apex-drift grid CELL` | refine the cell's table grid and write `tests/cases/grids/CELL.toml` |
| `apex-drift unseen` | check the written tables at unseen points against direct runs (`--lib FILE`, default `build/lib/tt_025C_1v80.lib`; `--gate` exits 1 on a miss) |
| `apex-drift kit-report` | break `signoff`'s comparison with the kit down by cell and arc class into `build/lib/kit_error.md` (`--csv FILE`, `--lib FILE`; `--gate` exits 1 on a written cell over 10 %) |
| `apex-drift truth CELL` | print a cell's function and its arc groups with their side states |
| `apex-drift header` | print what is read from the kit's tt Liberty header |
| `apex-drift idvg --corner tt` | sweep the Id-Vg tables of the six devices into `build/idvg/CORNER/` (`--devices LIST` for some) |
| `apex-drift delta-id DEVICE --bias V --shift V` | print the current step that a threshold shift takes at a sensing bias, from the table |
| `apex-drift mcf --corner tt` | draw the defect traces of every case and write their MCF per window to `build/mcf/CORNER/` (`--cases FILE`) |
| `apex-drift mcf-guards` | print the MCF step's guard figures, as the `mcf_guards` bench does |
| `apex-drift fit --corner tt` | fit the counts and the shift law back from `build/mcf/` and judge every count against W |
| `apex-drift mcf-figures` | print the MCF stage's figures from `build/mcf/`, as the `mcf` bench does |
| `make netlists` | copy `signoff extract` netlists to `build/netlist/tt/` |
| `make grids` | refine the grids of the characterized cells |
| `make samples` | refresh the committed sample `lib/tt_025C_1v80.lib` |
| `make paths`, `make paths-test` | map `tests/cases/paths/adder4_parity.v` onto the written library (or `LIB=FILE`) and time it, or run the mapping driver's failure cases |
| `apex-drift paths` | time the mapped adder's longest sensitized path of each output edge with OpenSTA and with ngspice (`--lib FILE`, `--design FILE` for other constraints, `--gate` exits 1 over 10 %); `make timed-paths` runs it |
| `make reports` | copy the short reports of the last `make check` to `reports/` (library, kit error, mapping and timed paths, Id-Vg and MCF) |
| `make bench-mcf`, `make bench-fit` | time the MCF stage or the fit on one core, median of three runs, with its peak memory |
| `make bench-runner` | time the inv_4 decks raw through ngspice against the bench with an empty cache |

Every command takes `--settings FILE`, a TOML file with any of the keys below, and the options `--kit`,
`--corner`, `--temp`, `--model-entry`, `--jobs` and `--no-cache` over it.

| Key | Default | Meaning |
| --- | --- | --- |
| `kit` | `sky130hd` | process kit |
| `model_entry` | `continuous` | `continuous` loads `combined/continuous/sky130.lib.spice`, `combined` loads `combined/sky130.lib.spice` |
| `corner` | `tt` | tt, ss, ff, sf or fs |
| `temp` | 25 | temperature in C, from -40 to 125 |
| `vdd` | 1.8 | supply in V |
| `reltol`, `gmin`, `method` | 1e-4, 1e-15, trap | ngspice options written into every deck |
| `jobs` | nproc | ngspice workers, one thread each |
| `cache` | `build/cache` | run cache, also set by `$APEX_DRIFT_CACHE` |

A gmin of 1e-15 is the default because 1e-12 puts a conductance across every junction that dominates the
leakage of a cell. For inv_4 with its input low, the `arcs` check of `signoff run` reported 13.78 pW at a gmin of
1e-12 and 0.83 pW at 1e-15. `signoff/apex-drift.toml` passes the
same options to `signoff`.

Bad input exits 2 with a message that names the problem and writes nothing. A failed ngspice run exits 1 and
names the deck and its log in `build/runs/PID-WORKER/`.

## Characterization

The function of a cell comes from its own extracted netlist. A DC deck applies every input vector and gives the
truth table, the Liberty function, the arc groups (related pin and timing sense) with their side states, the
leakage of each vector as the power drawn from VPWR and VPB, and the output's small-signal resistance under a
1 uA test current.

Each arc group and side state is simulated over a list of table points in a `.control` loop, 24 points to a deck,
so the models load once for 48 transients and a large grid spreads over the workers. Each point takes two transients, one for each input edge, and each starts from the DC state of its input level.
The input is a straight ramp whose 20 % to 80 % time is the index value. Delay is taken between the 50 % points and
transition between 20 % and 80 %. The output must settle within 2 % of its rail before the transient ends. The
stop time allows 24 time constants of the output resistance on the load, and a measure that finds no crossing gets
one retry with a four times longer stop time and the same step limit. A table holds the slowest side state at
every point, with that state's own transition.

Pin capacitance is written per edge by delay matching: the capacitor that gives a21oi_2, driven through A1 by a
ramp at the kit's middle input transition, the same 50 % delay into it as into the pin, with the pin's output on
the grid's lightest load. A pin keeps the largest value over its side states, and `capacitance` is the mean of the
two edges. The library report gives two other methods for every pin as well: the charge over the whole swing, and
the window from the start of the input ramp to its 50 % point (the window of CCS's first receiver capacitance).
Single-stage checks choose between the window and matching, and the path figures play no part in the choice. inv_4
and nor3_1 drive every pin state at 0.0531 ns and 0.2823 ns, with the pin's output on the lightest and on the kit's
middle load, and their delay into the written capacitor is compared with their delay into the pin. The method with
the smaller worst error is written: 7.0 % for matching against 7.7 % for the window and 13.0 % for the whole swing,
in the clean-clone CI run of commit 542350a (`reports/library_tt.md`).

## Grids and unseen points

The kit's seven index values per axis are too coarse for the bound of 5 % or 2 ps between points, so each cell
reads its axes from `tests/cases/grids/CELL.toml`, which `apex-drift grid CELL` writes. The refinement starts
from the kit's tt axes. Each round simulates the midpoint of every interval on both axes and the centre of every
grid cell, and compares them with bilinear interpolation of all four tables of every arc group. An interval whose
midpoint misses 2.5 % or 1 ps, half the bound, is split at that midpoint. A centre that misses alone splits the
axis whose neighbouring midpoints miss by more. After six rounds, or past 16 points on an axis, a miss that still
stands is an error that names the cell, arc, table and point, and no file is written. The file records the rounds
and every off-grid point that the refinement simulated. The library gives each refined size a table template of
its own, named in the kit's style (`del_1_13_15`), because ABC refuses a table whose index is longer than its
template's.

`apex-drift unseen` then checks the written library. For every cell and arc group it draws 48 points as a Latin
hypercube in log transition and log load over the whole grid, so each axis's range holds one point in each of 48
strata, and one more in the last interval of both axes. The draw is fixed by a base seed and the arc's name. No
point lies on a grid value of either axis or on a point that the refinement simulated, and a library whose axes
differ from its grid file is refused. Fixed extra points of a cell come from `tests/cases/unseen/CELL.toml`.
Each point is simulated with the table deck, and the error of each of the four tables is |table - direct| over
5 % of direct or 2 ps, whichever is larger. The command prints the worst as `error_over_bound` with its point,
writes every comparison to `build/lib/unseen.csv` and adds a section per arc group to `build/lib/report.md`.
`make library` runs it with `--gate` on the written library after characterization, and the `fresh_unseen` bench
of `signoff` then finds its decks in the cache.

`characterize` stops with exit 2 when a cell has no grid file. `--kit-axes` characterizes on the kit's axes
instead, which the tests use to show the miss that refinement removes.

| Cell | Grid | Rounds | Transients of the refinement | Arc groups | Unseen points a group | Worst error over bound |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | 13 x 15 | 4 | 1,450 | 1 | 52 | 0.333 (cell_fall at 0.399 ns and 20.9 fF) |
| sky130_fd_sc_hd__nor3_1 | 13 x 8 | 3 | 2,250 | 3 | 49 | 0.406 (B, cell_fall at 1.30 ns and 36.4 fF) |
| sky130_fd_sc_hd__a21oi_2 | 13 x 12 | 3 | 5,750 | 3 | 49 | 0.379 (A1, fall_transition at 37.7 ps and 1.0 fF) |
| sky130_fd_sc_hd__mux2i_1 | 11 x 10 | 3 | 4,788 | 4 | 49 | 0.379 (A1, fall_transition at 36.8 ps and 0.6 fF) |
| sky130_fd_sc_hd__xor2_1 | 11 x 9 | 3 | 2,856 | 4 | 49 | 0.479 (B negative, cell_fall at 1.23 ns and 45.1 fF) |

The unseen-point check of all five cells runs 1,868 transients.

## Cells left out

`characterize` judges every cell before it writes the library. It writes a candidate library of all the cells to
`build/lib/candidate/` and reads it back. For each cell it takes the median of |own - kit| / |kit| over every
point of the cell's delay and slew tables, with the kit's table of the same pin, sense and name interpolated at
the points of the refined grid, and it runs the unseen-point check on the candidate. A cell whose kit median is
over 10 % or whose worst unseen-point error is over the bound is left out of `build/lib/tt_025C_1v80.lib`. Its
row, `apex-drift:liberty:CELL/tt/present` with both figures, goes to `build/lib/tt_025C_1v80.left_out`, and the
same row with the same figures must stand in `signoff/pending`, or `make check` fails. The table "Cells written"
of `build/lib/report.md` gives both figures of every cell. When every cell misses, the command writes the list,
writes no library and exits 1. The library, its list and its candidate are removed at the start of every run, so
a failed run leaves none of them behind.

`--keep-all` writes every cell unjudged and no list, so the pending check fails after it. Only `make
bench-runner` uses it.

After `signoff run`, `apex-drift kit-report --gate` reads `signoff`'s per-entry comparison
(`build/signoff/apex-drift/models/reference.tt.csv`) against the written library and writes
`build/lib/kit_error.md`. It gives the median and worst error of every cell and of every arc class (cell, related
pin, sense and table), and the signed median over each half of both axes. It fails when a written cell's median
is over 10 %, which would mean that the judgement of `characterize` let the cell through.

## Kit error

`reports/kit_error_tt.md` breaks the kit error down by cell and arc class. Against the kit's tt tables the written
tables are slow wherever the output is driven through two or three devices in series, and close where it is
driven through one.

| Cell | Kit median | Largest signed medians by table |
| --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | 2.96 % | cell_rise +3.0 % |
| sky130_fd_sc_hd__nor3_1 | 9.15 % | rise_transition +17.7 % to +18.1 %, cell_rise +14.7 % to +18.2 % (three PMOS in series) |
| sky130_fd_sc_hd__a21oi_2 | 3.80 % | A1 cell_fall +11.5 % |
| sky130_fd_sc_hd__mux2i_1 | 4.86 % | A0 and S rise tables +8 % |
| sky130_fd_sc_hd__xor2_1 | 9.50 % | rise_transition +11.1 % to +12.2 %, cell_rise +7.6 % to +11.5 %, negative-unate cell_fall +7.9 % to +10.6 % |

xor2_1's figure comes from its rise tables, whose pull-up runs through two pfet_01v8_hvt in series, and from the
falls of its negative-unate arcs, which run through two nfet_01v8 in series. Its rise_transition is 10.9 % to
12.4 % slow at every transition for loads of 6 fF and more, up to the heaviest load (77 fF), where the cell's own
capacitance hardly counts, so the difference lies in the drive of the series devices and not in the load or the
input edge. At the heaviest load the fall transitions of its negative-unate arcs are 12.7 % slow and those of its
positive-unate arcs, through one NMOS, 3.5 %. inv_4, built from the same PMOS unstacked, is within 0.3 % at heavy
load, and nor3_1 with three PMOS in series is 18 % slow. a21oi_2, a 2x cell with a two-high PMOS
stack, is within about 1 % at heavy load, so stack depth alone does not set the error.

The following was run to find the cause, with the `characterize --keep-all` of commit 1f357f2 on copies of the
project, and compared with a script that is not committed.

| Run | inv_4 | nor3_1 | xor2_1 | xor2_1 rise_transition at the heaviest load |
| --- | --- | --- | --- | --- |
| extracted netlist, model entry continuous (the product) | 2.96 % | 9.15 % | 9.50 % | +12.2 % |
| the kit's schematic netlist | 5.21 % | 9.58 % | 8.79 % | +10.2 % |
| extracted netlist without its wire capacitors | 4.03 % | 6.59 % | 6.29 % | not computed |
| model entry combined | 2.96 % | 9.15 % | 9.50 % | +12.2 % |
| the kit's older discrete models (`libs.tech/ngspice`) | 8.26 % | 7.88 % | 2.34 % | +0.6 % |

Side state and sense grouping are ruled out by structure, because each of xor2_1's four arc groups has one side
state and the kit's four timing groups carry no `when`. The extracted netlist sets the light-load end only, and
the schematic netlist leaves the heavy-load deficit in place. The two model entries give the same tables,
because the combined entry loads the same FET models. The older discrete models bring xor2_1 to 2.34 % but move
inv_4 to 8.26 %, so neither model set on this machine matches all three cells, and the gap between the stacked
cells and inv_4 at heavy load stays near 12 points (xor2_1) and 17.5 points (nor3_1). The likely cause is that
the kit's tables give series stacks more drive than these models do. What in the kit's own characterization
does so is not on this machine. The input waveform and the body effect were not varied.

## Yosys mapping

`make paths` maps the 4-bit adder with sum parity of `tests/cases/paths/adder4_parity.v` onto the written
library with Yosys (`read_liberty -lib`, `read_verilog`, `synth -noabc`, `abc -liberty`), proves the mapped
netlist equivalent to the RTL with a SAT miter over every input, and times it with OpenSTA (`read_liberty`,
`read_verilog`, `link_design`, `report_checks`) against a 5 ns virtual clock, with the inputs driven by inv_4 and
5 fF on every output. A missing tool or design file, a tool line that begins with a warning or error, a netlist
that uses no cell or a cell that the library lacks, a failed proof, a report with no path or no slack, or a tool
that runs past `PATHS_TIMEOUT` (300 s) fails the step. The report `build/paths/report.md` lists all five cells,
with the instances of each, how many of them have a pin tied to a constant and how many have two pins on one net,
and the worst path. A cell that the library lacks is marked so.

ABC's `&nf` mapper needs a buffer and a two-input NAND or NOR, and it never ties pins of a wider cell together, so
on the five cells alone it crashes (status 11) before it maps anything. The kit's own Liberty trimmed to the same
five cells crashes in the same way. `tests/cases/paths/views.awk` therefore adds two views of the written cells to
the copy of the library that ABC reads: a two-input NOR or NAND from the first of nor3_1 (C = 0), a21oi_2
(A2 = 1) and mux2i_1 (A0 = 0), and a buffer from two inv_4. `techmap` with `views_map.v` expands each view back
into its cells, so the written netlist, the proof and OpenSTA see the written library alone. This departs from
mapping onto the written library alone and stands in `signoff/pending` as `todo:paths:abc-views`. Giving ABC the
views as a second file (`abc -liberty LIB -liberty VIEWS`) maps the five cells but fails on a two-cell library,
because ABC refuses a file with two cell classes.

Each view ties its spare pin to the constant that leaves the two-input function, and Yosys writes the tie as
`1'h0` or `1'h1`. A pin tied to another input would load that input's driver twice, and OpenSTA would time the
two pins as if they switched one at a time. A constant tie also leaves the cell in the side state that its table
holds for the remaining arcs.

Yosys runs with a short `TMPDIR` of its own, because with `TERM` unset it hangs once the path of its ABC script
grows past 80 columns, and because it caches a Liberty file under `TMPDIR` by path and a one-second modification
time.

`make paths-test` runs 42 cases of the driver on copies of the committed sample in `build/paths-test/`. They map
and prove the sample and libraries of inv_4 with each of the three two-input views, where the view's cell must
carry a constant pin. Each view, expanded alone, is proved against its two-input function on all four input
vectors. The cases require a failure for a missing, truncated or malformed library, for an inverter alone, for a
view tied to the wrong constant (nor3_1 C = 1, in the proof of the adder and in the view's own vectors), for a
planted edit that leaves the file unchanged, for a NAND offered as a NOR, for a missing design file or tool, for
stub tools that warn, time out or print no path or no slack, and for an output folder that holds the library, the
cases or the repository. A library rewritten at the same path must be read afresh, and the driver must run under
`env -i` with an empty `HOME`.

| Cell | Instances | With a constant pin | With tied pins |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | 6 | 0 | 0 |
| sky130_fd_sc_hd__nor3_1 | 4 | 4 (C = 0) | 0 |
| sky130_fd_sc_hd__a21oi_2 | 4 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_1 | 0 | 0 | 0 |
| sky130_fd_sc_hd__xor2_1 | 11 | 0 | 0 |

The worst path of this report runs from `b[0]` to `parity` and arrives at 1.4845 ns, with inv_4 driving every
input. These figures come from `make paths` in `make check` on a clean clone of commit 542350a. The mapping uses
no mux2i_1, so this path does not exercise its tables. That path is false (see "Timed paths"), and the timed paths
are judged against ngspice below.

## Timed paths

`make timed-paths` runs `apex-drift paths --corner tt --gate`, which times the mapped adder with OpenSTA and
simulates the same paths with every cell at transistor level. The row `timed_path_error` of `signoff` holds the
worst error to 10 %. It is an accuracy gate, so a miss fails CI and never stands in `signoff/pending`.

The design's constraints are in `tests/cases/paths/adder4_parity.toml`: one input transition of 0.1 ns (20 % to
80 %) on every input and 5 fF on every output. `sta/paths.tcl` reads the written library and the mapped netlist,
sets the transition with `set_input_transition` and no driving cell, so that ngspice can apply the ramp of the
characterization decks, and reports every path to each output with each edge, longest first. The report is read
line by line, and a line of any form that the reader does not know fails the run with its line number.

A path is sensitized when, with every other input held, the start input switches with the path's edge, every net
of the path switches with its stage's edge, and every other input of each cell on the path holds. An input tied to
the pin that the path enters by switches with it and is not held. The bench evaluates the netlist from the cells'
Liberty functions over all 2^9 input vectors. For each output and edge it times the longest path that some vector
sensitizes and names the longer ones as false. Among the sensitizing vectors it prefers one that gives every
stage the side state that the stage's table holds at the stage's transition and load (the slowest one, found by
running the table deck at that point in each side state), then the one with the most such stages. Ties go to the
lowest vector, whose bit k is the k-th input bit in declaration order, each bus from bit 0. The report names the
rule that chose each vector.

One deck per path (`decks/path.sp`) instantiates the 25 cells from `build/netlist/tt/`, ties a pin on `1'h0` to
`vgnd` and one on `1'h1` to `vpwr`, holds the inputs at the vector's levels and ramps the start input from its DC
level. The delay runs from the start's 50 % point to the last 50 % crossing of the endpoint in its edge, so a
glitch before the final edge is passed. Each path net must start and end within 2 % of its levels, and the endpoint must reach 98 % or 2 % of its
rail, or the deck runs once more four times as long. The report gives each stage's delay and 20 % to 80 % slew
beside STA's. The error of a path is |STA − ngspice| / ngspice.

| Start | End | Edges | Stages | STA (ns) | ngspice (ns) | Error |
| --- | --- | --- | --- | --- | --- | --- |
| b[0] | carry_out | rise to rise | 9 | 1.3630 | 1.4085 | 3.23 % |
| a[0] | carry_out | fall to fall | 9 | 1.0273 | 1.0374 | 0.98 % |
| b[0] | parity | rise to rise | 7 | 1.3559 | 1.3801 | 1.75 % |
| b[0] | parity | rise to fall | 7 | 1.2599 | 1.2677 | 0.61 % |
| a[0] | sum[0] | fall to rise | 2 | 0.5572 | 0.5667 | 1.67 % |
| a[0] | sum[0] | fall to fall | 2 | 0.4360 | 0.4323 | 0.86 % |
| a[0] | sum[1] | fall to rise | 3 | 0.6410 | 0.6541 | 2.00 % |
| b[0] | sum[1] | rise to fall | 3 | 0.5652 | 0.5648 | 0.08 % |
| b[0] | sum[2] | rise to rise | 5 | 0.9391 | 0.9581 | 1.98 % |
| b[0] | sum[2] | rise to fall | 5 | 0.8770 | 0.8913 | 1.61 % |
| b[0] | sum[3] | rise to rise | 7 | 1.2514 | 1.2883 | 2.86 % |
| b[0] | sum[3] | rise to fall | 7 | 1.1893 | 1.2189 | 2.43 % |

These figures come from `make check` on a clean clone of commit 542350a, and `reports/paths_tt.md` holds the run's
report with every stage. Every path's vector put each stage in its table's side state. The 31 longer paths that no
vector sensitizes are false, among them OpenSTA's worst, a[0] fall to parity rise at 1.4858 ns, because a[0] and
b[0] reach `_24_` both through A2 and through B1. STA is fast on ten of the 12 paths. On the 3.23 % path, 31.8 ps
of the 45.5 ps come from the three nor3_1 stages. Their rising outputs are slow (0.264 to 0.267 ns in ngspice) and
drive a21oi_2's B1. Such an edge lets more Miller charge into B1 before its 50 % point than the matching at the
kit's middle transition holds (design review case 107), so STA's slew out of those stages is only 0.230 ns.

Two figures that `signoff` does not simulate are checked at one point each by the unit tests. The STA arrival of
a two-stage path of `tests/cases/paths/three_gates.v` is recomputed from the written tables at the report's slews
and loads within 1 %, and the delay of one inv_4 in a path deck (`tests/cases/paths/one_stage.v`) matches the table
deck within 1 % on both edges. Swapped tables, a swapped edge or twice the delay miss by more than 1 % in both.

OpenSTA carries the worst slew of every arc into a pin, and a pin's capacitance is the largest of its side states,
so STA runs slow on stages behind an xor2_1. A nor3_1 with C tied to B, timed by STA as if B switched alone, misses
the bound by far when both rise together (`tests/cases/paths/tied_nor.v`, 53.2 %). It stands in `signoff/pending`
as `paths:tied_nor`. The mapping views tie spare pins to constants, so the adder holds no tied pin. 14 of its 66
timed stages are nor3_1 cells with C = 0, and the report counts them.

## Id-Vg tables

The MCF step turns each threshold shift into a drain-current step through an Id-Vg table of its device. `apex-drift
idvg` sweeps |Vg| of each device from 0 to its nominal |Vgs| in 1 mV steps at |Vds| = 0.1 V, with source and bulk
at ground, and writes `build/idvg/CORNER/DEVICE.csv` (gate voltage and drain current magnitudes). The corner,
temperature and the ngspice options come from the settings.

| Device | W (um) | L (um) | Nominal \|Vgs\| (V) |
| --- | --- | --- | --- |
| sky130_fd_pr__nfet_01v8 | 0.65 | 0.15 | 1.8 |
| sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.15 | 1.8 |
| sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | 1.8 |
| sky130_fd_pr__pfet_01v8_hvt | 1.00 | 0.15 | 1.8 |
| sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1.8 |
| sky130_fd_pr__nfet_g5v0d10v5 | 0.42 | 0.50 | 5.0 |

Vth is extrapolated to zero current along the tangent at the point of maximum gm, with gm taken by central
differences on the table. The three sensing biases are Vth + 0.1 V (near_threshold), the nominal |Vgs| (nominal)
and their midpoint. Between table points the current and gm come from a monotone cubic (Boost's PCHIP) whose end
slopes use the three end points, so gm at Vdd carries no half-step bias. A shift ΔV at sensing bias Vs takes
ΔId = |Id|(Vs) − |Id|(Vs − ΔV), on magnitudes for both polarities. A bias above the nominal |Vgs| is refused.

A shift enters a netlist as a voltage source in series with the gate. For an nfet it lowers the gate drive by ΔV,
and for a pfet it raises the gate voltage by ΔV, so |Id| falls for both.

The `mcf_guards` bench checks the tables against direct operating points of every device and bias. It compares
ΔId from the table at ΔV = 10 mV with a run through such a source (`delta_id_vs_direct_pct`), gm at the midpoint
and nominal biases with two runs a millivolt apart (`gm_vs_direct_pct`), and the table's own |Id| with a plain run
(`id_vs_direct_pct`). All three must stay within 1 %. A table records the corner, temperature, model entry,
options, |Vds|, step and size that made it, and it is refused under other settings or when a row is missing. The
planted fault `tests/faults/idvg_at_vdd.patch` reads the table at the nominal |Vgs| instead of the sensing bias,
and `signoff` must see the row `mcf_table_vs_direct` fail with it.

`build/idvg/report.md` lists Vth, the biases, Id and gm at each bias and gm at Vdd for every device. A run of some
devices (`--devices`) leaves it alone. `reports/idvg_tt.md` is a committed copy, which `make reports` refreshes.

## Defect traces and MCF

`apex-drift mcf` draws the drain-current traces of use case 1 from the true laws in `tests/cases/mcf/default.toml`,
one case per device and sensing bias. The file cites the source of every value. Each case draws 500 device
instances. An instance gets a Poisson count of defects with mean N0, and each defect a threshold shift from
equation 5 of the first document, an activation time 10^(μN + σN z) with z standard normal, and a start state
that is occupied with probability one half. A defect changes state at its activation and then with exponential
dwells of mean a/10. Its state is drawn only at the 1 ms sampling instants, with the exact probability
(1 − e^(−2Δt/τ))/2 of a differing state between two samples, so a fast defect costs no more than one draw a
sample. The trace is |Id| at the sensing bias less the steps of the occupied defects, each step mapped through
the Id-Vg table, plus Gaussian noise of 0.2 times the step of the lower mode's median shift. CMAXC, CMINC and MCF
follow equations 1 to 3 at the end of the 0.01, 0.1, 1, 10 and 50 s windows. Every random stream is seeded from
the base seed and its stage, device, bias and instance, so an instance is the same alone or within its case.

A window of w seconds spans w / dt + 1 samples, so the 0.01 s window holds 11. The samples (MCF, active count and
summed steps per instance and window) go to `build/mcf/CORNER/` and never to git, beside each device's noise
estimate and two-level step, which the fit reads. `build/mcf/report.md` gives, for every case and window, the
mean active count from equation 6 and as drawn, the mean summed step, the mean MCF and their difference, the gap
that equation 4 leaves out. The gap is split into a defect part (the summed step less the MCF of the same trace
without noise) and a noise part. In the run of `make check` the noise part dominates and is negative, because the
noise widens the range. The defect part is small and positive: a defect that stays in one state through a short
window adds its step to the sum but not to the range.

The `mcf_guards` bench also prints the MCF of `tests/cases/mcf/hand_trace.csv` (`hand_trace_mcf_na`, 9.25 nA by
hand, held within 0.01 nA) and the Kolmogorov–Smirnov distance of 100,000 shifts drawn with the first case's law
from equation 5 with the default constants, over its critical value at α = 0.001 (`amplitude_ks_over_critical`, at
most 1). A wrong value in the case file therefore fails it as a wrong sampler would. The planted faults
`tests/faults/mcf_final_minus_initial.patch` and `tests/faults/amplitude_k_zero.patch` must make those rows fail.

The stage also resamples the third document's width: over 1000 repeated tests of X devices, each with a Poisson
count of mean Nt and exponential shifts, the width is the 95th percentile of |μ̂/μ − 1|. `build/mcf/width.csv`
holds the reference point at X = 40 and Nt = 10, which the `mcf` bench prints as `width_40dut_nt10_pct` and the row
`mcf_width_reproduced` holds between 13 % and 15 % (the document quotes ±14 %), and W at 500 devices and the true
mean count of every case and window.

## Fit of the MCF distributions

`apex-drift fit` recovers, for every device and bias, the mean active count of each window and one equation 5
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
occupied defects holds, drawn once. Each window takes 2000 draws with fixed random numbers, and a draw keeps the
slots that half again the round's count could include, so that a round whose counts outgrow them is planned
again. Levenberg–Marquardt
(Eigen) minimizes the Cramér–von Mises distances summed over the windows, in log counts, logit K, the two μ and log
sigmas, with a forward-difference Jacobian of fixed steps because the model moves in jumps of single draws.
Equation 6 (N0, μN, σN) is then fitted to the recovered counts, and sets the activation times of the next of three
rounds.

Each recovered count is judged by `n_error_over_width` = |N̂/N − 1| / W, with N the true mean count and W the
resampled width at 500 devices, and the row `mcf_n_within_width` holds all 90 values to at most 1. A miss stands
in `signoff/pending` as `mcf:n:DEVICE/BIAS/WINDOW` with its numbers, and CI fails when that list and the run's
misses (`build/mcf/fit_pending`) differ. The shift-law parameters have no bound, because no width has been
measured for them. The report puts the true and recovered laws side by side in the layout of the first document's
Table I, and `build/mcf/plots/` holds the devices' MCF cdfs with the fitted model for every device at the nominal
bias. To see one, run `make fit` and open `build/mcf/plots/pfet_01v8.png`.

In the run that `reports/mcf_tt.md` records, with its command and commit, 80 of the 90 recovered counts lie within
W. The 10 misses, from 1.02 to 1.64 times W, all over-count or under-count the longer windows of nominal or
midpoint biases, and stand in `signoff/pending`. The report's notes give each case's optimizer status and any
bound that equation 6 reached.

`make bench-mcf` timed all 18 cases on one core at a median of 43.4 s (runs of 47.7, 43.4 and 40.4 s) with a peak
memory of 12 MB, against a goal of 60 s. `make bench-fit` timed the fit of all 18 cases on one core at a median of
1437 s (runs of 1357, 1465 and 1437 s, while other jobs used the remaining cores) with a peak memory of 484 MB.
On 8 threads the fit takes about 280 s and peaks near 2 GB.

## Tests

`make check` is the test command. The unit tests (GoogleTest, `tests/unit/`) cover the runner and its cache, the
Liberty reader, writer and lookup, the truth tables and arc groups of all five cells with xor2_1's side state per
sense, the arc groups that the sample holds for each cell, the two model entries, the grid refinement, the
unseen-point check (including its miss on the kit's axes), the kit median and the cells left out, the kit-error
breakdown, the Id-Vg threshold, interpolation, mapping, gate-series sources and table files, the defect laws, the
flip law against an event simulation, equations 1 to 3 on hand traces, the case file and the seeds, the noise
estimate of every default law, the resampled width against its closed form, the fit's distance, model and
recovery of generator-drawn cases and its start law, the STA report reader, the netlist reader, the vector
search, constant pins in the path deck and the report, the bound and the worst path of the timed paths, and bad
input at the command line. After the unit tests `make check` builds
the library, maps and proves the adder, times its paths against ngspice and runs the mapping driver's failure
cases, builds the Id-Vg tables, the
MCF samples and the fit, runs `signoff` and the kit-error breakdown, and fails when `signoff/pending` holds an
accuracy gate or lists other fit misses or other cells left out than the run found. Each step prints its wall
time. `tests/cases/` holds inputs that the project writes, `tests/fixtures/` files from elsewhere.
