# plinth-sheets

plinth-sheets characterises IHP SG13G2 standard cells with ngspice and writes a datasheet set for each corner. Every table value and pin capacitance comes from the project's own ngspice runs on the kit's plain cell netlists. Names, units, thresholds, grids, senses, `when` conditions, `sdf_cond`, `sdf_edges` and functions are read from the kit's shipped Liberty of the same corner family. So are the figures that are no measurement: cell area, the pins' max_capacitance, min_capacitance and max_transition, and the header's default limits.

## 1. Commands

Two commands do all set-up on a fresh machine. Each makes a Python 3.11 virtual environment in `.venv` with the packages of `pyproject.toml` on its first run.

| Command      | What it does                                                                                   |
|--------------|------------------------------------------------------------------------------------------------|
| `make sheet` | characterises the default set (sheets/sg13g2.toml, set `ci`) at its ten corners and writes each corner's datasheet set into build/sheets |
| `make test`  | runs the unit tests, writes the default set's datasheets, checks every pin's capacitance, plays the Verilog models back, checks the timed paths, compares corners, averages tables, sweeps the inversion, generates and checks two corners, and runs `signoff run` on signoff/sg13g2.toml, signoff/sg13g2-grid.toml and signoff/sg13g2-generated.toml |

CI runs `.ci/run`. It calls `make test`, prints signoff/pending and writes the run report to build/reports/ci.md, with a histogram of the kit error per arc class for every corner beside it. The classes take signoff's reference table, except the three-state disable class, which that table lacks. The project compares the written disable tables with the kit's itself, at every point of the kit's tables, and that class has a median of its own that does not enter the corner's kit median. It fails when signoff fails, and when a row of signoff/pending would excuse an accuracy check (signoff's reference and arcs, the generated-corner check, timed paths). The one exception is a row whose reason starts with 'tool:', which says that signoff itself is wrong there, and whose named stand-in check must pass. One kind of signoff item stands in such a row. signoff loads ebufn_2's Z with the whole index value, which already holds Z's own capacitance. Its stand-in, `plinth recheck`, simulates every failed item of this kind again with the project's own decks at the external load its table means, and fails on a miss of 5 % or 2 ps. It also simulates the item at the whole index value and sets that beside signoff's figure, which must agree within the same bound, so the doubled load is shown to be the whole difference. An enable item is the exception. signoff's bench drives Z, turns the cell off, pulls Z to the other rail for 1.5 ns and lets go about 1 ns before the enable edge, while this project starts an enable from a bus held for any time (section 4), so for an enable item the recheck prints the second figure and does not judge it.

The written pin capacitance is taken by another definition than signoff's whole-swing charge (section 4), so signoff/sg13g2.toml and signoff/sg13g2-full.toml declare it with signoff's `differs` key, and signoff prints capacitance as not compared. The project's own check, `plinth pincap`, then judges every pin. It simulates the effective capacitance of every input pin and three-state output of every written cell at every corner of the set, with the kit's sg13g2_inv_1 driver at its middle shipped slew, and sets each state and edge of the capacitance deck, and each written rise and fall capacitance, beside it. A pin more than 5 % away must stand in signoff/pending as `plinth:pincap:CELL/PIN` with its worst figure, and a row for a pin within 5 % must go. A value more than a factor of 1.35 away fails the test command, and so does a written rise and fall in the wrong order where the effective ones lie more than 5 % apart. `plinth pincap --write-pending` rewrites those rows. The run report gives the check's worst pin per corner.

The CI set is the whole plan of the architecture (section 14). It characterises the CI cells at the six shipped corners, at the neighbours typ_1p20V_125C, fast_1p20V_m40C and fast_1p50V_m40C, and directly at typ_1p20V_105C for the generated-corner check (section 8). signoff/sg13g2.toml judges the shipped corners, and signoff/sg13g2-grid.toml the other four, for which the kit ships no tables. The run report splits the run's wall time. Where it passes 50 minutes on two cores, the report gives the saving of the fallback of `[set.ci.fallback]` in sheets/sg13g2.toml, in which sg13g2_xnor2_1 and sg13g2_ebufn_2 leave typ_1p50V_25C, slow_1p08V_125C and slow_1p35V_125C, the corners that generation does not use.

## 2. Machine

The project needs the tools in the table below on the machine. None of them is copied into the repository.

| Tool        | Use                                                                  |
|-------------|----------------------------------------------------------------------|
| ngspice 45  | every simulation, with the kit's OSDI models                         |
| ihp-sg13g2  | the kit under `$PDK_ROOT`: models, `.spiceinit`, cell netlists, shipped Liberty |
| python3.11  | the package and its tests                                            |
| OpenSTA     | `sta`, for SDF, its read-back, the timed paths and the three-state load axis |
| Icarus 13   | `iverilog`, which compiles the Verilog models for their playback in ngspice |
| Yosys       | `yosys`, which maps the sample design to every written library     |
| `signoff`   | the project's sign-off command                                       |

`plinth charlib` alone installs charlib 1.0.0 and PySpice 1.5 from PyPI, into a virtual environment of their own in build/charlib/venv (section 9).

`signoff` judges what the project builds and builds nothing itself. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed stands on signoff/pending, which lists every part of the specification not built or not met yet.

The full set of all eight cells is run apart from CI, with `.venv/bin/plinth sheet --set full`, at 30 corners. They are the six shipped corners, the typical grid of 1.08, 1.20, 1.32 and 1.50 V at -40, 25 and 125 C, the fast neighbours fast_1p20V_m40C and fast_1p50V_m40C, and the twelve corners that the set generates at 0, 85 and 105 C, each characterised directly for its check. It characterises the set, runs `signoff run signoff/sg13g2-full.toml` on the shipped corners, and leaves a cell outside the CI set out of a corner's library where signoff's arcs check misses it there. Such a cell stands in signoff/pending with its worst miss, written there by the same command, and signoff then judges the libraries again. signoff/sg13g2-full-grid.toml judges the other 24 corners, for which the kit ships no tables, and `plinth recheck` judges again the items of either configuration that signoff cannot serve. The same capacitance check then judges every written cell at every corner, the set's comparisons and voltage trend of section 6 are written, and its corners are generated and checked (section 8). Its report, reports/full.md, gives the kit median per corner, the cells left out, the worst arcs items, the capacitance check, the comparisons, seconds per transient, the wall time and the histograms of the kit error per arc class (reports/full/). The trend's report, tables and plots are kept in reports/trend/, and the generated corners' report is reports/generated.md. Full run 20261223T003610Z-full took 100.7 minutes on 6 workers and ended with signoff OPEN on both configurations, with no cell left out (Full set, sections 1 and 3). Its recheck judged its 261 failed items on Z, 46 at the shipped corners and 215 at the others, with 0 misses, its capacitance check listed 17 pins more than 5 % from their effective capacitance and none past a factor of 1.35, and its generated-corner check passed at all thirteen generated corners.

## 3. Outputs

A run writes one folder per corner under build/sheets, as the table below shows.

| File                                   | Content                                                        |
|----------------------------------------|----------------------------------------------------------------|
| sg13g2_stdcell_CORNER.lib              | NLDM delay and transition tables, pin capacitances, functions  |
| sg13g2_stdcell_CORNER.sides.json       | the side state and input edge behind every table entry         |
| report.md                              | cells written and left out, transients and CPU time of the run |
| points/CELL.json                       | measured tables of every side state                            |
| verilog/CELL.v                         | Verilog model with the cell's function and a specify block     |
| map/sample.v                           | designs/sample.v mapped by Yosys to the corner's library       |
| sdf/sample.sdf                         | SDF of the mapped design, read back by OpenSTA and matched     |
| plots/CELL/ARC.png                     | delay and transition against load for each input slew, per arc |

A generated corner gets a folder of its own under build/generated, with the Liberty file, its sides record, points, Verilog models and plots as above, and the files in the table below (section 8).

| File                                   | Content                                                        |
|----------------------------------------|----------------------------------------------------------------|
| unscreened/sg13g2_stdcell_CORNER.lib   | the same library with the arcs of the committed verdict kept, which the check reads |
| check.csv                              | every entry and pin capacitance beside the direct run          |
| inversion.png                          | the inversion plot of the corner's transistor models           |
| report.md                              | neighbours and weights, flags, check per arc class, inversion voltages, CPU time |

The repository holds two written libraries as samples, samples/sg13g2_stdcell_typ_1p20V_25C.lib and samples/sg13g2_stdcell_slow_1p08V_125C.lib, the CI cells at those corners as `make sheet` writes them. Signoff's rebuilt check compares each with the library of every CI run, and its figures must agree within 1 %. A change of method that moves the tables commits new samples with it.

Each Verilog model is written from the corner's Liberty file after that file is written, and signoff/sg13g2.toml lists the typical corner's models for signoff's logic and liberty checks.

The shipped SG13G2 Liberty files hold no pg_pin group, so the written files hold none either. Power tables, wire-load models and leakage are not written yet.

## 4. Method

Each related pin of a cell is one job. Its deck (decks/arc.sp) runs two transients per table point in every sensitising side state, one for each input edge, with the library's input edge at the slew index. Each edge starts from the DC operating point of its side state with the related pin at the level that the edge leaves, so every measured edge starts from the same steady state, as it does in a cell whose inputs have been quiet for any time. A `when` arc takes the tables of the state its `when` fixes. A default arc takes the entry-by-entry maximum over all sensitising states, including states that have no `when` arc of their own. Input capacitance (decks/pincap.sp) is the charge that an ideal source draws over the first half of each edge, from a quiet instant before the ramp to the input's 50 % point, divided by the swing within that window. This window came closest of the windows tried to the effective capacitance, the plain capacitor that gives a kit sg13g2_inv_1 driving the pin the same 50 % delay as the real receiver, because the Miller charge that flows once the input has passed its midpoint does not slow that delay. In the study report (Pin capacitance study, section 2, run 20261220T233956Z-capstudy) its RMS error over all 66 cases of the CI cells' inputs was 5.1 %, against 29.2 % for the whole swing. The window is the same at every corner. Rise and fall capacitance are each the mean over the pin's sensitising states, `capacitance` is their mean, and `rise_capacitance_range` and `fall_capacitance_range` hold the least and greatest value over those states. The deck's ramp time and the load on every output of the cell are set by value in the `[capacitance]` table of sheets/sg13g2.toml, so grid refinement never moves them. `plinth capstudy` runs the study again and rewrites its report.

Every table deck drives the related pin with the library's input edge, which has the shape of a kit cell's output edge and is scaled in time so that its 20 to 80 % time is the slew index. The shape is the output edge of a kit sg13g2_inv_1 at typ_1p20V_25C, driven by another sg13g2_inv_1 and loaded by a plain capacitor large enough that the shape no longer changes with load, as the mean of its rise and its fall. It starts where the edge has left its rail by 0.1 % and ends where it comes within 0.1 % of the other (Driver edge study, section 3, run 20261222T231037Z-driver). In a timed path every cell is driven by another cell's edge, whose last part crawls towards the rail, and a cell that is still switching while its input crawls is slower than a straight ramp of the same slew makes it. The table below sets the edge beside a straight ramp, in units of the 20 to 80 % time from the 50 % crossing.

| Share of swing       | 0     | 0.1   | 0.2   | 0.5  | 0.8   | 0.9   | 0.95  | 0.99  | 1     |
|----------------------|-------|-------|-------|------|-------|-------|-------|-------|-------|
| Library's input edge | -0.71 | -0.58 | -0.44 | 0.00 | +0.56 | +0.87 | +1.15 | +1.77 | +2.64 |
| Straight ramp        | -0.83 | -0.67 | -0.50 | 0.00 | +0.50 | +0.67 | +0.75 | +0.82 | +0.83 |

The points of the edge are the `[edge]` table of sheets/sg13g2.toml, and every signoff configuration gives signoff the same points as its `[models] waveform`, which signoff scales in the same way, so that its arcs check simulates the edge that made the tables. The capacitance decks keep a straight ramp at their set slew, the effective capacitance keeps its kit sg13g2_inv_1 driver, and the start of a timed path is a straight ramp of the sdc's input transition (section 5). `plinth driver` runs the study again and rewrites its report.

The three-state buffer sg13g2_ebufn_2 follows the kit's convention for Z's load axis. Its index_2 is the total net capacitance, the external load plus Z's own capacitance for that edge at that corner, as OpenSTA also counts it. The reader takes the kit's Z capacitance off the shipped axis once, so every table is kept and simulated on external load. The writer adds the corner's measured Z capacitance back, so rise and fall tables of Z carry different index_2 vectors. Z's capacitance is taken with the same window from an ideal source on Z with TE_B high, averaged over both levels of A. The same window serves Z, because a cell that drives a shared net reaches its 50 % point against the charge that the disabled Z draws up to mid-rail, and that charge differs by a factor of 2.1 to 2.4 between rise and fall in each level of A. In the Pin capacitance study (section 5, run 20261220T233956Z-capstudy) this window lay 7.6 to 11.2 % above Z's effective capacitance in every level of A and edge, and the whole swing up to 131 % off, and the capacitance check found the deck's value of one state and edge up to 33.0 % above it at typ_1p50V_85C (Full set, section 6, capacitance check run 20261223T020947Z-pincap of run 20261223T003610Z-full), so Z stands in signoff/pending as a figure not met. For the tables of ebufn_2 itself the value cancels, because the writer adds to index_2 the same capacitance that OpenSTA adds to the net. Z's ranges hold its rise or fall capacitance at both ends, as in the kit's files, because OpenSTA loads a net with a range's ends in min and max analysis while Z's index_2 holds one value.

An enable arc (TE_B falling) starts from the DC operating point with the cell off and Z held at the other rail through an ideal switch, which opens as the measured edge starts. This is a bus that another driver has held for any time, and the nodes between the cell's stacked devices start at their steady state. A disabled Z floats, so the disable delay is the driver's release in the contention case. Z is held by an ideal source at the rail opposite to the level the cell drives, as if a second driver already held the bus, and the delay runs from TE_B's 50 % crossing to the time the cell's current into Z falls to 10 % of its value before the edge. The source takes the whole current, so the delay takes no load, and one transient at each slew serves every load of the table, as the kit's flat rows also show. A current that never falls to 10 % within the window, or rises above it again before the window closes, fails the point. The 10 % share is set by value in the `[disable]` table of sheets/sg13g2.toml. It was chosen by its agreement with the kit's disable tables at typ_1p20V_25C over 50, 20, 10 and 5 % (Disable release study, section 2, run 20261223T000432Z-release), where 10 % came within -14.8 to +5.9 % of the kit on both edges at every shipped slew. The disable class's error against the kit is therefore no independent check of the share. In CI run 20261223T013849Z-ci its median at the six shipped corners lay between 4.59 and 10.02 %, and its worst entry was -24.32 %, 1 to Z at 2.5074 ns at slow_1p08V_125C (CI run, section 9). The independent check is a plain second deck in tests/cases, written apart from the template, whose delays at 0.6408 ns the written tables must meet within 2 % on both edges. A disable transient takes 2000 steps, because the release is read between time points on a falling current, and at the usual step count it came 1.2 % late at 0.6408 ns. The transition tables of a disable arc repeat its delay, as the kit's do. Disable arcs are a job of their own. The release bends where its 10 % crossing moves from one part of the falling current to another, and the slew of that bend moves with the corner, so the disable arc's grid is judged at every corner of the set that is refined (`disable_every_corner` in the `[refine]` table of sheets/sg13g2.toml). Refine run 20261222T232407Z-refine (Grid refinement, section 2) judged it at all 30 corners of the full set, and it met the quarter bound in its third round with 14 slews. tests/test_disable_grid.py sets the committed sample's 1 to Z delay at typ_1p20V_25C and 0.037 ns, between grid slews, beside a plain deck.

A transient's stop time and largest step come from a coarse scout or from the previous loads of its row. The step is also held to what the 50 % crossing needs. A measure finds a crossing by linear interpolation, whose error grows with the step squared over the output slew, and a delay near zero is held to the bound in ps, so such points get a finer step. A measure that is missing, failed or not finite fails the point, and an output that has not settled fails it too. A point whose transient aborts is run once more with gear integration, and the rerun is recorded in the run log. A second failure fails the job. A job whose ngspice is ended by a signal from outside the deck, as from the kernel's memory killer, runs once more in full, and a second loss fails it. The printout and the corner's report name each such job with its signal. A cell with any failed job is left out of the Liberty file whole and named in the corner's report, because an input without arcs would let STA drop its paths unseen. Disable arcs time no path, so where only they fail the cell is written without them and the report names them.

Every arc, meaning a related pin with its output and timing type, has its own grid, and the `when` arcs of that pin share it. Grids are the shipped index vectors, refined by `plinth refine` at the fastest and the slowest shipped corner, and a disable arc's at every corner of the set. Each round samples the midpoint and both quarter points of every interval that the round before touched, and inserts in each interval the sampled point where bilinear lookup misses worst, while the miss passes 1.25 % or 0.5 ps. The limits are counts, six rounds and 250 table points an arc for the cells of the CI set (400 for the others). A three-state enable arc may take 625, because its bends at slow slews and light loads need more lines than the other arcs. An arc that still misses at a limit stands on signoff/pending while its miss lies within the whole bound of 5 % or 2 ps, and beyond it that arc is left out at the corner where it missed. The refined vectors are committed in sheets/sg13g2.toml, each grid with the run that made it, and reports/refine.md gives the run of the whole plan. In refine run 20261222T232407Z-refine (Grid refinement, sections 2 and 3) every arc met the quarter bound within its limits, the enable arc on 616 of its 625 points and xnor2_1's B-Y arc on 240 of 250. `plinth refine --arc ARC` refines the named arcs alone, keeps the committed CPU rates of the whole plan and writes a report of its own. The Liberty writer gives every grid that differs from the shipped template a lu_table_template of its own. `plinth refine --again RUN` draws the verdict, grids and report again from a finished run's stored grids without simulating.

`plinth sweep` simulates one arc's rows at fine loads, from the grid load at or below the first load asked for to the one at or above the last. For each row it reports the roughness, which is the largest distance of a point from the parabola through its two neighbouring loads on each side, and the lookup error on the committed grid. With `--step-split N` it simulates the rows again with every transient's largest step divided by N, and sets the change beside what the step rule allows a crossing. Its runs on the enable arc of sg13g2_ebufn_2 (Load sweep of sg13g2_ebufn_2 TE_B enable, cell_rise, cell_fall, at fast_1p65V_m40C and at slow_1p08V_125C, section 2 of each, runs 20261223T002939Z-sweep and 20261223T002939Z-sweep-2) find the rows smooth, with no point more than 0.12 ps from the parabola through its neighbours. The curve bends hard at slow slews and light loads, which is why the enable arc has a grid of its own with up to 625 points (Design review of the plan, section 5, finding G6). That grid follows the swept rows within 0.88 times the quarter bound, 0.22 of the whole bound. With the step divided by 10, the rows moved by at most 0.62 ps, and by at most 0.61 times what the step rule allows a crossing. Its run on sg13g2_a221oi_1 C1 at fast_1p65V_m40C (Load sweep of sg13g2_a221oi_1 C1, cell_fall, at fast_1p65V_m40C, section 2, run 20261223T002940Z-sweep) shows rows that pass through zero delay at slow inputs and light loads, smooth to 0.17 ps, which the arc's refined grid follows within 0.64 of the quarter bound. That run simulated each row once, without `--step-split`, so its report has no step column.

A Verilog model (plinth/datasheet/verilog.py) holds the cell's function as continuous assignments, with a `bufif0` primitive for the three-state sg13g2_ebufn_2, and a specify block under `timescale 1ns/1ps`. Each delay is the entry of the written table at 0.174 ns input slew and the third external load of the kit's shipped index_2 of that arc, both grid points of the committed grids, so no value is interpolated. A `when` arc becomes a path under `if` with the condition of its sdf_cond, and the default arc becomes the unconditional path. The path from TE_B to Z carries six delays in the order 01, 10, 0z, z1, 1z, z0. Its 0z and 1z delays are the disable arc's cell_rise and cell_fall, its z1 and z0 the enable arc's, and its 01 and 10 repeat the enable delays, because TE_B alone never takes Z from one level to the other. Where a corner's disable job failed, ebufn_2 is written without its disable arc. Its model then gives TE_B to Z the two enable delays alone, which Verilog also applies to 0z and 1z (IEEE 1364-2005, section 14.3.1), and the model's comment says so. Its SDF leaves 0z and 1z empty, playback leaves them unplayed, and the corner's report names the arc and the failure. After writing, the run reads every specify block back and matches each path and delay to its entry in the written Liberty file. A missing, extra, repeated or unreadable path fails the run.

`plinth playback` runs each model of the CI cells at typ_1p20V_25C inside ngspice, through d_cosim and Icarus, beside the kit netlist of its cell. Both see the library's input edge at 0.174 ns, and the cell's output carries the external load of the specify delay. A conditional path is played with its condition's side state, the unconditional path with the state that the .sides.json record gives for that table entry, the enable paths from the cell off with Z held at the other rail, and the disable paths with Z held at the other rail, where the cell's delay is its release as in characterisation. Each model delay must agree with the transistor delay within 5 % or 2 ps. Icarus takes the smallest delay of all enabled paths from the input that changed, the unconditional one included. A default arc holds the slowest state, so it never undercuts the conditional path of the state played, and in the recorded state the two are equal. The 01 and 10 delays of TE_B to Z are not played, because TE_B alone never takes Z from one level to the other.

## 5. Mapped design, SDF and timed paths

Yosys maps designs/sample.v to every written library with `abc -liberty` (designs/map.tcl). The design compares and selects two 8-bit words and drives an internal bus from two three-state drivers with complementary enables. Its `tribuf` pass maps the bus to sg13g2_ebufn_2 where the library holds it. At corners where that cell is left out, the bus becomes logic through `tribuf -logic`, and the corner's report says so. ABC's delay target turns on its buffering, which places sg13g2_buf_8 on the wide select net. The map fails when Yosys fails, when its check reports any problem other than the bus's three-state drivers, when the netlist holds a cell that the library lacks, or when it leaves out a cell of the CI set that the library holds. Without sg13g2_nand2_1, ABC stops on an assertion and nothing maps, which a test keeps.

OpenSTA reads each corner's library, the mapped netlist and sta/sample.sdc, whose input transition of 0.1 ns and load of 5 fF lie off the grid, and writes the SDF with `write_sdf -digits 6` (sta/sdf.tcl). OpenSTA 3.1 writes or reads three kinds of IOPATH wrongly, as the table below gives. The datasheet's SDF, sdf/sample.sdf, is therefore OpenSTA's file with those IOPATHs rewritten from OpenSTA's own `report_dcalc -digits 6` delays of the same run, and every other line kept as written. OpenSTA's file stays beside it as sdf/sample.opensta.sdf, and the header of the rewritten file counts what was changed. The sizes are those of the expected failures of tests/test_sdf.py, which match OpenSTA's own file of tests/cases/sdf_mixed.v on the sample library of run 20261223T003141Z-ci at typ_1p20V_25C.

| IOPATH kind                 | OpenSTA's fault                                                                 | Rewrite                                  |
|-----------------------------|---------------------------------------------------------------------------------|------------------------------------------|
| non-unate default arc       | one value per output edge, from the later arc of the set, not the slower (up to 73.7 ps off) | one IOPATH per input edge, posedge and negedge |
| plain beside COND           | read_sdf applies a plain IOPATH to the `when` arcs too, and it is written after them (up to +32.7 ps) | plain and edge IOPATHs first in each instance |
| three-state enable and disable | two values, so read_sdf annotates no three-state arc and 0z and 1z take the enable values (up to +102.4 ps) | six values, 01 and 10 left empty |

A second OpenSTA run (sta/read_sdf.tcl) reads the rewritten SDF with `read_sdf`. It must annotate every arc and print no warning. The SDF and OpenSTA's listings are parsed back by plinth/datasheet/readback.py, which keys each IOPATH by instance, input edge, pins and COND, and a repeated key fails. plinth/datasheet/sdf.py matches each value to its arc's delay from `report_dcalc`, each such delay to the bilinear lookup of the Liberty table at the slew and load OpenSTA used, and each value that `read_sdf` annotated to its arc's own delay. The tolerance is half of the last printed digit plus 0.05 ps. OpenSTA's own file fails these checks, and tests/test_sdf.py keeps those failures as expected failures with their figures. Icarus 13 does not match an edge IOPATH to a plain specify path of the Verilog models, so the SDF serves STA and not the annotation of the models.

`plinth paths` takes the five longest paths of the mapped design at typ_1p20V_25C and slow_1p08V_125C, one an endpoint, from OpenSTA with the input transition and output load of sta/sample.sdc. It simulates each path whole in ngspice (decks/path.sp) from the kit netlists of its cells, with every fanout cell of each path net present and each off-path input in the state of the arc that OpenSTA timed. The start is a straight ramp of the sdc's input transition. The path delay from the start's 50 % crossing to the end's must lie within 10 % of the arrival along the path's own arcs, in which each stage's delay and output slew are looked up in the tables of the arc OpenSTA timed, at the output slew of the stage before and the net load that OpenSTA printed. OpenSTA's own arrival keeps at each pin the largest slew of every arc into it, from either edge of every input and from every driver of the net, and it does so even where case analysis turns such an arc off. On a path through sg13g2_xnor2_1 it therefore carries, at each output, the slew of the input's other edge, which the simulated path never takes. The printout and the run report give OpenSTA's arrival and its error beside the judged figure, and where no other arc enters a pin the two agree to the last printed digit. OpenSTA also times paths through ebufn_2's disable arc, whose net then floats, so such a path has no end crossing to simulate. OpenSTA reports four paths an endpoint, the check passes over a path through a disable arc and takes the endpoint's longest other path, and the printout and the run report list and count the paths passed over. In tests/cases/paths_bus.v the longest path to y passes the disable arc, and the check times the enable path behind it. A default arc holds the slowest of all side states, and a non-unate one also the slower input edge, so OpenSTA times a path through an edge that its state cannot give. Where the `when` arcs of every pin pair of the used cells cover all side states, as on the CI cells, OpenSTA therefore runs with `sta_cond_default_arcs_enabled 0`, and each stage is timed by the `when` arc of its state. Where any pair leaves a state without a `when` arc, the default arcs stay on, because dropping them would time that state optimistically.

The timed paths above are the design's longest. tests/test_quiet_path.py times four paths of lightly loaded stages through the whole design, each from one input that sits at its level from the DC operating point and moves once as a straight ramp of the sdc's input transition, while every other input is held, oe high and the rest low. The sample design is mapped to each committed sample library, every cell of it is simulated (decks/design.sp), and OpenSTA times the same path with the same levels as case analysis (sta/design_path.tcl). OpenSTA's arrival must lie within 10 % of the simulated path. The table below gives the four rows on the samples of run 20261223T003141Z-ci.

| Corner | Path | SPICE (ps) | OpenSTA (ps) | Error (%) |
|--------|------|------------|--------------|-----------|
| slow_1p08V_125C | b[3] fall to eq rise | 571.6 | 567.8 | -0.66 |
| slow_1p08V_125C | a[1] fall to bus_out fall | 776.8 | 777.4 | +0.07 |
| slow_1p08V_125C | a[0] fall to eq rise | 572.2 | 573.7 | +0.25 |
| typ_1p20V_25C | b[3] fall to eq rise | 369.6 | 370.2 | +0.14 |

## 6. Comparison between corners

`plinth compare A.lib B.lib` sets every table of library B beside the same table of library A, per cell, arc (related pin, pin and timing_type) and `when`. For cell_rise, cell_fall, rise_transition and fall_transition it gives the mean, least and greatest change over all entries, and it gives the change of every pin's rise and fall capacitance. Tables are set side by side on slews and external loads, so that ebufn_2's Z axis, which holds Z's own capacitance of each corner, lines up. Where the grids of A and B differ, B is looked up bilinearly on A's points, and a point of A past B's grid is extrapolated from B's end interval, as OpenSTA does, and counted in the extrapolated column of changes.csv. A cell, arc or table present in one library only is listed and never dropped. The two libraries must be of one kit and in one set of units, and each library's name must give its corner as the kit does.

A change is given in per cent of abs(A) only where both values are at least 40 ps. Elsewhere it is given in ps, because below 40 ps the 2 ps term is the larger part of the bound of the specification (section 7). An entry where either value is negative, as enable delays at slow input slews are, is listed apart and kept out of every mean, extreme and fit. Otherwise a cell that got faster would read as one that slowed down many times over.

The command writes the files in the table below into `--out` (build/compare by default).

| File              | Content                                                                          |
|-------------------|----------------------------------------------------------------------------------|
| changes.csv       | one row per cell, arc, `when` and table, with the entries in per cent and in ps  |
| capacitance.csv   | each pin's rise and fall capacitance in A and B and its change                  |
| negative.csv      | every entry where either value is negative                                       |
| summary.md        | the change by table kind, the largest changes, pin capacitance and what is in one library only |
| change-CELL.png   | each arc's and table's mean, least and greatest change in per cent               |

Given three or more libraries of one process and temperature, the first being the reference, the command also fits a least-squares line to each table's change against voltage and writes trend.csv, trend_capacitance.csv, trend.md and a plot per cell into a trend folder. A table's change at each voltage is the mean over the entries that are at least 40 ps and not negative in every library, so that every voltage's mean is over the same entries. trend.csv also counts the reference points that lay past another library's grid. Its slope is in per cent per volt, its residual is the RMS distance of the changes from the line, and the report names the voltage range it was fitted on. The plots hold the default and three-state arcs, and trend.csv holds the `when` arcs as well.

In CI run 20261223T013849Z-ci (CI run, section 7) the mean change from typ_1p20V_25C to typ_1p50V_25C over the CI cells was -32.92 % for cell_rise and -30.49 % for cell_fall, and from slow_1p08V_125C to slow_1p35V_125C -34.81 % and -35.41 %. One table slows down at the higher voltage. The disable delay of ebufn_2 from 1 to Z rose by +195.66 % on mean from typ_1p20V_25C to typ_1p50V_25C, because the release comes later on a slow TE_B edge. The kit's shipped tables of the two corners do the same, 95.6 ps and 338.1 ps at 2.5074 ns. The trend of typ at 25 C in the full set (Voltage trend of typ at 25 C, section 2, run 20261223T003610Z-full) gave each cell a mean delay slope between -120.58 and -145.67 % per volt against typ_1p20V_25C. Its greatest residual was 5.40 %, on ebufn_2's cell_fall, because the delay bends with voltage and the line is straight. The disable tables of ebufn_2 from 1 to Z have no entry of at least 40 ps at every voltage, so they have no line, and the report lists them.

`plinth compare --set NAME` runs the pairs and the trend that a set of sheets/sg13g2.toml names, on the libraries in build/sheets, and writes build/compare/compare.json for the run report. The test command compares typ_1p20V_25C with typ_1p50V_25C and slow_1p08V_125C with slow_1p35V_125C for the CI cells, and the run report gives both. The full set adds fast_1p32V_m40C against fast_1p65V_m40C and the trend of typ at 25 C over 1.08, 1.20, 1.32 and 1.50 V from typ_1p20V_25C.

## 7. Averages over an index range

`plinth average LIB... --table NAME --index-1 I:J --index-2 K:L` writes one row per corner, cell, arc (related pin, pin and timing_type) and `when` with the mean of the named table over the range, into `--out` (build/average/NAME.csv by default). Positions count from 1 and include both ends, as in the reference presentation (Liberty comparison, generation and data parser flows, Liberty data parser). A one-dimensional table takes `--index-1` alone. The same function is the Python interface, `plinth.average.rows(libraries, table, index_1=..., index_2=...)`, which returns the rows as objects whose fields are the columns below.

Positions refer to the table as written. A refine run may move the grid of an arc, and arcs of one cell have grids of their own, so the same positions can cover other slews from one arc to the next. A range can therefore be given by value instead, `--slew LOW:HIGH` in library time units and `--load LOW:HIGH` in library capacitance units of external load, and every row gives what its range covered. The columns are given in the table below.

| Column                   | Content                                                                      |
|--------------------------|------------------------------------------------------------------------------|
| corner, run              | the library's corner and the sheet run that wrote it                         |
| cell, related_pin, pin, timing_type, when | the arc                                                     |
| table                    | the table averaged                                                           |
| area                     | the cell's area                                                              |
| related_pin_capacitance  | the related pin's `capacitance`                                              |
| grid                     | the refine run of the committed grid that the table lies on, or that it lies on no committed grid |
| index_1, index_2         | the positions of the grid points the range covers                            |
| index_1_values, index_2_values | their values, index_2 as external load                                 |
| entries, mean            | the count and the mean of the table entries in the range                      |
| area_mean                | the mean of the bilinear surface over the range, which does not move with the grid |

A range outside a table, an unknown table name, and a library in which no arc holds the table fail with a message, and so does a cell named with `--cell` that holds no such table. The averaged tables are cell_rise, cell_fall, rise_transition and fall_transition, and rise_constraint and fall_constraint once sequential cells are written. A designer's own check is a few lines on the rows. The one below lists the arcs whose mean cell_rise grows by more than 5 % from typ_1p20V_25C to typ_1p50V_25C over the same range.

```python
from plinth.average import rows

found = rows(["build/sheets/typ_1p20V_25C/sg13g2_stdcell_typ_1p20V_25C.lib",
              "build/sheets/typ_1p50V_25C/sg13g2_stdcell_typ_1p50V_25C.lib"],
             "cell_rise", slew="0.0966:0.3294", load="0.005:0.05")
means = {(r.corner, r.cell, r.related_pin, r.timing_type, r.when): r.area_mean for r in found}
for (corner, *arc), mean in means.items():
    later = means.get(("typ_1p50V_25C", *arc))
    if corner == "typ_1p20V_25C" and later is not None and later / mean - 1 > 0.05:
        print(*arc, f"{(later / mean - 1) * 100:+.1f} %")
```

`plinth average --set NAME` averages each table of the `[average]` table of sheets/sg13g2.toml over its ranges by value, for every corner of the set, into build/average. The test command does so for the CI set, and the full set does so for all its corners into build/average-full. signoff/sg13g2.toml holds the planted fault of the specification (section 8), tests/faults/averager_transposed.patch, which swaps the slew and load axes inside the averager. signoff's faults check applies it to a copy of the project and requires the averager's hand calculation on a 7 by 5 table to fail there.

## 8. Corner generation

`plinth generate --corner NAME` writes a corner that the kit does not ship from corners the project has characterised, with the Liberty writer of every other corner, into build/generated/NAME. A temperature corner takes the corners of its process and voltage. Between two temperatures T1 and T2, each value is w times its value at T1 plus 1 - w times its value at T2, with w = (T2 - T) / (T2 - T1). Where three temperatures are characterised, the parabola through all three is used instead. A temperature outside them is extrapolated from the two nearest, and one outside -40 to 125 C is flagged in the corner's report as a model extrapolation. A corner with no neighbours at its voltage takes those at its temperature, and each value follows the parabola in 1/V through three voltages. fast_1p65V_m40C is so generated from fast_1p20V_m40C, fast_1p32V_m40C and fast_1p50V_m40C.

The weights act on the measured points of every side state and on every state's pin capacitance, before the default arcs take their slowest state, so a default arc whose slowest state changes between neighbours takes the slowest at the generated corner, as a direct run does. ebufn_2's Z axis gets the generated Z capacitance from the writer. A cell or arc that the direct library of the corner, a neighbour, or the committed refine verdict leaves out is left out too. So is one that the committed verdict of generation, `[[generated_miss]]` in sheets/sg13g2.toml, lists for the corner, and its cell with it where the arc times a path.

Each generated corner that was also characterised directly is checked. Every entry and pin capacitance of the generated library, written once more without the verdict's leave-outs, is set beside the direct library at every grid point, none of which the generation used. The worst error of each arc class is printed, and each must lie within 5 % or 2 ps, whichever is larger, and 5 % for a capacitance. A miss fails the command, and so does an arc that only the generated library holds. An arc of the verdict is measured again and must still miss, or its verdict is stale and fails the check. The folder holds the Liberty file, the Verilog models, the table plots, check.csv with every entry, and report.md, which gives the neighbours and weights, the check, the inversion plot and the generation CPU time.

The test command generates typ_1p20V_105C from 25 and 125 C and fast_1p65V_m40C, checks both against the direct runs of the same CI run, and runs `signoff run signoff/sg13g2-generated.toml` on the generated libraries. In CI run 20261223T013849Z-ci (CI run, section 8) every class of typ_1p20V_105C written lay within 0.65 of the bound, the worst a combinational negative delay of -2.63 ps (-3.24 %). Every class of fast_1p65V_m40C lay within 0.70 of it. Three arcs miss and are left out by the committed verdict, each with its cell, and stand in signoff/pending. ebufn_2's enable arc at typ_1p20V_105C misses by 2.57 of the bound, -5.14 ps at 2.5074 ns and 15.3 fF, where the direct delay of -0.41 ps lies near its zero crossing in load, because it bends in temperature by 5.14 ps against the straight line between 25 and 125 C. At fast_1p65V_m40C, xnor2_1's B to Y misses by 1.08 and nand2_1's A to Y by 1.25, both at 2.5074 ns. On all eight cells of full run 20261223T003610Z-full, a least-squares line in 1/V through the same three voltages put 11521 of 30788 entries past the bound, a parabola in V 10793, and the parabola in 1/V 173 (Voltage law of the extrapolated corner, section 1). fast_1p65V_m40C is a shipped corner, so signoff's reference check judges it by the kit's tables as well. signoff/sg13g2-generated.toml holds the planted fault of the specification (section 8), tests/faults/wrong_neighbour.patch, which gives w to T2 and 1 - w to T1. signoff's faults check applies it to a copy of the project and its build, and requires the generated-corner check on typ_1p20V_105C to fail there.

The full set generates 0, 85 and 105 C at every typical voltage from -40, 25 and 125 C, and fast_1p65V_m40C, characterises each directly, and writes reports/generated.md with the worst error of each arc class per corner and the ratio of generation CPU to direct characterisation CPU. For sheet run 20261223T003610Z-full (Generated corners, section 1, generation run 20261223T022315Z-full-generate) every class of the twelve temperature corners, all eight cells written, lay within 0.58 of the bound, and the generation of each of the thirteen corners took 0.00011 to 0.00029 of the CPU of a direct characterisation. At fast_1p65V_m40C the committed verdict of the full set leaves out a221oi_1, nand2_1, nand3b_1 and xnor2_1, whose arcs miss by up to 5.29 of the bound at light load and slow input, and the four cells written lay within 0.88 of it. `plinth generate --set full --report reports/generated.md` writes the same report again from a finished full run's build. `plinth voltage-law` sets other laws of the voltage extrapolation beside the method on the same libraries (reports/voltage_law.md).

`plinth inversion --set NAME` sweeps the delay of each arc at the centre of its grid from 0.80 to 1.65 V in 0.05 V steps at -40, 25 and 125 C (decks/sweep.sp), for the model section of every corner that the set generates, into build/inversion. For each pair of temperatures it gives the voltage at which the sign of the delay's slope against temperature flips, or says that it does not flip in the sweep. Each generated corner's report carries the plot and the table.

## 9. CharLib beside plinth

`plinth charlib` sets CharLib, the open characteriser that a library team would reach for instead of this project, beside this project's tables at typ_1p20V_25C, point by point. It installs charlib 1.0.0 and PySpice 1.5 from PyPI into their own virtual environment in build/charlib/venv, writes CharLib's configuration of each cell from the shipped template of the corner, and runs one CharLib process with one ngspice thread a cell, with the kit's .spiceinit in its working folder and PDK=ihp-sg13g2. PyPI serves no PySpice that CharLib 1.0.0 can use as it is, because PySpice 1.5 hands no `.meas` result back, and CharLib's own README asks for a fork that no registry serves. The smallest adapter that serves CharLib's harness, plinth/studies/charlib_adapter.py, reads each result from ngspice's output lines, lets ngspice's notes on stderr pass as warnings as PySpice passes its warnings, and records the state CharLib keeps for each arc. Nothing of CharLib's stimulus, thresholds, measures or state choice is changed. The same command characterises the same cells with this project in the same run, and the report gives each tool's CPU seconds per table point. `plinth charlib --again RUN` compares and reports again from a finished run's folder without simulating.

CharLib drives each input with a straight ramp, so this project's own characterisation in the same run takes a straight ramp too, in place of the library's input edge, and the two tools see one stimulus. CharLib's input ramp runs rail to rail over one index value, so its 20 to 80 % time is 0.6 times the index. It therefore gets the kit's shipped slews divided by 0.6, and the comparison relabels its index_1 with the kit's values, which are points of every committed grid. CharLib writes one timing group per pin from the state of largest mean delay, with no `when` and no timing_sense. Each of its entries is set beside this project's default arc and beside the `when` arc of the state CharLib kept, and a difference past 5 % or 2 ps is listed with its point. An arc or cell that only one side holds is listed. CharLib has no three-state support, so ebufn_2 is not compared. CharLib takes a function's operands from a Python set and then applies the stored test vectors of the function it recognises, so its hash seed is fixed to 0.

In run 20261223T003611Z-charlib (CharLib beside plinth, sections 3 to 5) CharLib ran inv_1, nand2_1, xnor2_1, buf_8 and a221oi_1, 3332 entries in all, in 67 minutes on 2 workers beside the full run. It failed on mux2_2 and nand3b_1, in trials whose side inputs hold the output still, such as A0 rising with S at 1, so that its measure fails. Its test vectors are those of the stored function it recognises, applied to the cell's pins in another order. inv_1, nand2_1 and buf_8 agree within 0.66 of the bound at every point, with medians of 0.02 to 0.14 %. 68 entries differ by more than 5 % or 2 ps, and each is listed with its point. All 68 lie on the default arcs of xnor2_1 (54) and a221oi_1 (14), where CharLib's one state agrees with this project's `when` arc of that state and the project's default arc holds another, slower state, as the specification (section 4) asks. No entry differs for another cause. CharLib took 0.39 to 12.86 CPU seconds a table point, and this project 0.028 to 0.396, 9.9 to 32.5 times less, with every sensitising state and both edges in each of its points.

CharLib does not run in CI, because it costs several times CI's budget. tests/test_charlib.py runs the reader and the comparison on CharLib's own Liberty files of inv_1 and xnor2_1 in tests/fixtures/charlib, and on this project's straight-ramp tables of the same run cut to inv_1, xnor2_1 and ebufn_2, each from the run that its comment names, and a plain deck (tests/cases/charlib_ramp.sp) drives inv_1 with CharLib's rail-to-rail ramp at 0.549 ns and 23.4 fF. Its delays must meet CharLib's entry and this project's table at 0.3294 ns within 1 % on both edges, which checks the ramp's 0.6 by a second simulation.

## 10. Liberty reader

The shipped Liberty files are read with liberty-parser (PyPI). A Python process that only parses the shipped typ_1p20V_25C file of 1.7 MB took a median of 2.8 s of wall time over five runs (2.0 to 3.2 s), pinned to one core of the development machine while other simulations ran on the rest. A run reads one file per corner, so the reader is fast enough and no faster parser was written.

## 11. Package layout

The package is laid out by stage, as the table below shows. A stage reads the files that the stage before it wrote. Everything after characterisation reads the written Liberty files, except corner generation, which reads the measured points of every side state in points/CELL.json, never the runs.

| Folder               | Content                                                                            |
|----------------------|------------------------------------------------------------------------------------|
| plinth/              | configuration, kit facts, worker pool, pending list, sheet, generation and full-set runs, reports, the `plinth` command |
| plinth/liberty/      | reader of the shipped files, object model, writer and table lookup                 |
| plinth/characterise/ | arc plan, the input edge, deck rendering, measurement, grid refinement and table assembly |
| plinth/datasheet/    | what a corner's folder holds beside its Liberty: Verilog models, mapped design, SDF, plots, playback, timed paths and the sides record |
| plinth/studies/      | studies that choose or check a method: the input edge's shape, capacitance windows, the capacitance check, the disable release share, load sweeps, rechecks of signoff items, kit error histograms, the voltage law of the extrapolated corner and CharLib beside plinth |
| plinth/products/     | the comparison report with its voltage trend, the index-range averager, corner generation, the generated-corner check and the inversion sweep |
