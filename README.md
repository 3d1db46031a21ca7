# apex-drift

apex-drift is a C++17 regression bench for defect-centric variability on the sky130 process. It runs the maximum
current fluctuation (MCF) method on six sky130_fd_pr devices, derates five sky130_fd_sc_hd cells with the fitted
threshold shifts into fresh and aged Liberty, and watches how the results move when the model files, the ngspice
options, the corner or the temperature change. Every number comes from the bench's own ngspice runs: the
characterized library is judged against the kit's tables and at unseen points, mapped designs are timed by
OpenSTA against ngspice of the whole netlist, and the MCF fit is judged against the counts that drew its traces.

The bench drives ngspice 45 in batch mode with decks filled from the templates in `decks/`, reads what `.measure`
and `echo` print, and caches each run under the SHA-256 of its deck with every model file expanded.

## Running it

On a fresh machine you need one of two commands, run from the project root. Each installs the Debian packages
that are missing (with `apt-get`, as root) before it builds.

| Command | What it does | Last line |
| --- | --- | --- |
| `make run` | characterizes the five cells and judges them, sweeps the Id-Vg tables, draws and fits the MCF traces, derates the cells with the fitted shifts into the aged library, maps and proves the adder onto both libraries and times its paths against ngspice with both | `run: MCF samples build/mcf/tt/, fit and report build/mcf/tt/report.md, plots build/mcf/tt/plots/`, after the lines that name the library and the other reports |
| `make check` | builds, runs the unit tests and every step of `make run` afresh, the mapping driver's cases, `signoff run signoff/apex-drift.toml` and the kit error, and prints `signoff/pending` | `check: N passed, N failed` |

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
(see "Cells left out" in `doc/characterization.rst`).

## Results

| Cell | Grid | Kit median error of delays and slews | Worst unseen-point error over bound | Written |
| --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | 13 x 15 | 2.96 % | 0.333 | yes |
| sky130_fd_sc_hd__nor3_1 | 13 x 8 | 9.15 % | 0.406 | yes |
| sky130_fd_sc_hd__a21oi_2 | 13 x 12 | 4.54 % | 0.393 | yes, with 3 conditional groups |
| sky130_fd_sc_hd__mux2i_1 | 12 x 12 | 5.38 % | 0.379 | yes, with 4 conditional groups |
| sky130_fd_sc_hd__xor2_1 | 11 x 9 | 9.50 % | 0.479 | yes |
| all five | | 5.51 % (bound 10 %) | 0.479 (bound 1) | |

These figures come from `make check` on a clean clone of commit 009ba66 at tt_025C_1v80. The kit median and the
unseen-point error of each cell are the figures by which `characterize` judged it, over every timing group, and
`apex-drift kit-report` gave the same kit medians from `signoff`'s per-entry comparison. The whole median is
`signoff`'s figure `kit_median_error_tt_extracted_pct` (5.37 % at 43935db, before the conditional groups).
liberty, logic, arcs (413 of 413, both corners) and reference pass for all five cells. nor3_1 and xor2_1 lie
closest to the kit bound (see "Kit error" in `doc/characterization.rst`). On the kit's 7 x 7 axes inv_4 gave a kit
median of 2.14 % and missed the unseen-point bound, so `characterize --kit-axes` leaves it out.

Where more than one side state sensitizes an arc (a21oi_2 B1, mux2i_1 A0 and A1), each state also has a timing
group of its own under `when` and `sdf_cond`, beside the default group that holds the slowest state, in both
libraries. OpenSTA times a state's own group when case analysis sets its side pins. Each conditional group is
judged at its own unseen points (worst 0.393, a21oi_2 B1 when `!A1&A2`), and one that missed would be left out
with its default group kept (see "Conditional timing groups" in `doc/characterization.rst`).

| MCF figure | Value | Bound |
| --- | --- | --- |
| `mcf_guards.delta_id_vs_direct_pct`, worst of 18 | 1.3e-6 % | at most 1 % |
| `mcf_guards.hand_trace_mcf_na` | 9.25 nA | 9.24 to 9.26 nA |
| `mcf_guards.amplitude_ks_over_critical` | 0.679 | at most 1 |
| `mcf.width_40dut_nt10_pct` | 13.95 % | 13 % to 15 % |
| `mcf.n_error_over_width`, 90 values | 83 within W, worst 2.06 | at most 1; the 7 misses stand in `signoff/pending` |

These come from `make check` on a clean clone of commit 57b96a8 on 2 cores. `doc/fit_study.rst` gives the
controlled runs that traced the misses to the fitted shift law.

The aged library carries the mean threshold shift of each device's fitted law, 10.96 mV for nfet_01v8 and
32.54 mV for pfet_01v8_hvt, as gate-series sources in the aged netlists (see `doc/derate.rst`).

| Aged cell | Worst unseen-point error over bound | Median delay change, rise / fall | Written |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_4 | 0.335 | +4.50 % / +2.51 % | yes |
| sky130_fd_sc_hd__nor3_1 | 0.392 | +5.54 % to +5.71 % / +1.70 % to +2.23 % | yes |
| sky130_fd_sc_hd__a21oi_2 | 0.371 | +4.99 % to +5.25 % / +1.53 % to +2.48 % | yes, with 3 conditional groups |
| sky130_fd_sc_hd__mux2i_1 | 0.378 | +5.06 % to +5.18 % / +1.30 % to +3.27 % | yes, with 4 conditional groups |
| sky130_fd_sc_hd__xor2_1 | 0.473 | +4.95 % to +5.21 % / +1.32 % to +4.28 % | yes |

`aged_unseen_error` is 0.473 (bound 1), every source read back from the aged netlists gives 1.000000 of N0·E[ΔVth]
(`derate_netlist_shift_ratio`, 0.99 to 1.01), and the fitted law gives 0.953 (nfet_01v8) and 0.974 (pfet_01v8_hvt)
of the true one (`derate_fitted_shift_ratio`, 0.67 to 1.5). These come from `make check` on a clean clone of
commit 57b96a8 on 2 cores, which also mapped and proved the adder onto the aged library (see `doc/derate.rst`).
The timed paths of the bench's six designs, the mapped adder and five hand-mapped designs whose nets are loaded
towards `max_capacitance` by receivers with open or loaded outputs, are at most 9.61 % from ngspice over both
libraries, against the bound of 10 % (`timed_path_error`), in `make timed-paths` on commit f8b4958 (see
`doc/paths.rst`).

Every timing group of the aged library also carries LVF sigma tables (`ocv_sigma_cell_rise` and the other three),
the fitted laws' sigma in closed form through 5 mV sensitivities of each symmetry group, on sigma grids refined by
the grid rule. Against one ngspice deck per Monte Carlo sample (the first 50 of 200 stored vectors) at two points of
every arc group, the worst `aged_sigma_error` is 0.492 (bound 1) and the worst delay `aged_sigma_ratio_error` is
0.0396 (bound 0.1), and every node of every written table lies within 0.332 of the bound from the sigma of 10,000
fresh vectors of the laws (`aged_sigma_population_error`), in `make derate` at commit a81d198 (see "Sigma tables"
in `doc/derate.rst`).

## Where the results land

| Path | What it holds |
| --- | --- |
| `build/lib/tt_025C_1v80.lib`, `build/lib/report.md` | the written library and its report: cells, pin capacitance, unseen points |
| `lib/tt_025C_1v80.lib`, `lib/tt_025C_1v80_aged.lib` | the committed samples of both libraries, which `make samples` refreshes |
| `build/netlist/tt_aged/`, `build/lib/tt_025C_1v80_aged.lib`, `build/derate/` | the aged netlists, the aged library, its characterization report, the derate report and the sigma report `sigma.md`, and under `sigma/` the shift vectors and sensitivities |
| `build/paths/report.md` | the adder mapped onto both libraries, and the timed paths of every design of the bench |
| `build/idvg/report.md`, `build/mcf/tt/report.md`, `build/mcf/tt/plots/` | the Id-Vg tables, the MCF samples, the fit and its plots |
| `reports/` | the short reports of the last `make check`, committed by `make reports` |
| `build/signoff/apex-drift/report.json` | `signoff`'s verdict, figures and items |
| `signoff/pending` | every row of the specification not yet built or met |

## Documentation

| Page | Contents |
| --- | --- |
| `doc/commands.rst` | every command, option and setting |
| `doc/characterization.rst` | truth tables, table decks, pin capacitance, grids and unseen points, cells left out, kit error |
| `doc/paths.rst` | the Yosys mapping and the timed paths |
| `doc/mcf.rst` | the Id-Vg tables, the defect traces, the MCF and its fit |
| `doc/derate.rst` | the shift of each transistor, the aged netlists and library, the sigma tables and their validation, and their rows |
| `doc/tests.rst` | what `make check` runs and the tests it counts |
| `doc/design_review.rst` | every failing case found in the design, with its fix and the test that covers it |
| `doc/ci_time.rst` | the time of each CI step on 8 and on 2 cores |
