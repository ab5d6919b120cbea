Design review
=============

The faults below were found in the plan before design work began, in ordinary operation, in limits and errors, and in budgets. The table keeps each one with its severity, the change that answers it and the test or run that covers it. Where that test is not built yet, the finding has a row ``plan:review:N`` in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Reading the lowest NWell edge over all kit cells stops the build, because 14 cells move NWell inside the cell (dlhq_1 down to 1.595 um, lgcp_1 up to 1.89 um) while every cell side agrees at 1.75 um. Taking pSD from lowest to highest y would cover the NMOS.
     - high
     - NWell is read in a 10 nm strip at each cell side and the inner edges are listed as exceptions. pSD is measured as two shapes, the tap strip and the PMOS implant, on named reference cells.
     - ``tests/test_template.py`` (notched NWell passes, two reference cells that disagree on rail width fail with both values, missing or unreadable GDS fails with its path)
   * - 2
     - Writers that write to the committed paths make a rebuilt pair compare a file with itself, so a stale view could ship.
     - high
     - Every writer writes under ``build/``, ``make accept`` copies, and signoff reads ``build/``.
     - signoff ``rebuilt`` in every CI run (template, schematic, LEF, Verilog today)
   * - 3
     - One ngspice process per table point costs 46 min on two cores for characterisation alone.
     - high
     - One process per arc, side state and corner loops over the 49 points with a step of a thousandth of the window. The fast corner moves to the next release.
     - ``tests/test_characterise.py`` runs one table point in its own deck and compares it with the looped run within 0.5 ps. ``make test`` prints the characterisation stage with its decks, points and time.
   * - 4
     - A wrong worst-state pick cannot fail signoff ``arcs`` when ``when`` arcs stand beside the default arc.
     - high
     - The Liberty carries default arcs alone at the slowest state, and ``worst()`` in the Liberty writer works on per-state JSON.
     - the ``worst_state`` fault in ``signoff/vumaj.toml`` (build ``make liberty``, fails ``arcs``); ``tests/test_liberty.py`` for ``worst()`` and ``fastest()`` in both orders and a tie
   * - 5
     - C2R_X1 has RESET_B only as a clear arc, so releasing RESET_B with A and B high, which raises Q, has no arc.
     - high
     - The RESET_B arc is positive unate with both edges.
     - signoff ``liberty`` and ``arcs`` on C2R_X1, whose RESET_B arc has both edges; ``tests/test_characterise_c2.py`` releases RESET_B with A high and B low (Q stays low) and with both high (Q rises), and compares one point of the RESET_B rise table with its own run
   * - 6
     - The sizing fault test compares a record with itself and cannot see a loop that scores the schematic delay.
     - high
     - A two-candidate case whose ranks by schematic and extracted delay are reversed, every arc re-simulated within 0.1 %, and the choice recomputed.
     - ``tests/test_sizing.py::test_extracted_choice`` on two variants of the case family ``tests/cases/sizing/xorcase``; the ``schematic_scoring`` fault runs it as its command. The pair was made, not found: variant 5's schematic splits its PMOS into two fingers while its layout draws one, so its schematic delay is too low. No pair of the XOR2 grid scanned here (64 points of the former recipe) ranked both delay and choice differently by schematic and extracted delay
   * - 7
     - The C2R fault built with ``make`` re-characterises and crashes, so no catch is counted.
     - medium
     - The fault build is ``make layout CELL=C2R_X1``, which rewrites only that schematic and GDS. The target exists.
     - the ``c2r_swap`` fault in ``signoff/vumaj.toml`` (build ``make layout CELL=C2R_X1``, fails ``logic``)
   * - 8
     - Fault builds that re-characterise add up to 46 min to a sign-off run.
     - high
     - No fault build runs ngspice.
     - the ``worst_state`` fault builds with ``make liberty``, which writes Liberty and Verilog from the JSON and never starts ngspice
   * - 9
     - The kit DRC on every sizing candidate costs 10 to 20 min a cell.
     - medium
     - DRC runs only on members of the front, through ``signoff run CONFIG --only drc``. One such run on XOR2_X1 takes 7.3 s here (``reports/backends.md``).
     - ``vumaj/sizing.py`` runs DRC and LVS through ``signoff run CONFIG --only drc,lvs`` on front members only and recomputes the front after each drop; ``make size`` never runs in CI, and the sizing tests take about 60 s of the tests stage
   * - 10
     - The study runs ten flows through GDS, 20 to 50 min against a 12 min share.
     - medium
     - CI runs adder16 in both variants and ring16 with C2R_X1 and one tile C-element, stopping at SPEF.
     - not built: the study (``plan:review:10``)
   * - 11
     - The CI budget summed to 57 of 60 min with no headroom and no counts.
     - medium
     - The budget is given in counts times unit costs with 20 % free.
     - ``make test`` prints each stage with its count and time
   * - 12
     - Cells on 0.48 um sites under Metal2 tracks at 0.42 um can leave a short pin with no track over it.
     - medium
     - The template reads the flow's tracks, and the canvas refuses a signal pin shorter than 0.42 um plus the 0.29 um Via1 landing along the row or lower than 0.21 um.
     - ``tests/test_layout.py`` for the pin rule; signoff ``routed`` on the showcase block, which routes with no DRC error
   * - 13
     - The platform's FILL_CELLS holds decap cells, which break rule M1.b.
     - medium
     - FILL_CELLS names the kit's fill cells alone.
     - signoff ``routed`` on the showcase block, whose ``config.mk`` sets FILL_CELLS to sg13g2_fill_1, _2, _4 and _8

Second review
-------------

Three more cases stand against the plan. Each concerns a part that is not built yet, so each rule below is part of that part's description and the case stands in ``signoff/pending`` until the part and its test exist.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Case
     - Rule for the part
     - State
   * - 1
     - A Liberty file that holds only the slowest side state makes minimum-delay checks pass on races that fail. The case holds for XOR2_X1: into four sg13g2_inv_1 inputs at 96.6 ps input slew, A to Y rising takes 171.7 ps with B low and 140.8 ps with B high, and A to Y falling 144.6 ps with B low and 118.7 ps with B high (``signoff extract signoff/vumaj.toml XOR2_X1``, then the deck ``tests/cases/xor2_side_states.sp`` in ngspice as its first lines say, typ_1p20V_25C).
     - From the same per-state JSON, the Liberty writer also writes an early Liberty file per corner with the fastest state at each point, read through OpenSTA's ``read_liberty -min``. The present file stays the one for maximum delay and sign-off.
     - built: ``views/early/vumaj_CORNER_early.lib``, with the OpenSTA test in ``tests/test_liberty.py``
   * - 2
     - Sizing and the kit comparison drive each input with an ideal ramp and count only the cell's own supply charge, so input capacitance costs nothing and the loop favours wide input devices.
     - Sizing and comparison drive each input through a fixed kit inverter, measure delay from that inverter's input, include its supply energy, and report input capacitance beside the other figures.
     - built in the sizing scores and in ``make compare`` (``vumaj/scoring.py``, ``vumaj/compare.py``, ``tests/test_sizing.py::test_driver_effect``, ``tests/test_compare.py``)
   * - 3
     - FA_X1 scored on its slowest arc ignores the carry delay that sets the speed of a ripple adder.
     - FA_X1 is scored on a ripple path (CI to CO loaded by its own CI pin, times a stated stage count, plus the first CO through the driver and the last CI to S), and CI to CO is reported on its own in the kit comparison.
     - built: ``vumaj/ripple.py`` and the carry-stage row of ``reports/cells.md``

Review of the change after the first landing
--------------------------------------------

After XOR2_X1 landed, the plan gained an early Liberty file for minimum delay, sizing scores through a kit inverter driver with input capacitance beside them, a ripple-path score for FA_X1, and DRC in the sizing loop through signoff. A further review of that change found five faults. Each whose test is not built yet has a row ``plan:review:N`` in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - With the early files beside the main ones in ``build/views/``, a flow that reads ``vumaj_*.lib`` with a plain ``read_liberty`` reads the typ early file last. Its fast tables then replace the main ones, and a study would time XOR2_X1 A to Y at 140.8 ps instead of 171.7 ps.
     - high
     - The early files are written to ``build/views/early/``, where no glob over ``build/views/`` finds them, and every flow names the two main files one by one.
     - ``tests/test_showcase.py`` (the showcase configuration names the two main files and refuses an early file or a pattern), and the block driver fails when the flow's logs show another vumaj Liberty file; the study half is not built (``plan:review:14``)
   * - 15
     - An inverter driver on every carry stage of the FA_X1 ripple score adds about 36 ps fourteen times and charges the CI pin twice, so a candidate with a faster carry and a larger CI pin scores worse although it builds the faster adder.
     - medium
     - The carry stage is measured in the middle of three chained instances, CO to CI, so its CI is driven by a real CO and its CO loaded by a real CI.
     - ``vumaj/ripple.py`` scores the carry stage in the middle of three chained instances; ``tests/test_sizing.py::test_adder_picked_by_ripple_path`` runs the loop on two FA_X1 grid points (``tests/cases/sizing/facase``) whose orders by slowest arc and by ripple path differ, and the loop picks by ripple path; ``tests/test_ripple.py`` compares the carry stage with a plain deck within 1 %
   * - 16
     - HA_X1 has no carry input, so a CI to CO score or comparison row cannot be measured for it.
     - medium
     - HA_X1 is scored on its slowest arc, and the comparison gives its A to CO delay on its own row.
     - not built: the comparison row of HA_X1 comes with the cell (``plan:review:16``)
   * - 17
     - An early file read before the main one with ``-min``, or under the main file's library name, leaves the slow state in hold and race checks or makes OpenSTA warn that the library already exists.
     - low
     - The early file carries its own library name (``vumaj_CORNER_early``) and is read with ``read_liberty -min`` after the main file.
     - ``tests/test_liberty.py`` reads the main file and then the early one with ``-min`` in OpenSTA, finds the minimum arrival of the fast state, and shows the wrong orders giving other answers
   * - 18
     - ``signoff run --only drc`` on a candidate with no LEF stops with an error, and two runs whose configurations share a name share an output folder. Both end non-zero like a real violation, so a loop that drops on any failure would drop every front member and spend the whole grid without a choice.
     - medium
     - The loop writes a configuration and a LEF in each candidate's run folder and runs with ``--out`` there. It reads the drc and lvs items in ``report.json``, drops a candidate only on a reported violation or mismatch, and stops with the log path on a run that could not judge the cell.
     - ``tests/test_sizing.py``: a case variant with a Metal1 bar 0.1 um from supply metal is dropped from the front with M1.b, and a candidate whose LEF is removed stops the loop with the path of its signoff log

Repair after the second landing
-------------------------------

A review of the second landing read the ripple score, the scoring bench, the comparison, the sizing loop and their tests, and ran a sixteen-bit chain of extracted cells in ngspice. Its eight faults were repaired as below.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The ripple score ended on the slowest arc into S and counted the driver twice. It charged the composite an extra sg13g2_xor2_1, and gave 13.8 % where sixteen chained instances give FA_X1 22 % slower than the composite.
     - The path ends on the third chain instance's CI to S, its CI driven by the second CO. Each term is the slowest over the states of its own bit, taken for each edge of the rippling carry, and the path takes the slower edge.
     - ``tests/test_ripple.py`` runs sixteen chained instances of FA_X1 and of the composite, in the states that the score picked, and holds the score within 3 %
   * - 2
     - The pickers of the ripple terms, of the slowest held arc and of the per-pin and reset figures of the comparison could turn into a least value and pass every test.
     - Each picker is fed unequal values, the largest first and then last, with the simulation stubbed.
     - ``tests/test_ripple.py``, ``tests/test_scoring.py`` and ``tests/test_compare.py``
   * - 3
     - Project tests repeated signoff's ``arcs``, ``logic``, ``lvs`` and ``lef`` checks.
     - Those tests are gone, and the sizing loop runs ``signoff run CONFIG --only drc,lvs`` on the front members, so a recipe that draws other widths than its sizes is dropped.
     - ``tests/test_sizing.py``, whose spacing case is dropped by the loop's own signoff run
   * - 4
     - The sizing report counted dropped candidates as scored as well.
     - The report counts each status of the front file once and refuses an unknown one.
     - ``tests/test_sizing.py::test_infeasible_and_dropped`` reads the report of three candidates as one of each
   * - 5
     - The comparison printed a missing arc as 0.0 ps, and a scoring test passed without an assertion when no arc matched.
     - A missing arc stops the comparison with its name, and the test checks the characterisation's fingerprint and that each pin has an arc.
     - ``tests/test_compare.py``, ``tests/test_scoring.py``
   * - 6
     - The README gave a coupling figure that no code computes, said that the recipe bounds FA_X1's speed where the grid did, and said that the run ends SIGNOFF OPEN while ``plan:`` rows stand.
     - The sentences are dropped or corrected, and the FA grid reaches the output inverter widths that the recipe draws.
     - the README and ``reports/sizing.md``
   * - 7
     - signoff reports ``spec`` as not applicable, and the project's benches over corners had no row.
     - ``plan:spec`` stands in ``signoff/pending`` until the benches are written.
     - ``signoff/pending``
   * - 8
     - A dense block with XOR2_X1 beside FA_X1 ended detailed routing with one Metal1 spacing violation on XOR2_X1's B net at the cell's left edge.
     - Signal pin metal keeps 0.235 um from the cell sides (half of M1.b plus half of the Via1 landing), and the LEF writer refuses a cell that breaks this. FA_X1 takes 17 sites with its row centred, and MAJ3_X1 moves its Y and B pins in. The showcase block holds fixed rows in which every ordered pair of library cells abuts in both flips, in N and FS rows, among kit cells placed at density 0.88, and reproduced the violation before the change.
     - signoff ``routed`` on the dense showcase block; ``tests/test_showcase.py`` for the junction plan and ``tests/test_lef.py`` for the refusal; kit cells beside library cells are covered only where the placer puts them (``plan:routed:kit_junctions``)

Repair of the landings up to 5b04fd6
------------------------------------

A review read the diff from 23e5cbb to 5b04fd6 and ran ``.ci/run`` on a clean clone. It found the eight faults below, each with a failing case, and each was repaired as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The pin-side refusal of the LEF writer was tested on the right side only, 0.12 um from it, so a refusal that measured the right side alone or a limit 0.1 um looser passed every test.
     - Tests on both sides at the limit.
     - ``tests/test_lef.py``: 0.230 um from the left and from the right side is refused, 0.235 um from either or both is accepted, a supply pin at the side is accepted
   * - 2
     - The README's sign-off claim and the showcase block's figures named no command or commit, and the only full run behind them predated the redrawn FA_X1 and C2R_X1.
     - Each figure names the run that made it: ``.ci/run`` on a clean clone of 0d4326a, held to two cores. The later commits of this repair add two report tests, share one TOML reader between grids and records, and change documents.
     - the README and ``blocks/showcase/README.md``
   * - 3
     - A ``CELL.toml`` without ``[chosen]`` was reported as a run of command ``unknown`` at commit ``unknown``; the report named the family's present ``CHOICE`` rather than the run's; a front file with no scored row divided by zero; finger counts were listed as widths in um.
     - The loop writes its choice terms into ``[chosen]``. The report refuses a record without ``[chosen]``, its candidate, command, commit or choice, names the recorded choice, refuses a front with no scored row by its file name, takes the grid from the run's own rows, and lists ``nf_`` symbols in fingers. The four cells were sized again to carry their choice, with the same choices.
     - ``tests/test_sizing.py``: the refusals, one a missing or garbled key; the case family chooses by delay times area, and two runs pick variant 1 where the three-term product picks variant 4; the committed records of the library read as runs
   * - 4
     - No test ran ``scoring.leakage``, which gives the leakage of the comparison.
     - The figure is compared with plain operating-point decks written apart from the scoring code.
     - ``tests/test_leakage.py``: XOR2_X1 at A = B = 0 and A = B = 1, and C2R_X1 with Q held high and held low at A = 1, B = 0, RESET_B = 1 (set by ``.nodeset``, with no holding source), each within 2 %
   * - 5
     - The FA_X1 pending row called FA_X1__c021 the fastest point within 20 sites, but it is the fastest point of the grid, and no run scored two CO inverter fingers. The family gave a wrong reason for leaving them out.
     - The pending row and the README say what was run. The family and ``doc/fa.md`` say that the loop stops on a grid point it cannot draw, so a Cartesian grid with two carry fingers cannot hold two CO inverter fingers.
     - ``signoff/pending``, ``doc/fa.md``
   * - 6
     - Two sizing runs in one tree both extracted the driver into ``build/extracted/sg13g2_inv_1.spice``, and a C2R_X1 run crashed when an XOR2_X1 run wrote it again. Under ``taskset`` the loop and the characteriser still took ``os.cpu_count()`` workers.
     - Each run extracts its driver and every candidate inside its own run folder, with configurations of absolute paths, and holds a lock on that folder, so a second run into the same folder stops. The workers are the cores that the process may use.
     - ``tests/test_sizing.py``: two runs of the case family at once, each with its netlists in its own folder and nothing written to ``build/extracted``; a run into a held folder stops; an affinity of two cores gives two workers and at most two jobs at once
   * - 7
     - ``cells/fa/fa.py`` and ``cells/c2/c2.py`` opened with their history, a table of figures and runs that nothing regenerates.
     - Each source begins with its title. The circuit notes and the tried circuits are in ``doc/fa.md`` and ``doc/c2.md``, each figure with its run or with the plain statement that its run was not kept.
     - ``doc/fa.md``, ``doc/c2.md``
   * - 8
     - Four one-operator mutants lived: the sign of the extracted-minus-schematic gap in the sizing report, ``max`` turned into ``min`` in its spread, the order check of the leakage states inverted, and the x coordinate of the front plot.
     - Each has a test that fails on it.
     - ``tests/test_sizing.py``: the gap report of +10 ps and -6 ps by hand, in both orders, and the plot coordinates by hand; ``tests/test_leakage.py`` for the leakage order check

Review of the FA_X1 budget and the comparison without wiring
-------------------------------------------------------------

FA_X1 stayed slower than its composite on the ripple path, so the plan gave the FA family a budget of 24 sites and a choice of its own (the fastest ripple path under the composite's energy), recorded grid points over a family's budget as infeasible, and added the ripple path without wiring to the comparison. A review of that change found the four faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The kit's CDL writes every device with the M prefix, while the kit's ngspice devices are subcircuits, so a composite deck built from it stops with "could not find a valid modelname". The same file holds every kit cell, and a second definition of sg13g2_inv_1 is ignored with a warning and exit 0, so one inverter measured 246.3 ps or 45.4 ps by include order alone.
     - high
     - No schematic of a kit cell is simulated. The wiring cost comes from the extracted netlists with their wiring capacitors removed, devices and junctions kept.
     - ``tests/test_ripple.py::test_bare_carry_stage_against_plain_deck`` (the carry stage of FA_X1 and of the composite without wiring against decks written apart, within 1 %, and faster than the extracted stage); ``tests/test_compare.py`` (the stripped netlist line by line, a garbled or unreadable netlist refused, the wiring of a net and of a composite net against hand sums, a missing net refused)
   * - 25
     - A schematic runs with ``pre_layout=1``, where the kit's models add their own parasitic estimate, and an extracted netlist with ``pre_layout=0``. The composite's schematic ripple path is 2285.7 ps against 2029.0 ps extracted, so extracted minus schematic would credit the kit's wiring with -257 ps.
     - medium
     - The difference is taken between the extracted netlist with and without its wiring capacitors, at both corners.
     - as finding 24, and ``make compare`` gives both paths and their difference in ``reports/cells.md``
   * - 26
     - There were two rules for a point within the budget that cannot be drawn: the loop reported a failed drawing and went on, while the change said that it stops. ``sites()`` could allow 24 sites while the recipe's room check stopped at 20, and nf_c = 3 at exactly 24 sites can never be wired.
     - medium
     - Each family states one ``SITE_BUDGET`` for ``sites()`` and the recipe's room check. A point over it is recorded as infeasible with its sites and never drawn. A width that cannot be drawn is a failed candidate. Only a finger count that can never be wired stops the loop.
     - ``tests/test_sizing.py`` (``test_unwired_count_stops_the_loop`` at 24 sites, ``test_over_budget_and_undrawable`` with 25 sites never drawn and a width that fails its candidate, ``test_family_refused``); ``tests/test_fa.py::test_over_budget_refused`` (nf_o = 2 fills 24 sites, nf_o = 3 needs 25); ``tests/test_fingers.py::test_finger_width_limits`` (a width fails, a count stops)
   * - 27
     - The energy bound never binds on today's grid (31.8 to 36.7 fJ against the composite's 38.59 fJ), so no run shows a point excluded by it, and the kit's schematic would give a bound 7 % looser (41.32 fJ).
     - low
     - The bound is the composite's extracted energy from the candidates' own bench, found in the run's folder. A front with no point under it stops the loop with the bound and the least energy found.
     - ``tests/test_sizing.py`` (``test_bound_excludes_a_point_just_over`` at 38.60 against 38.59 fJ in both orders, ``test_bound_accepts_a_point_at_the_bound``, ``test_bound_delay_tie``, ``test_bound_with_no_point_under``, ``test_no_point_under_the_bound_stops_the_loop``, ``test_composite_bound_from_the_run_folder``)

Repair of FA_X1's internal power
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 28
     - An edge moving S and CO left the whole cell's energy in both tables, so power tools read 1.74 to 1.80 times ngspice.
     - Each moved output holds an equal share, with a ``when`` per side state on S.
     - ``tests/test_power.py``
   * - 29
     - At slow_1p08V_125C, current still charging S's load at a window's end was taken as leakage: FA_X1 read 0.34 to 0.66 times ngspice at (5, 5), -0.09 to 0.46 at (6, 6).
     - Leakage is each end state's operating point.
     - ``tests/test_power.py``
