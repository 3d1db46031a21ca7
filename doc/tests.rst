Tests
=====

``make check`` is the test command. The unit tests (GoogleTest, ``tests/unit/``) cover the runner and its cache,
the Liberty reader, writer and lookup, the conditions of conditional timing groups (``when`` and ``sdf_cond``, a
round trip, and garbled, foreign, overlapping or repeated conditions refused with their line), OpenSTA's choice of
a21oi_2 B1's group under case analysis on the sample (on the ports and on an inv_4's output, against a hand
lookup, and on a copy with two states' ``when`` exchanged), the truth tables and arc groups of all five cells with
xor2_1's side state per sense, the side states and conditional groups from hand truth tables, the default group
against every conditional group, the arc groups and conditional groups that the sample holds for each cell, the two model entries, the grid refinement, the
unseen-point check (including its miss on the kit's axes), the kit median and the cells left out, the kit-error
breakdown, the Id-Vg threshold, interpolation, mapping, gate-series sources and table files, the defect laws, the
flip law against an event simulation, equations 1 to 3 on hand traces, the case file and the seeds, the noise
estimate of every default law, the resampled width against its closed form, the fit's distance (with tied data), model and recovery
of generator-drawn cases, its start law, its pruned masks against every mask, each bound of equation 6 (and a
forced one in the report of ``apex-drift fit``), the seed scatter against ten fits with other model seeds, the model's limits just past them (20 and 21
slots, a falling table, the two-level term's 10 shifts), a fitted noise sigma against the drawn one, its reader
refusing missing or garbled files, a small case against the counts that the fit of 57b96a8 stored, its stopping
rules just past their limits, its thread count against the affinity mask and the same counts on one thread and on
eight, the STA report reader, the netlist reader, the vector search, constant
pins in the path deck and the report, the bound and the worst path of the timed paths, the pin capacitance methods
with a hand integration and a made-up 2 fF cell, the bad-input messages of every stage reader
(``tests/unit/readers_test.cpp``), bad input at the command line, and the derate
(``tests/unit/cell_aged_test.cpp``): the moments of a law by hand, area scaling at s = 2, a made-up cell's aged
netlist against literal gate voltages in ngspice, the read-back of the sources against broken netlists, the law
of the recovered nominal row, the aged library's netlist hashes, the changes from fresh to aged, the shift
figures that the ``derate`` bench prints and the shift inferred as ΔId/gm by hand, and the aged sigma
(``tests/unit/cell_sigma_test.cpp``): a sample sigma of three vectors by hand, the symmetry groups of every cell
and the groups that a side state leaves out, the shift vectors' mean, variance and share of no defect at s = 0.5, 1
and 2, the stored files read back and refused when missing, garbled or short, each row just past its bound with the
worst in both orders, the same first S vectors against others and against a swapped table, the default group's
state per point and edge, the change from left-out groups, the sign of an nfet step on inv_4 in ngspice, one
point's direct sigma of 10 samples against plain decks of their own, and the sigma grid rule just past each of its
bounds with the grid file's reading. ``ModelEntry.CornerSectionGivesTheEntrysCurrents`` holds the sigma decks'
copy of the corner's section equal to its entry for every corner and both entries. ``LibertyWriter.SigmaTablesReadByOpenStaAndBackInTheirSlots``
writes four unequal sigma tables that OpenSTA reads with no warning and reports back as POCV arrival sigma and
3-sigma slews, and that the reader puts back in their slots. After
the unit tests ``make check`` builds the library, maps and proves
the adder and runs the mapping driver's failure cases, builds the Id-Vg tables, the MCF samples and the fit,
writes the aged netlists and library with its sigma tables and checks the latter at unseen points and against
one deck per Monte Carlo sample, maps and proves the adder onto the
aged library, times the adder's paths against
ngspice with the fresh and the aged library, runs ``signoff`` and the kit-error breakdown, and fails when
``signoff/pending`` holds an accuracy gate or lists other fit misses, or other cells or conditional groups left out of either library, than the run found. Each step prints its wall time. ``tests/cases/`` holds inputs that the project writes,
``tests/fixtures/`` files from elsewhere.
