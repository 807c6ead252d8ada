.. ----------------------------------------------------------------------
.. design_review.rst
.. Review findings, their fixes and what covers them
.. ----------------------------------------------------------------------

=============
Design review
=============

1. Findings of the plan review
==============================

The table below keeps the findings R1 to R13 of the plan's design review with the fix in the design and the test or run that covers each. A finding whose part is not built yet names its row in signoff/pending, which stays until the part lands.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - All eight cells at ten corners need 47 to 100 minutes on two cores in CI.
     - CI characterises a fixed sample of five cells. Each point's stop time and largest step come from a coarse scout transient or from the previous loads of its row, and the run report gives measured CPU seconds per transient.
     - The CI run report (reports/ci.md) with CPU seconds per transient, transients per corner and the wall time of .ci/run on two cores.
   * - R2
     - high
     - Refining every table in every run costs 0.7 to 1.1 times the base run.
     - ``plinth refine`` runs once at the fastest and slowest shipped corners, and its grids are committed in sheets/sg13g2.toml. No CI run refines.
     - reports/refine.md, tests/test_refine.py, and signoff's between-point arcs items on every CI run.
   * - R3
     - high
     - ABC asserts on a library without a two-input NAND, so nothing maps.
     - nand2_1 is a support cell in every set.
     - tests/test_map.py (designs/sample.v maps to every CI cell with the sample library, and the same library without nand2_1 stops ABC on its assertion), and every sheet run, which maps the design to each written library and fails when a map fails.
   * - R4
     - high
     - Loading Z with the bare index value double-counts Z's own capacitance.
     - The reader takes the kit's Z capacitance off the shipped index_2, decks load Z with external load alone, and the writer adds the corner's measured Z capacitance back per edge.
     - tests/test_tristate.py (``report_dcalc`` with ``set_load`` 1 fF gives the written total for each edge, and its delay agrees with an independent ngspice deck at 1 fF external) and tests/test_three_state_tables.py (reader and writer axes). signoff's arcs check loads Z with the whole index value, so its ebufn_2 items stand in 'tool:' rows of signoff/pending with the load offset test as stand-in.
   * - R5
     - high
     - A disabled Z floats, so an output-based disable delay never crosses and the whole TE_B job fails.
     - The disable delay runs from TE_B to the gate of the output device that turns off, in a job of its own.
     - tests/test_tristate.py (the delay against Z pulled to the other rail through 5 kohm, within the pull's RC time, at 0.0966 ns) and tests/test_three_state_tables.py (a disable failure leaves the enable arcs written, and any other failure drops the cell).
   * - R6
     - high
     - A missing default arc lets OpenSTA time a221oi_1 C1 from its faster ``when`` arcs.
     - The writer refuses a ``when`` arc without its default. A cell with any failed job is left out whole, so that no input of a written cell is without arcs, which is stricter than leaving out one pin's arcs.
     - tests/test_writer.py (a ``when`` arc without its default, and a left-out pin with a group still present, are both refused) and tests/test_tables.py (a pin missing from the points is listed as left out).
   * - R7
     - high
     - Without sdf_cond, read_sdf annotates six conditional C1 paths with the last one.
     - The template reader and the writer carry sdf_cond and sdf_edges.
     - tests/test_reader.py and tests/test_writer.py read them back. tests/test_sdf.py tells two IOPATHs of the same pins by their COND, fails a repeated key, and checks that every ``when`` arc of xnor2_1 is annotated with its own delay after ``read_sdf``. OpenSTA 3.1 writes the plain IOPATH after the COND ones, so its own file gives the ``when`` arcs the default's values. The datasheet SDF puts plain IOPATHs first, and the test keeps OpenSTA's file as an expected failure. No CI library holds a221oi_1, so no test parses its SDF back. In the Full set report (section 8, run 20261223T003610Z-full) the design mapped to 91 cells at every corner, two of them a221oi_1, and each corner's SDF of 359 IOPATHs, 136 of them under COND, was read back and matched.
   * - R8
     - medium
     - Three decimals in ns spend the whole SDF tolerance on rounding.
     - ``write_sdf -digits 6`` and ``report_dcalc -digits 6``.
     - tests/test_sdf.py: a value just past half of the last digit plus 0.05 ps fails and one just inside passes, and with the input slew and load at a grid point the SDF value of an inv_1 arc equals its table entry. Every sheet run matches each SDF value to ``report_dcalc -digits 6`` and each delay to the table lookup.
   * - R9
     - high
     - Corners on different grids cannot be lined up by position.
     - Grids come from the template corner and the committed refined vectors, for every corner alike, and tables are kept on external load.
     - tests/test_refine.py (a committed grid must keep every shipped point) and tests/test_corners.py (two corners characterised in one run write the same slews and loads in every table). Generation refuses neighbours on other grids or with other states (tests/test_generate.py), and gives ebufn_2's Z axis the generated Z capacitance, which a unit case sets beside a hand calculation. Every CI run generates typ_1p20V_105C and fast_1p65V_m40C, ebufn_2 included, and sets each beside its direct characterisation at every grid point.
   * - R10
     - medium
     - The wrong-neighbour fault can hide at 85 C near the inversion voltage.
     - CI generates typ_1p20V_105C, and a unit case uses neighbours 30 % apart.
     - tests/faults/wrong_neighbour.patch, a [[fault]] of signoff/sg13g2-generated.toml whose command is the generated-corner check on typ_1p20V_105C, and tests/test_generate.py, where neighbours 30 % apart put the swapped weight 14.5 % off and the right one on the line.
   * - R11
     - medium
     - Linear interpolation to 85 C and bilinear lookup together can pass 5 %.
     - A quadratic through three temperatures, grids refined to a quarter of the bound, and a split error budget.
     - The refinement bound of 1.25 % or 0.5 ps in sheets/sg13g2.toml and tests/test_refine.py, and the generated-corner check of every CI run and of the full set (reports/generated.md), which sets every entry beside its direct run. Voltage extrapolation takes a parabola in 1/V through three voltages, because a least-squares line in 1/V missed at fast_1p65V_m40C. Arcs that still miss are left out by a committed verdict and stand in signoff/pending with their error.
   * - R12
     - medium
     - Negative enable delays turn a speed-up into a +786 % change.
     - Percent only where both values are at least 40 ps, ps elsewhere, negative entries listed apart.
     - tests/test_compare.py, where 39 ps against 50 ps is given in ps and 41 ps against 50 ps in per cent in both orders, a hand calculation gives the exact means in both orders of A and B, a negative enable entry is listed apart and left out of its mean, and a voltage series counts only the entries that qualify at every voltage.
   * - R13
     - medium
     - A fixed small step cap aborts ngspice, and one abort loses a whole pin.
     - No fixed cap. An aborted point, found by the transient ending short of its stop time or making no plot, is rerun once with gear integration and logged. A second abort fails the job.
     - tests/test_runner.py (one abort is rerun and logged, a second fails the job, and ngspice's exit status after the first abort does not fail a job whose rerun passed) and tests/test_measure.py.

2. Cases of the second review
=============================

The second review of the plan raised the three cases below. Each held for the plan. The table gives what this project did about each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case, in brief
     - What was run
     - State
   * - 1
     - A voltage trend whose mean drops entries below 40 ps at some voltages averages a different set of entries at each voltage, and can show a slow-down where every entry speeds up.
     - tests/test_compare.py on a series of three libraries, in which one entry falls below 40 ps at one voltage.
     - The trend takes only the entries that qualify at every voltage, and gives their count beside the table's entries (3 of 4 in the test). The pairs give the other entries in ps.
   * - 2
     - A default arc names no side state, so timed paths and specify playback cannot set side inputs to the state that the arc's table assumes.
     - See section 3.
     - The writer records the winning side state and input edge of every table entry in a .sides.json file beside each Liberty. ``plinth playback`` and ``plinth paths`` set the side inputs of a default arc from it (tests/test_playback.py and tests/test_paths.py, with a missing entry and an entry of the wrong state failing). A non-unate default entry can come from the input edge that a path does not take, and the path then takes the one state that gives its edges.
   * - 3
     - A fallback CI sample without nand2_1 leaves a library that ABC cannot map, and saves about 10 % of the characterisation time.
     - The map probe of R3 above.
     - CI characterises the whole CI set, inv_1 and nand2_1 included, at all six shipped corners, so no fallback sample is used. A fallback that drops a cell would have to keep inv_1 and nand2_1 and recompute its saving from measured seconds first.

3. Runs behind case 2
=====================

An independent ngspice deck simulated sg13g2_a221oi_1 from C1 to Y at typ_1p20V_25C, 0.174 ns slew and 23.4 fF, in all nine sensitising side states. The table below gives its delays. The state A1 !A2 B1 !B2, which no shipped ``when`` names, is the slowest for both output edges. The slowest state with a ``when`` is 59 ps faster for Y rising, so a path set up in it would make a right default table look 22 % slow.

.. list-table::
   :header-rows: 1

   * - Side state
     - Y rise (ps)
     - Y fall (ps)
     - ``when`` arc in the kit
   * - !A1 !A2 !B1 !B2
     - 223.24
     - 142.29
     - yes
   * - !A1 !A2 !B1 B2
     - 261.44
     - 142.53
     - yes
   * - !A1 !A2 B1 !B2
     - 275.29
     - 142.81
     - yes
   * - !A1 A2 !B1 !B2
     - 258.46
     - 142.51
     - yes
   * - !A1 A2 !B1 B2
     - 297.76
     - 142.71
     - no
   * - !A1 A2 B1 !B2
     - 314.65
     - 142.99
     - no
   * - A1 !A2 !B1 !B2
     - 272.30
     - 142.80
     - yes
   * - A1 !A2 !B1 B2
     - 314.65
     - 142.99
     - no
   * - A1 !A2 B1 !B2
     - 331.60
     - 143.28
     - no

The nine fall delays lie within 0.7 % of each other, so at this point a check to 1 % cannot tell the fall winner apart. The record's own test, tests/test_sides.py, runs on sg13g2_xnor2_1 at the same point, where the two states differ by 23 % (rise) and 14 % (fall). There, the state and input edge that the .sides.json record names agree with a second, independent deck, and the default entries agree with it within 0.2 %.


4. Findings of the grid and capacitance review
==============================================

The review of the grid and capacitance plan raised the findings below. The table gives the fix in the design and the test, run or pending row that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - high
     - Refinement allowed 25 points an axis, so thirteen side states at ten corners would take 98 minutes on two cores.
     - A count limit of 250 table points per output of a CI cell and 400 for the others. The CI budget is projected from seconds per transient measured at each corner.
     - The point counts of the report Grid refinement, section 2, and the two-core wall time of the report CI run, sections 2 and 4, which now measure the whole CI plan of ten corners.
   * - G2
     - high
     - A passing midpoint does not bound its interval, and at the measured rate of convergence some outputs would stop far past the whole bound.
     - Each round samples the midpoint and both quarter points of every touched interval and inserts the worst sampled point. A miss beyond the whole bound at a limit leaves that arc out at that corner. Only misses between the quarter and the whole bound stand on the pending list.
     - tests/test_refine.py (quarter points, each count limit one past and just inside, both sides of the whole bound, resampling in round 3), and signoff's between-point items at typ_1p20V_25C in CI.
   * - G3
     - high
     - Averager positions count on the written grid, so a range such as ``--index-1 3:7`` covers other slews once a refine run changes the grid, and other slews from cell to cell. A designer's check would silently average another region.
     - A range is also given by value. Every row gives the index values covered, the library's grid run, the mean of the entries and the area mean of the bilinear surface over the range, which does not depend on where the grid points lie.
     - tests/test_average.py, where one bilinear surface on two grids gives the same area mean over a range by value, 0.365 ns, with different grid points covered and different entry means, where ranges past the axis by value or by position fail, and where each row names its grid by the committed refine run, or says that the table is not on the committed grid.
   * - G4
     - medium
     - The capacitance decks took their slew and load at the grid's middle position, which refinement moved, so each refine run would change the written capacitances.
     - The input slew and receiver load of the capacitance decks are set by value in the ``[capacitance]`` table of sheets/sg13g2.toml, which config.py checks for missing, unknown and garbled values.
     - tests/test_pincap.py (two grids of one cell give the same rendered capacitance deck and the same written capacitances and ranges, and missing or garbled conditions fail with a message that names them).
   * - G5
     - medium
     - A judge at one slew and edge could pick a different window per pin, edge or corner, and comparison and extrapolation would report the change of definition as a change of capacitance.
     - One window for the whole library, the first half of each edge, chosen by the least RMS error against the effective capacitance over three driver slews and both edges, and the same at every corner. rise_capacitance_range and fall_capacitance_range are written as the kit writes them, a three-state output's at its own value at both ends.
     - The Pin capacitance study (``plinth capstudy``, reports/pincap.md, run 20261220T233956Z-capstudy) and tests/test_pincap.py (the choice, the ranges in both orders, a range whose least value exceeds its greatest, the effective capacitance of a plain 5 fF input and of a plain 4 fF three-state output on both edges, rise and fall on a case whose edges differ by 50 %, a bracket that fails, and the 5 % listing). The study also judged Z of ebufn_2, which lies 9.5 % above its effective capacitance and stands in pending row plinth:pincap:sg13g2_ebufn_2/Z. The generated-corner check on capacitances is pending row plinth:generated.
   * - G6
     - high
     - Refine run 20261220T231039Z-refine stopped ebufn_2's shared Z grid at 240 of 250 points with the enable arc at 12.16 times the quarter bound (-21.02 %, -6.08 ps at 2.5074 ns and 2.43 fF, slow_1p08V_125C), so the cell was left out at two shipped corners. Its report, Grid refinement, sections 2 and 3, is in the history of the repository, replaced by those of later refine runs.
     - Every arc (related pin, output and timing type) has its own grid, refined and counted on its own, and the Liberty writer gives a grid that differs from the shipped template a lu_table_template of its own.
     - The report Grid refinement, section 2, of refine run 20261222T232407Z-refine, where ebufn_2's A-Z arc met the quarter bound on 144 points, the enable arc on 616 points, and the disable arc, on the release measure of G7 and judged at all 30 corners of the full set, on 98 points. ebufn_2 is written at all six shipped corners in signoff's liberty check of the CI run named in the CI run report. tests/test_arc_grids.py refines two arcs of one output that bend along different axes into different vectors, writes each with its own template, and has OpenSTA's report_dcalc on each arc match the lookup on that arc's own axes off the grid and in the last interval.
   * - G7
     - high
     - For 1 to Z the device that turns off is driven by TE_B itself, so the disable delay taken at its gate was 0 ps at every slew against the kit's 27.6 to 95.6 ps at typ_1p20V_25C.
     - The disable delay is the driver's release with Z held by an ideal source at the opposite rail, from TE_B's 50 % crossing to the cell's current into Z falling to 10 % of its value before the edge. The share is set by value in sheets/sg13g2.toml, chosen over 50, 20, 10 and 5 % by its agreement with the kit. A current that never falls to the share within the window, or rises above it again before the window closes, fails the point. The disable class joins the kit error histograms, compared by the project with the kit's disable tables.
     - The Disable release study (``plinth release``, run 20261223T000432Z-release), where 10 % lay within -14.8 to +5.9 % of the kit on both edges. Because the share was chosen on the kit, the independent check is tests/test_tristate.py, whose plain second deck in tests/cases meets the written tables within 2 % on both edges at 0.6408 ns and fails on a swapped edge. tests/test_release.py takes a switch whose release comes just inside the window, between the window's close and the stop, and past the stop. The disable class of the kit error histograms in the CI run report at every shipped corner, with its cases in tests/test_histogram.py.
   * - G8
     - medium
     - A wildcard 'tool:' row excused every capacitance item of signoff, and ``plinth recheck`` judged only the items that signoff failed, so a pin that passed signoff's whole-swing factor was never set beside its effective capacitance in CI.
     - signoff/sg13g2.toml and signoff/sg13g2-full.toml declare the first-half window with signoff's ``differs`` key, and the project's capacitance check judges every input pin and three-state output of every written cell, in each state and edge, at every CI corner against its effective capacitance.
     - ``plinth pincap`` in the test command, with the worst pin per corner in the CI run report. tests/test_pincheck.py takes a value at 4.9 and 5.1 % from its effective capacitance and at a factor of 1.36 either way, the worst of two pins in both orders, a missing or garbled effective result, library or points file, a pending row missing or stale, and signoff printing capacitance as not compared with no pending row covering it.
   * - G9
     - high
     - At 250 points an arc, the enable arc would need another round of lines that cannot fit, and would again miss by about 20 %.
     - A three-state enable arc may take 625 points. Its worst rows are swept finely at both refinement corners before points are spent, so that a cause in the measurement is fixed first.
     - The load sweeps of sg13g2_ebufn_2 TE_B enable at fast_1p65V_m40C and slow_1p08V_125C (``plinth sweep``, section 2 of each) and the enable arc's 616 points in the report Grid refinement, section 2, of refine run 20261222T232407Z-refine. tests/test_arc_grids.py takes each limit one line past (252 of 250, 627 of 625) and just inside (250, 625), and counts two arcs of one cell apart. The CI projection is section 4 of the CI run report.
   * - G10
     - high
     - fast_1p65V_m40C is a refinement corner and a generated corner. The neighbours keep arcs that the direct library leaves out there, so a generated library could hold tables on a grid known to miss, with no direct arc to compare.
     - Generation leaves out, and lists, every cell or arc that the direct library or the committed refine verdict leaves out at the same corner, and the generated-corner check fails where the direct library lacks an arc that the generated one holds.
     - Pending rows plinth:generate and plinth:generated, which carry the rule until generation lands. No test or run covers it yet.
   * - G11
     - medium
     - With ``differs`` in every configuration, a221oi_1, mux2_2 and nand3b_1, characterised only in the full set, would lose their only capacitance judge.
     - The full-set run runs the same capacitance check on every written cell at every corner, with the same rules.
     - The capacitance section of the report Full set, which ``plinth sheet --set full`` writes from the same check on set full, and tests/test_full.py.
   * - G12
     - medium
     - A pin-level mean hides the rise and fall difference within each state. Swapping Z's written rise and fall gives +21.8 % and -1.7 % against the effective means, both inside a factor of 1.35.
     - The check judges each state and edge of the deck's values against that state's effective capacitance, and requires the written rise and fall to keep the effective order wherever the effective means differ by more than 5 %.
     - tests/test_pincheck.py, where Z with its written rise and fall swapped fails and as written passes, and the order is judged only where the effective means lie more than 5 % apart.

5. Findings of the repair reading
=================================

A reading of the three changes before it and a mutation draw found the faults below. The table gives the fix and the test that covers each. Each test was tried against its fault applied to a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - medium
     - The test library's written rise and fall capacitance equalled the points file's deck values, so with the written value taken from the points file instead of the library the capacitance tests still passed whole.
     - The test library's written values differ from every deck value, and a library of ebufn_2 carries Z's rise and fall in either order.
     - tests/test_pincheck.py, where exactly the file's values are gathered and judged, and Z written in swapped order fails the order rule when gathered from the file.
   * - F2
     - medium
     - README and doc cited runs that no committed report or pending row names, among them Z's 31.8 % under a capacitance run whose pending rows were replaced.
     - Each figure cites the committed report that holds it, by title, section and run. A figure with no record is dropped, and a record kept only in the history is named so.
     - tests/test_citations.py, where every run named in README and doc must be named in a committed report, pending row, grid entry or sample, or stand with its reason on a short list of runs recorded only in the history.
   * - F3
     - medium
     - The timed-path match tolerance could grow, with the moves of the load lookup read as (-1, 2), and every test still passed.
     - The tolerance is pinned by a hand calculation on a table of one interval whose entries all differ.
     - tests/test_paths.py, where the tolerance at the interval's centre is 4.600003125e-6 ns, and OpenSTA delays 4.55e-6 ns away match while 4.65e-6 ns away fail, both above and below.
   * - F4
     - low
     - The effective-capacitance deck's fixed 1 ns window had no case at it or just past it.
     - Two receivers of ideal switches whose output settles within 2 % of the rail just inside and just past the window.
     - tests/test_pincap.py, where a 20 kohm pull-up with 12.4 fF settles in the window and with 13.0 fF fails as not settled.
   * - F5
     - low
     - The limit of 400 points an arc for a cell outside the CI set had no refinement case just past it.
     - A refinement whose next slew line would take the grid from 396 to 402 points stops at the limit, and one from 390 points grows to 396 and stops there.
     - tests/test_refine.py, and the insertion cases at 400 and 402 points in tests/test_arc_grids.py.
   * - F6
     - low
     - plinth/report.py imported the capacitance check, which imported the sheet run for the names of the build folders, and the sheet run imports the report.
     - The build folders, run names and header templates live in plinth/folders.py, which the sheet run, the reports and the checks import.
     - tests/test_imports.py, where the package's top-level imports hold no circle and no check or report module loads the sheet run.
   * - F7
     - medium
     - A job that ran once more after its ngspice was killed printed only ``ok`` and its count, and the corner's report said that no point was rerun.
     - The printout line and the corner's report name each job that ran once more after a signal, with the signal and the rerun's outcome.
     - tests/test_runner.py (each line and report entry, a rerun that passed, failed or was ended again) and tests/test_signal_loss.py (a disable job killed once, and a sheet run in a copy whose disable job is killed twice).

6. Findings of the generation code reading
==========================================

A reading of the generation code and its tests, with 37 faults planted one at a time in a copy, found the faults below. 19 of the planted faults passed the tests then. Planted again in a copy of the code as committed, every one of the 37 fails a case of tests/test_generate.py, tests/test_report.py or tests/test_full.py. The table gives each finding with its fix and the case that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - medium
     - The check converted a library's time unit the wrong way, so a library in ps would be read 10\ :sup:`6` too large and the 2 ps floor would stop counting.
     - The library's ps per unit over 1000 gives its unit in ns.
     - test_ps_and_ff_libraries_give_the_same_entries, where the same library in ns and in ps gives 15.1 ps at the same point.
   * - N2
     - medium
     - An entry that is no number passed the check, and the worst entry then depended on the order of the entries.
     - Such an entry takes an infinite share of the bound, and a tie goes to the first place in cell, arc and point order.
     - test_a_value_that_is_no_number_fails_in_either_order and test_a_tie_goes_to_the_first_place_in_either_order.
   * - N3
     - medium
     - A generated corner with no direct library, or with no cell written, printed that it was not checked and passed.
     - The check could not run, so it fails, and each report says why.
     - test_a_corner_without_its_direct_library_fails_the_run and test_a_failed_check_fails_the_run.
   * - N4
     - medium
     - The full set dropped generation's failure, so a failed check left the full run's exit status at 0, and a corner with no entry checked crashed its report.
     - The full run fails on a failed generated-corner check, and a corner with no entry checked is a failed row of the report.
     - tests/test_full.py, test_full_report_of_a_corner_with_no_entry_fails_in_its_row.
   * - N5
     - medium
     - An arc that the generated library lacked passed the check whatever the reason, so a generation fault that dropped arcs could pass.
     - Every arc or cell that the generated library lacks must have a reason in generation's own list of what it left out.
     - test_a_cell_left_out_needs_a_reason_from_generation.
   * - N6
     - low
     - A class whose every arc the committed verdict leaves out printed no worst entry, and the reports left out grid problems and extra arcs.
     - Each class row also gives the worst share of the listed misses, and the reports list grid problems, extra arcs and arcs left out with no reason.
     - tests/test_report.py, test_generated_section_gives_each_class_and_verdict, and test_a_stale_verdict_is_in_both_reports.

7. Finding of the steady-state review
=====================================

The review of the steady-state edge (Design review of the plan, section 8) raised finding W2 below, which this project built. W1 and W3 belong to the flip-flops and to power, which stand in signoff/pending as not built.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W2
     - high
     - Enable edges followed a 1 ns bus hold and falling inputs a rising edge, so their tables were fast.
     - Each edge starts from its side state's DC operating point.
     - tests/test_quiet_start.py, playback and the inversion sweep.

8. Finding of the disable grid
==============================

The disable arc's grid, refined at two corners only, missed the bound between its slews at a third. The row below gives the fix and its case.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - medium
     - 1 to Z at typ_1p20V_25C and 0.037 ns lay 1.10 of the bound off the table, between grid slews.
     - The disable arc is refined at every corner of the set.
     - tests/test_disable_grid.py

9. Finding of the timed paths from a quiet input
================================================

A whole-design path of lightly loaded stages missed the timed-path bound. The row below gives the fix and its case.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - b[3] falling to eq rising at slow_1p08V_125C lay 11 % under the simulated path, with tables taken from straight ramps.
     - Tables take a kit cell's output edge as input edge.
     - tests/test_quiet_path.py
