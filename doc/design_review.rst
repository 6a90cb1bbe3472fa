Design review
=============

These tables hold every finding of the review of urrail's plan, the cases of the second review of the plan, and the findings of the review of the first landing, with the fix and the test or run that covers each. The findings were made by reading the plan and by probe runs on the kit's cells. A part that is not built yet names the issue of the plan that builds it, and stands on ``signoff/pending`` under the key ``unbuilt:``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - a222oi_1 at 85 C and 1.80 V with every input high draws 0.12 pA from VPWR and 4.4 pA from VPB. Groups on power pins alone would ship a fraction of the leakage.
     - high
     - Replaced by the fix of finding 12. The n-well's current is folded into the group of the power pin that names it as its ``related_bias_pin``, so no group stands on VPB. The kit comparison sums the groups.
     - ``LibraryGroup.OneGroupPerStateAndPowerPinWithItsWell`` (VPWR's group holds VPB's current, none stands on VPB, VGND or VNB); ``Simulation.PgPinSplitMatchesStandaloneDeck`` (inv_1 with A high, where VPB carries over 30% of the supply current); signoff's leakage items at every corner. a222oi_1 itself comes with the planted faults.
   * - 2
     - With a source on the output, VPWR of a222oi_1 reads 2e-18 A in the all-low state and the output source carries the leakage.
     - high
     - Sources on inputs and pg_pins only. Outputs are open and read as node voltages.
     - ``LeakageBench`` deck test (no source on Y); ``Simulation.SupplyCarriesTheAllLowLeakage`` (nand2_1 all low, the supplies carry the return current).
   * - 3
     - The ladder midpoints are simulated by the refinement, so unseen points placed on them were fitted points, and a cache hit returned the stored result.
     - high
     - Verification at one third and two thirds into every final knot interval, and verification never reads the cache.
     - ``UnseenPoints`` unit tests (no verification voltage equals any voltage that halving to depth three can simulate); ``build/reports/unseen_voltages.md`` lists the voltages. Verification's bench is built without a cache.
   * - 4
     - decap_8's ESR from the capacitance-only extraction is 2.8 times low.
     - high
     - The rail benches and the playback reference use extresist netlists.
     - decap_8 at 85 C and 1.80 V on the models' own ``acnqsmod = 0``: 57.8 ohm from the capacitance-only netlist and 179.2 ohm from the resistive one; the rail table, with the channel, gives 2103 ohm (``doc/method.rst``, under Decap list). ctest ``extraction_with_resistance``; the playback on ``build/verify/netlists/rc/``.
   * - 5
     - A library figure taken over the released cells always passes.
     - high
     - The library figure is the median of every characterised cell's median, each cell once, with the pooled median beside it. A cell over G is left out and listed. Finding 29 made the library figure a report rather than a gate.
     - ``KitVerdict.LibraryFigurePastGIsReportedAndNoMiss`` (the one cell inside G is the only one without a miss, and the library figure lies past G) and ``CompareLibrary.EachCellCountsOnce``.
   * - 6
     - A single solve at gmin 1e-14 carries the gmin current, and a tight agreement between two solves fails most states at 25 C.
     - high
     - Three solves at 1e-13, 3e-14 and 1e-14, extrapolated to zero along the outer two, the middle within 1% or 10 fA of the line.
     - ``Extrapolate`` unit tests; ``Simulation.GminExtrapolationMatchesSolveAtOneFemtoSiemens`` (fa_1 at 25 C, every state converging, the all-high one too, which fails at 1e-15, and the line agreeing with a direct solve at 1e-15).
   * - 7
     - a222oi_1 and lpflow_clkbufkapwr_1 miss the kit gate, and left out of every file they leave the faults nothing to act on.
     - high
     - Every characterised cell is written to ``build/candidate/``. Verification judges the candidates, and release copies only passing cells.
     - lpflow_clkbufkapwr_1, a222oi_1 and nor2_1 are in the candidates, judged by ``urrail verify``, and left out of ``build/lib/``. The ``when_swap``, ``pfet_length`` and ``kapwr_swap`` entries of ``signoff/urrail.toml`` act on a222oi_1 and lpflow_clkbufkapwr_1 and are caught.
   * - 8
     - Doubling an nfet of a222oi_1 moves no current past the 1 pA floor.
     - medium
     - The planted fault doubles pfet X3. The nfet case is its own entry, expected to survive.
     - The ``pfet_length`` entry, caught at 4.6 times the bound, and the ``nfet_length`` entry, which survives at 0.61 of the bound and stands on ``signoff/pending``.
   * - 9
     - One RC misses fa_1's admittance at 1 GHz, and a Y check cannot see ESR.
     - high
     - Band 10 to 300 MHz, and C and ESR judged on their own at the band's centre.
     - The playback check. fa_1's single RC misses its mean Y by 1.36% at 1.44 V, the largest of any cell, and its playback's worst is 0.49 of the bound at 1.50 V, on its ESR (2671 ohm written against 2738 ohm pointwise). ``RailFit`` tests on a synthetic RC.
   * - 10
     - The stage estimate overran 60 minutes on 2 cores, and a copied CMake folder built nothing.
     - high
     - A 2-core budget per stage, measured by the issue that builds it. Faults configure a fresh build folder.
     - The stage times of ``doc/method.rst``. Every fault's command builds ``build/fault`` in its copy, through the compiler cache that the main build filled, and the ``broken_verify`` entry, whose patch makes verify fail at once, shows that the copy's build takes the patch.
   * - 11
     - Magic wrote ``.ext`` files into the kit's ``mag/`` folder.
     - low
     - ``extract/extract.tcl`` sets ``extract path`` to its run folder.
     - ctest ``extraction_leaves_kit_alone`` (nothing under ``$PDK_ROOT`` is newer than the run's start).

Second review
-------------

Each case was run at one corner, tt and 85 C at 1.80 V, by the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - case
     - what the run showed
     - state
   * - 1
     - The rail admittance counts only the power pin's own source and drops the n-well current.
     - inv_1, capacitance-only netlist, 10 to 300 MHz: with A high, I(VPWR) alone gives 0.50 fF and I(VPWR) + I(VPB) gives 1.71 fF, so 70% is lost. With A low 15% is lost. The case holds.
     - Fixed. Y is the summed current of the power pin and of every pin moved with it, over the power pin's voltage, and G_leak and the playback's reference take the same sum. inv_1 with A high: a 10 mV step of VPWR and VPB draws 1.704 fF of charge against the bench's 1.705 fF, and VPWR alone 0.503 fF. ``RailSimulation.LogicCellChargeCountsTheWell``.
   * - 2
     - The ESR leaves out the channel resistance of a decap cell.
     - decap_8: acnqsmod = 1 set on both devices raises the ESR at 55 MHz from 179 to 2111 ohms (resistance from extresist, capacitors from the capacitance-only netlist). The channels are 2.89 um long, and a hand estimate of R/12 per channel gives 1.6 to 2.3 kohm. The case holds.
     - Fixed. The rail sweeps and the playback's reference alter ``acnqsmod`` to 1 on every device. decap_8 at 85 C and 1.80 V gives 2103 ohm, and split into 8 series segments per device on the quasi-static models 2254 ohm. ``RailSimulation.ChannelAsSeriesSegments``.
   * - 3
     - No check compares the written Liberty values with a direct run, so exchanged when strings pass.
     - The case held for the plan.
     - Fixed. ``urrail verify`` compares every ``leakage_power`` group of each candidate file, as current, with a direct run at that file's corner on a fresh extraction, to 5% or 1 pA. ``Simulation.CandidateLibraryFaultsAreCaught`` shows exchanged when strings and a power unit off by 1000 caught, and the clean file passing.
   * - 4
     - An AC sweep of a flip-flop solves its own operating point, which need not hold the stored bit.
     - dfxtp_1 with CLK low and D high: a plain operating point lands on Q = 0 every time. A transient storing Q = 1 followed by an operating point seeded by ``.nodeset`` gives Q = 1.8 V. The case holds.
     - Fixed. A sequential cell's rail sweeps and the playback's reference take the clocked deck on the resistive netlist, seed every node from the clocking transient, and fail a state whose operating point does not show its stored bit. ``RailSimulation.EveryStoredStateOfTheFlipFlopThroughItsClock``, ``RailSimulation.FlipFlopSweepWithoutTheSeedsLosesTheStoredBit``.
   * - 5
     - A cell's present row either excuses every miss of the cell, so a fault survives, or none, so the clean copy fails.
     - The case held for the plan.
     - Fixed. A cell's present rows, at every candidate corner, excuse only its kit-comparison miss in verify's exit code. ``Excused.PresentRowsExcuseOnlyTheKitMiss``.

The probe runs of the second review also showed that Magic's extresist netlist adds each net's coupling capacitance to VNB a second time. The composed resistive netlist takes its capacitors from the capacitance-only extraction (row 24).

Review of the first landing
---------------------------

The flow at commit d6aaf90 was run on a clean clone, its released sample was read by OpenSTA 3.1.0, and its code was put through a draw of compiled mutants with seed 20261219. Findings 12 to 17 come from that review. Finding 18 came from the change that fixed finding 12, and finding 19 from signoff's run on the first pin capacitance.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - OpenSTA's ``report_power`` counts only the ``leakage_power`` groups related to a ``primary_power`` pin. With every state set by ``set_case_analysis``, 16 of the released sample's 22 states read short of their written groups, the worst at 0.375 of the sum. inv_1 with A high read 3.12 pW against 6.63 pW, and the candidate lpflow_clkbufkapwr_1 read 0 W.
     - high
     - One group per state and power pin (``primary_power`` or ``backup_power``), holding that pin's current and the current of the n-well that it names as its ``related_bias_pin``, times the pin's voltage. Bias and ground pins get no group, and an n-well that no power pin names fails the cell. The rail table keeps every pg_pin apart and names each group's pins.
     - ``LeakageGroups`` unit tests; ``LibraryGroup.OneGroupPerStateAndPowerPinWithItsWell``; ctest ``OpenSta.ReportPowerEqualsTheWrittenGroups``, which runs ``sta`` on every cell at every corner, released cells on the released file and the rest on the candidate.
   * - 13
     - Three extractions of inv_1 gave two different files, because Magic lists the capacitors in another order from run to run and names them by position.
     - medium
     - ``extract/extract.tcl`` drops the capacitor names, sorts the capacitor lines by node pair and value, and numbers them again.
     - ctest ``extraction_repeats`` (five extractions of inv_1, byte for byte equal); ``Simulation.CacheHitAfterASecondExtraction`` (a second extraction hits every entry that the first made).
   * - 14
     - No device of lpflow_clkbufkapwr_1 connects to VPWR. Folding VPB into VPWR, the pin that the kit names as VPB's owner, would put the well's 3.32 pW of the cell's 11.89 pW at 85 C and 1.80 V on a rail that drives nothing.
     - medium
     - In a cell with a ``backup_power`` pin the n-well is folded into that pin, because the well must stay at the keep-alive level with VPWR off. The method manual states the departure from the kit's ``related_bias_pin``.
     - ``LeakageGroups.BackupPowerTakesTheNwell``; ``LibraryGroup.AlwaysOnBufferFoldsTheWellIntoItsBackupRail``; the always-on buffer's record of the OpenSTA ctest.
   * - 15
     - With VPB folded, the comparison Liberty holds one value per state, so a tag by mechanism has nothing to read in the files that verify reads.
     - medium
     - ``urrail write`` puts a rail table for each comparison corner into ``build/compare/rail/CORNER/``, and verify tags each state from it.
     - ``Mechanism``, ``SupplySplit`` and ``CompareCell.StatesTaggedByTheirSplitInEitherOrder`` unit tests; the mechanism columns of ``reports/kit_leakage.md``.
   * - 16
     - The reason given for G rested on which cells it let through. The build's own figures place the disagreement with the kit in the mechanism of the off pfet's leakage.
     - low
     - The kit report tags every state, gives the medians per tag, and each state's growth from 25 C to 100 C, ours beside the kit's. G's reason in the method manual rests on those figures. G stays at 50%.
     - ``reports/kit_leakage.md``; ``ComparisonReport.EveryRowHasItsHeadersCells``.
   * - 17
     - A mutant that drops one column from the rule under the kit histogram's header survived every stage. Mutants of the corner-name check, of the per-pin lookup of the rail table in the direct checks and of the staleness check of a stored verify record were caught only by the 150 C case or the full flow.
     - medium
     - Unit tests of each.
     - ``ComparisonReport.EveryRowHasItsHeadersCells`` (every table row has as many cells as its header, and a rule follows each header); ``CompareCorners.KitFileMustNameItsOwnCorner``; ``TableCurrent`` tests; ``StoredDirect.StaleRecordIsRunAgainAndEqualOneRead``.
   * - 18
     - With the n-well folded, the two states of inv_1 at 85 C and 1.80 V differ by 0.80 pA of supply current (4.48 pA and 3.68 pA), under the 1 pA floor, so exchanged when strings on inv_1 no longer fail the candidate check. Before the fold they differed by 2.75 pA on VPWR alone.
     - low
     - None to the check. The planted when exchange was already placed on a222oi_1, on two states that differ by more than the bound at every corner, and the simulation test that holds the candidate check now exchanges the all-low and all-high states of nand2_1 (0.96 pA and 6.63 pA).
     - ``Simulation.CandidateLibraryFaultsAreCaught``.
   * - 19
     - The first pin capacitance wrote the mean over the states with the pin low as ``rise_capacitance`` and over those with it high as ``fall_capacitance``. Signoff's charge over the swing put TE_B of ebufn_4 at 7.23 to 7.38 fF at 85 C and 1.80 V where the file gave a fall capacitance of 4.78 fF, 1.54 times low.
     - medium
     - A small-signal sweep at the rails gives no basis for a rise and a fall figure, since an edge each way between the same two states moves the same charge. Only ``capacitance``, the mean over every state, is written (6.37 fF for TE_B). Signoff's charge over the swing in each side state then lies between 0.82 and 1.36 times the written figure on every input of the released cells.
     - ``LibraryGroup.InputCapacitanceInTheLibrarysUnit`` (no rise or fall figure); signoff's ``arcs`` check on every input of the released cells; ``Simulation.ThreeStateOutputCapacitanceAgainstItsCharge`` for Z of ebufn_4.

The two excerpts of the kit's Liberty that stood under ``tests/cases/`` were moved to ``tests/fixtures/``, whose README names the file that each was cut from. The kit tree of the unit tests under ``tests/cases/unit/kit/`` is the project's own, and the test of a garbled kit file puts the cut excerpt into a copy of it.

Flip-flops
----------

These findings came from building the clocked state, the flip-flops' Liberty and the mapping check, and from a run of the whole flow with both flip-flops in its cell list on the branch ``flops``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 20
     - A characterise process showed a second thread at about half a core, in libgomp. ngspice sets two OpenMP threads for its device models unless its variable ``num_threads`` is set, whatever ``OMP_NUM_THREADS`` says, so every ngspice run of the project had two threads, against the rule of one.
     - medium
     - The session sets ``num_threads=1`` before any circuit is loaded, and the standalone runs of the tests do so in their ``.spiceinit``. dfxtp_1's characterisation took 49 s of wall time either way, and its CPU time fell from 68 s to 48 s.
     - ``Session.OneDeviceThread``; the stage times of ``doc/method.rst``.
   * - 21
     - With dfxtp_1 and sdfxtp_1 in the cell list, the library figure of the kit comparison is 55.3% against G of 50%, over ten cells, and verify fails. Both flip-flops have every state n-well dominated at 25 C and miss G on their own (83.4% and 67.7%). The plan's eleventh cell, decap_8, would not help: a probe deck of its extraction at 25 C and 1.80 V, at gmin 1e-13 and 1e-14, gives under 0.02 fA on every pin, where the kit gives 3.24 pW, an error of 100%.
     - high
     - None within the plan. G is at its ceiling and the library figure is taken over every characterised cell. The flip-flops stay out of the flow's cell list, and their rows on ``signoff/pending`` say why, until the plan's gate or its cell list is decided again. The kit's decap_8 and conb_1 values are the supply voltage squared times 1 pS (3.2400 pW at ``tt_025C_1v80``, 3.0976 pW at ``ff_n40C_1v76``), so some of the kit's 25 C values hold a conductance that our gmin extrapolation removes.
     - The run of the branch ``flops`` named in ``doc/method.rst``.
   * - 22
     - abc's default script crashed on a library without a plain buffer cell, and Yosys mapped a library written again at the same path by the functions of its first reading, so a wrong function passed with no mismatch.
     - medium
     - ``map/map.tcl`` ends abc's script in the classic ``map`` and passes ``-liberty_args``, which makes abc read the file afresh.
     - ``MappingRun.LibraryWrittenAgainIsReadAgain``; ``MappingRun`` tests on ``wrong_function.lib`` and ``no_flop.lib``.
   * - 23
     - ngspice takes a source's DC value, not its value at time 0, for the operating point that starts a transient. A clocking waveform that began at the load levels stepped at time 0 from the state's levels.
     - low
     - Each waveform starts at the state's own levels, which are the DC values, and moves to the load levels at 1 ns.
     - ``decks/clocked_state.sp``; ``Simulation.EveryStoredStateThroughTheFlipFlopsOwnClock``.

Decap and ESR
-------------

These findings came from building the extraction with resistance, the rail benches, their fit and the playback check.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 24
     - Magic's resistive netlist moves every device terminal onto a subnode and, for an internal net that it splits, renames the net without its ``#`` and drops all of its coupling capacitors. Matching devices by their nets failed 9 of 11 cells, and taking the capacitance-only netlist's capacitors as they are would have hung them on nodes that nothing connects to.
     - high
     - A device terminal's parent net is the name before its ``.t`` or ``.n`` suffix, with a trailing ``#`` allowed. For a split net, its first subnode in sorted order takes the net's name back, so the capacitance-only lines stay equal and connected. All of Magic's own capacitors are dropped, and every device's areas come from the capacitance-only netlist.
     - ctest ``extraction_with_resistance``; all eleven cells of the plan composed.
   * - 25
     - ``ext2sim`` wrote empty ``.sim`` and ``.nodes`` files into the folder that Magic was started in, which is the project's root.
     - low
     - The script makes every path absolute and changes into its run folder before ``ext2sim``.
     - ctest ``extraction_leaves_kit_alone``, which now also runs the resistive extraction and looks for stray files.
   * - 26
     - A DC slope of the rail current from two operating points on the resistive netlist: decap_8's sources summed to -14 fA in every attempt, past the 10 fA floor. The netlist's 0.023 ohm rail resistors turn one unit in the last place of a 1.43 V node into 14 fA, whatever ``abstol`` says (1e-15, 1e-17 and 1e-18 gave the same sum).
     - medium
     - G_leak is the small-signal conductance at 1 Hz, which the AC solve gives without subtracting two large node voltages, at the three gmin values of the leakage bench and extrapolated to zero. The band is swept at the smallest gmin, and the real part that gmin adds is taken off.
     - decap_8's rail at every knot; ``RailSimulation.StandaloneDeckEqualsTheSession``.
   * - 27
     - The Gauss-Newton fit of the VPWR arc of lpflow_clkbufkapwr_1 at 1.56 V ran out of its 100 steps. R sets that arc's Y to a few parts in a million, so near the optimum no step lowered the sum of squares within rounding, each step was halved, and the next step asked for the rest again.
     - medium
     - A halved step whose change lies under the limit ends the fit.
     - ``RailFit.SumAtItsRoundingFloorEndsTheFit``, on the sweeps of that run in ``tests/cases/unit/rail/``, which fails without the fix.
   * - 28
     - decap_8's one state at 25 C sums to -1.6e-17 A, and the mechanism tag refused a current that is not positive, so the kit comparison failed the cell and the library figure with it.
     - low
     - A state whose summed supply current lies under the gmin line's 10 fA floor is tagged ``floor``. The kit gives decap_8 no ``leakage_power`` group, and its ``cell_leakage_power`` stands for the one state.
     - ``Mechanism`` unit tests just past the floor on either side; ``LibraryGroup.CellWithoutInputsHasOneGroupWithoutWhen``.

Review of the third landing
---------------------------

The flow at commit d966128 was run on a clean clone with an empty HOME on 2 cores, held against decks written apart from it, read by OpenSTA and Yosys, and compared with the kit over the whole library. Its code was put through a draw of compiled mutants with seed 20261220. Findings 29 to 34 come from that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 29
     - With dfxtp_1 and sdfxtp_1 in the flow the library figure was 66.0% against G of 50%, so they had been left out of the flow to keep verify passing, and the figure measured the choice of cells. A probe of 322 combinational single-supply cells of the library on Magic extractions gave a median of the cells' medians of 70.6%, with 99 cells within 50%, against 44.7% for the plan's nine.
     - high
     - Release is decided cell by cell against G. The library figure over every characterised cell and the pooled figure are reported in ``kit_leakage.md`` and gate nothing. Every cell of the plan is in the flow, dfxtp_1, sdfxtp_1, buf_1 and buf_2 included, and a cell past G stands on ``signoff/pending`` by name with its error.
     - ``KitVerdict.MostCellsMissEachListedPassesAndOneUnlistedFails`` (three of four cells miss, each listed, and verify's verdict fails once one row is taken away); ``KitVerdict.LibraryFigurePastGIsReportedAndNoMiss``, which replaces the test of the library gate; the present rows of dfxtp_1, sdfxtp_1 and buf_1.
   * - 30
     - The manual rested G on the channel states agreeing with the kit within 44.8% at 100 C. Over the library the channel states at 100 C lie 55% to 97% below the kit's values. The kit's 25 C table gives the output-low state of inv_1 to inv_16 as 6.3 to 10.7 pW with no trend in width, where its ``ff_n40C_1v95`` table grows 6.2 pW a unit of drive.
     - medium
     - G rests on the mechanism, on the kit table's own scatter and on the library probe. G stays at the specification's ceiling of 50%.
     - The reason in ``doc/method.rst``, under Kit comparison, with the kit's figures read from its ``tt_025C_1v80`` and ``ff_n40C_1v95`` files.
   * - 31
     - Yosys's ``synth`` followed by ``abc -liberty FILE`` failed on every released file with "ABC failed with status B", because no released library held a buffer and abc's ``&nf`` mapper crashes without one.
     - medium
     - buf_1 and buf_2 join the flow. The mapping check adds a run of abc's default script on a combinational design, under its own key, on every released library. A library without a buffer fails that run with a message that names the missing buffer.
     - ``MappingRun.LogicRunPassesWithABuffer``, ``MappingRun.LogicRunWithoutBufferFails``, ``MappingRun.LogicRunOfWrongFunctionFailsBySimulation``, ``MappingRun.LogicLibraryWrittenAgainIsReadAgain``; the ``logic`` rows of ``build/reports/mapping.md``.
   * - 32
     - The rail table named its units on one line without saying which column had which, gave a segment's intercept at 0 V, named no corner, printed g_leak, the small-signal slope (24.9 pS for inv_1 at 1.80 V), where a reader takes I/V (2.0 to 2.5 pS), and printed currents far under the gmin line's floor to ten digits.
     - medium
     - Every column names its pg_pin or pg arc and its unit, a segment gives its value at its start voltage, the ``corners`` line names the Liberty corners, the method block defines g_leak as the slope and tells it from I/V, and a current or g_leak under its floor is written ``floor``. The reader checks every unit and every segment against its rows.
     - ``RailText.HeaderAndOneSegmentByHand``, ``RailText.UnderTheFloorIsWrittenFloorAndReadAsZero``, ``ParseRail.ColumnWithWrongUnitThrowsAtItsLine``, ``ParseRail.SegmentThatMissesItsKnotsThrowsAtItsLine``, ``ParseRail.GarbledFloorThrowsAtItsLine``; the rail playback, which reads the written tables.
   * - 33
     - The method manual was a record of work: a third of it runs, commits, stage histories and dropped approaches, with figures such as 2103 ohm and 3.24 pW given up to five times.
     - low
     - The manual describes the method as built, each rule and figure once with the run that made it. Run records are under ``reports/``.
     - Reading.
   * - 34
     - The committed ``lib/`` sample was held to nothing, since no ``[[rebuilt]]`` entry named it. In the mutant draw, inverting the pass test of ``urrail release`` survived every unit test and was caught only at the end of the full flow.
     - medium
     - A ``[[rebuilt]]`` entry of ``signoff/urrail.toml`` holds ``lib/*.lib`` to the library just released. Unit tests hold which cells release copies.
     - Signoff's ``rebuilt`` check; ``Release.OnlyThePassingCellIsCopied``, ``Release.EveryCellButTheFailingOneIsCopied``, ``Release.GarbledOrPartialVerdictFailsAndWritesNothing``.

A second mutant of the third landing's draw let the function parser look one character past the end of its text, and survived. ``std::string`` gives its terminating null at that index, which the parser already takes as the end, so the mutant is equal to the code and no test can tell them apart.

The arc bench
-------------

Rows 23 to 26 and 28 of the plan's review come with the transient arc bench, the bench's own runs found rows 40 to 44, and signoff's ``arcs`` check found row 45. Row 27 of the plan's review comes with the timed paths and the kit timing comparison.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 35
     - The shared simulation layer (``Simulator``, the clocking and the deck fields) lived in ``src/measure/leakage.cpp``, and the rail and pin benches reached into it.
     - low
     - It moved to ``src/measure/simulator.cpp`` before the arc bench used it, with every deck rendered as before.
     - ``urrail characterise`` of all thirteen cells at commit 7d0cf13 against the cache of the commit before: 1839 states, 2448 pin sweeps and 1103 rail sweeps from the cache, none simulated.
   * - 36
     - inv_1 at 85 C and 1.44 V, A rising into 0.5 fF: VPWR with VPB take back 0.16 fC, VGND with VNB return 3.25 fC, and the input delivers 3.41 fC. A balance of supply against ground alone fails every point.
     - high
     - Every source's charge is balanced within 1% of the largest: the pg_pins, every input, the load's return, the pull's return and the breakpoint source.
     - ``ArcBalance.InputChargeClosesTheSupplyAgainstGround``, ``ArcBalance.JustInsideOnePercentPasses``, ``ArcBalance.JustPastOnePercentFails``.
   * - 37
     - a222oi_1 at 85 C and 1.44 V, A1 rising with A2, B2 and C2 high: the pull-up stack node floats and relaxes by leakage, so a window that waits for the leakage never ends.
     - high
     - The window ends five output transitions after the last crossing, or where the supplies' current stays under 1% of its peak. The leakage is the run's own operating point before the edge, and the step bound holds over the ramp and the output's span only.
     - ``Simulation.ArcWindowDoesNotWaitForTheFloatingStackNode``: the window ends at 0.71 ns and the charges balance.
   * - 38
     - 85 transients of one a222oi_1 arc took 3.0 s after the model load, so the cell alone would need about 27 minutes at five corners, and the length faults would run it again.
     - high
     - The arc bench is a stage of its own that no leakage fault runs, and CI runs it on inv_1, nand2_1, mux2i_2 and ebufn_4.
     - The stage times of the clean-clone run on 2 cores in ``reports/ci_stages.md``.
   * - 39
     - Signoff skips every arc whose timing type is a three-state disable, so ebufn_4's disable tables would ship with no check off the grid.
     - medium
     - ``urrail verify`` holds each disable arc of every candidate file to direct runs of the bench's definition at the middle grid point and at the centre of the grid cell below it, within 5% or 2 ps.
     - ``build/reports/disable_arcs.md``; ``DisableCheck.JustPastFivePercentOrTwoPicosecondsFails``, ``DisableCheck.WorstIsPickedInBothOrders``, ``DisableCheck.GarbledTableThrows``.
   * - 40
     - ngspice 45 spoils a source's ``pwl`` vector set by ``alter`` when another ``alter`` follows it: inv_1's input read 2.93 V on a 1.44 V supply from the second sample on, and a falling deck failed that way even with the vector altered last.
     - high
     - Replaced by the fix of row 63. Every value of a point was a ``.param``, taken by ``alterparam`` and ``reset`` (23 ms a point on inv_1 against 8 ms for ``alter``), and the bench held the related input to its ramp at every sample of every run.
     - Row 63.
   * - 41
     - The kit describes mux2i_2's select pin by two groups without ``when``, one ``positive_unate`` and one ``negative_unate``. Taking each group's sense as a property of all its edges refused both.
     - medium
     - A unate group of a combinational arc keeps the edges of its own sense. A three-state group's one edge must have its sense.
     - ``ArcEdges.MuxSelectUnderBothSideStates``, ``ArcEdges.SenseAgainstTheFunctionThrows``.
   * - 42
     - ebufn_4's disable delay, as the output pin's current falling under 10% of its peak, jumped with the load: from Z high at 85 C and 1.80 V with a 10 ps input, 610 to 685 ps up to 12 fF and 18 to 19 ps from 34.6 fF. Its tables missed their centres by 79 to 102 times half the bound. The pin's current carries the cell's own output capacitance as the pulled load moves it, and the edge couples a current of the other sign into the output once the driver is off.
     - high
     - The output is held by a source at the level at which the pull would hold it, so that the cell's own capacitance carries no current, and the delay is taken on that source's current in its held direction against its value at the operating point. The rail that held the output was tried first: the cell's inner stages draw from it as the input ramps, and a 282 ps input put the crossing 40 ps early.
     - ``MeasureTransient.DisableEndsWhenTheHeldOutputsCurrentFallsUnderATenthOfItsHeldValue``; the disable rows of ``build/reports/disable_arcs.md``.
   * - 43
     - fa_1's COUT from B at 85 C and 1.44 V, 1.5 ns into 2 fF, never ended its window: the trapezoidal rule rang VNB's current to 0.43 uA at the last points of every run, 1.04% of the peak, and the window doubled six times and failed.
     - high
     - The supplies' summed current is judged by the mean of each step, which the ringing does not move.
     - ``QuietTime.RingingFromStepToStepIsAveragedAway``, ``QuietTime.SumOfTheSuppliesEndsWhenItsStepMeanFallsUnderTheFraction``.
   * - 44
     - A cell's verification record was keyed by the whole candidate files, so a fault that changed one cell's tables verified all thirteen cells again, the whole verify stage (492 s on 2 cores in the run at 120e56a) for each arc fault.
     - medium
     - The record is keyed by the library's own attributes and the cell's group in each file, and by the rail table's lines without its comments, which name the command that wrote it and differ in a fault's copy.
     - ``StoredDirect.StaleRecordIsRunAgainAndEqualOneRead``, which changes another cell's group and keeps the record.
   * - 45
     - ebufn_4's enable arc started from ``.ic`` on the output at the operating point, which leaves the tri-state stack's floating node where leakage would settle it. Signoff's ``arcs`` check reached the same output level by the cell's own switching, and six of its items failed: at 85 C and 1.80 V, 1075 ps into 0.5 fF, the table gave 148.3 ps against ngspice's 127.7 ps.
     - high
     - An enable edge follows a history of the cell's own: the side inputs come from their other levels with the driver off, the output is pulled to the rail that it leaves and let go, and the ramp starts at 2 ns. The same point gives 125.6 ps.
     - ``SecondSimulation.EnableRiseOfTheThreeStateBufferAtOneGridPointWithinOnePercent``, whose own deck follows the same history; signoff's ``arcs`` items on ebufn_4.

Timed paths and the kit timing
------------------------------

Row 27 of the plan's review comes with the kit timing comparison (row 46). The timed paths found rows 47 and 48, the first release on signoff's figures row 49, the arc faults under the new gate row 50, the written capacitance's charges row 51, and a reading of the kit median's definition row 72.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 46
     - The kit timing comparison, as first planned, dropped only the comparison corner on a miss, while the released corners come from the same netlists. Signoff's ``arcs`` check simulates again the netlist that was characterised, so the kit median is the only timing check that reaches the extraction.
     - high
     - The comparison library at ``tt_025C_1v80`` carries timing from the same bench, ``signoff/compare.toml`` judges it before release, and ``urrail release`` leaves out every cell whose median in signoff's ``models/reference.tt_025C_1v80.csv`` exceeds 10%. Release refuses a report of another comparison library, a missing or garbled file, a timed cell without rows, and a cell left out without its present rows.
     - ``Release.TimedCellJustPastTheKitBoundIsLeftOutOnlyWhenListed``, ``Release.KitTimingThatCannotBeReadFailsAndWritesNothing``, ``KitTiming.EachCellsMedianAndTablesFromTheRows``, ``KitTiming.MissingOrGarbledFileFails``; the ``compare`` stage of CI.
   * - 47
     - With the AC sweep's mean over states as each input's capacitance, OpenSTA's arrivals ran early at the inner stages of every chain, by up to 11.3% (nand_a_mux_a0 from a rise at ``tt_085C_1v44``, u5/Y at 341.4 ps against 384.8 ps), and a chain of inv_1, nand2_1 and mux2i_2 missed by 10.1% at 1.44 V. The charge that A of inv_1 takes over its own edge at 85 C and 1.80 V is 2.47 fF of swing against 2.06 fF written, and A0 of mux2i_2 4.92 fF against 3.74 fF. The sweep at the rails misses the gate-drain charge while the output swings.
     - high
     - An input of a timed arc is written with ``rise_capacitance`` and ``fall_capacitance``, the charge that its source delivers over the arc bench's window over the swing, the median over an arc's points and the largest over its arcs and side states, and with ``capacitance`` their mean, as the kit writes them. A pin of no timed arc keeps the AC figure.
     - ``SwitchingCapacitance.MedianOverPointsOfEachEdgeOverTheSwing``, ``SwitchingCapacitance.LargestOverArcsInBothOrders``, ``SwitchingCapacitance.MissingChargeOrEdgeThrows``, ``LibraryGroup.TimedInputTakesTheChargeOfItsEdges``; the input charge of ``SecondSimulation.InverterFallAtOneGridPointWithinOnePercent``; the timed paths.
   * - 48
     - OpenSTA adds a driver's own pin capacitance to the load at which it reads the driver's tables. ebufn_4 into 10 fF at ``tt_085C_1v80`` read a load of 19.1 fF and a delay of 202.3 ps, against 184.1 ps with Z's capacitance taken out of a copy of the file, and in a chain its Z slew came out 46.0 ps against ngspice's 29.4 ps. The tables hold the external load, as signoff simulates it, and the cell's own output capacitance lies inside the extraction.
     - high
     - Replaced by the fix of row 53. A three-state output of a timed cell carried no ``capacitance``, and the figure was lost to a bus where a disabled ebufn_4 loads another driver.
     - Row 53.
   * - 49
     - The first release on signoff's figures failed with ``no column kit_ps``, since signoff ends the lines of its CSV with CR LF.
     - low
     - The reader drops a carriage return at the end of a line.
     - ``KitTiming.EachCellsMedianAndTablesFromTheRows``, which reads a file with CR LF.
   * - 50
     - With the kit gate before release, a planted timing fault leaves its cells out of the release or fails it, so signoff's ``arcs`` check on the released library never sees the planted tables. Exchanged rise and fall tables put the sample's medians at 34.11% to 70.38%, a delay taken at 20% puts inv_1's at 18.27%, and loads written 1000 times too large leave signoff no row of mux2i_2 to compare.
     - medium
     - Each arc fault is a command, ``tests/faults/release_arcs.sh``, that writes, verifies, runs ``signoff run signoff/compare.toml`` and releases in its copy, and is caught by the release's refusal.
     - Signoff's ``faults`` items ``rise_fall_swap``, ``load_unit_1000`` and ``delay_20``.
   * - 51
     - The arc bench's cache key, its first pass's deck, stated the measurement's definition and window but not the span of its charges, and the written ``rise_capacitance`` and ``fall_capacitance`` now come from those charges, so a change to that span would have read stale charges from the cache.
     - medium
     - The deck's comment line states that each source's charge runs from the ramp's start to the window's end.
     - Reading the deck; every arc of the sample was simulated again on the new key and wrote the same capacitances.
   * - 72
     - The manual and the README took the kit median at the kit's entries with ours interpolated, while signoff takes it at our entries within the kit's range with the kit's interpolated.
     - medium
     - Both state signoff's definition.
     - Reading against ``reference.tt_025C_1v80.csv``.

Review of the fourth landing
----------------------------

Rows 29 to 37 of the plan's review, which come from a timing engineer's flow on a design written apart from the project and from a reader of the plan, are rows 52 to 60 here. Rows 61 to 64 were found while building their fixes, rows 65 and 66 by the main job's first run, and row 67 by its second.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 52
     - An 8-bit ripple adder with a mux tree, mapped onto the released ``tt_085C_1v80`` sample with fa_1 and buf_2 instantiated in its netlist, got no arrival at ``sum[7:0]`` or ``cout``, and OpenSTA flagged nothing outside ``check_setup -verbose``. fa_1 and buf_2 were released without timing groups beside timed cells.
     - high
     - A released file that holds any timing group times every logic cell in it: release leaves out a logic cell without timing and names it in ``build/reports/release.md``, and refuses to write a file that would still mix them. buf_2 is in CI's arc sample, so abc's default script keeps a timed buffer, and fa_1 stays out of CI's released files and of ``signoff/urrail.toml``'s cells. The main job times every combinational cell and signs off with ``signoff/library.toml``.
     - ``Release.LogicCellWithoutArcsIsLeftOutOfATimedFile``; ``OpenSta.MappedDesignHasAnArrivalAtEveryOutput``, which reads ``logic.v`` mapped onto each released library and finds an arrival at all six outputs.
   * - 53
     - ebufn_4's Z carried no ``capacitance`` in the released files (row 48), so a bus with a disabled ebufn_4 read 9 fF light in OpenSTA.
     - high
     - Every three-state output carries its capacitance with the driver off in every file, timed or not, and the tables keep the load outside the cell. OpenSTA then reads ebufn_4 at Z's own 9.06 fF more than its tables' load, and the chain nand_b_mux_a1 from a fall at its input misses by up to +10.1% at 1.62, 1.80 and 1.98 V. The timed paths run on the candidate files before release, and release leaves a three-state driver of a chain that misses out of every released corner, where it must stand on ``signoff/pending`` with its error and this cause. A miss on a chain without such a driver is never excused.
     - ``LibraryGroup.ThreeStateOutputCarriesItsCapacitanceTimedOrNot``; ``PathDrivers.ThreeStateCellsOfTheChainOnly``, ``PathDrivers.MissThroughADriverListedAtEveryCornerIsExcused``, ``Release.ThreeStateDriverOfAMissedPathIsLeftOutOnlyWhenListed``; the timed paths; ebufn_4's present rows.
   * - 54
     - On a 30-stage path of inv_1 and nand2_1 at 25 C and 1.80 V, OpenSTA gave 2.196 ns on the comparison library against 1.849 ns on the kit's, and ngspice 2.191 ns on the extracted path. The rises carry the gap, which a single median over four tables hides.
     - medium
     - The gate stays the specification's median. The kit timing report gives every table type's median beside it, and the method manual states that our rises are slower than the kit's as a difference of the open models.
     - The table columns of ``reports/kit_timing.md``; the Kit timing section of the method manual.
   * - 55
     - The flip-flops' arcs would add about 37 minutes on 2 cores to a run that already ended 8 minutes inside its hour.
     - high
     - CI runs dfxtp_1's sequential arcs at ``tt_025C_1v80`` alone, and the main job every arc at every corner, when the issue "Sequential arcs of the flip-flops" builds them. Their pending row says that they are built on the comparison library whether or not a flip-flop is released.
     - ``unbuilt:bench/sequential_arcs``.
   * - 56
     - ebufn_4's Z capacitance written twice too large failed no check: signoff's ``liberty`` check asks only that a three-state output have one, and its ``arcs`` check takes charge over swing on inputs only.
     - high
     - ``urrail verify`` holds each three-state output's written capacitance in every candidate file to the charge over swing of 2 ns steps on it both ways, with the driver off, in every state that turns it off, on the fresh extraction, within 10%. A planted fault doubles the written value.
     - ``ThreeStateCapacitance`` and ``StepCapacitance`` tests; ``Simulation.ThreeStateStepsAgainstTheWrittenFigureWithEveryChargeBalanced``; signoff's ``faults`` item ``three_state_cap_2x``.
   * - 57
     - The kit indexes ebufn_4's Z tables by the total load with Z's own 5.2 fF (``index_2`` starts at 0.0057039 pF), and ours by the load outside the cell, so ebufn_4's kit timing figure carries that offset.
     - medium
     - The offset can only raise the figure, so the gate stays. The kit timing report reads each timed cell's three-state outputs from the kit and states the offset, and so does the method manual.
     - ``KitTiming.ThreeStateOutputIndexedFromItsOwnCapacitance``; the note of ``reports/kit_timing.md``.
   * - 58
     - A timed path that starts at dfxtp_1's CLK has no falling-edge case, since the only arc from CLK is ``rising_edge``.
     - high
     - A chain from a clock pin is timed from its active edge only, once with Q rising and once falling, at ``tt_025C_1v80``, when the issue "Sequential arcs of the flip-flops" builds it.
     - ``unbuilt:bench/sequential_arcs``.
   * - 59
     - The plan's estimate of the whole library's cost left 135 core-seconds a cell, where nand2_1 alone took about 340.
     - medium
     - The main job's run records each cell's arc transients and core-seconds, and the issue "The whole library through the main job" states the library's estimate from its measurements.
     - ``reports/main_job.md``.
   * - 60
     - A draw of 12 mutants over the arc bench, the timed paths, the kit timing reader, the disable check and the arc edges was killed 6 times by the unit tests.
     - medium
     - Unit tests of each kind of arc's circuit name, of the disable window's end and the charges taken to it, of the timed path report's signed figures over ngspice's arrival and of its ``none``, and of a transition taken between each output edge's own thresholds, with unequal rise and fall thresholds. Each was run against its mutant, applied to a working copy and taken out again, and failed under it.
     - ``ArcCircuit.EachKindOfArcLoadsACircuitOfItsOwn``, ``MeasureTransient.DisableWindowEndsSettleTransitionsAfterTheTurnOff``, ``MeasureTransient.TransitionOfEachOutputEdgeBetweenItsOwnThresholds``, ``PathReport.ErrorsSignedOverNgspicesArrival``, ``PathReport.ChainEndJustEitherSideOfTheBound``, ``PathReport.NoneOnlyWhereNgspiceGivesNoArrival``.
   * - 61
     - With ebufn_4 left out, the chains through it could not be timed on the released files, and a cell that a library lacks fails the check.
     - high
     - The timed paths read the candidate files, in which every cell stands as it is released, and write their verdict to ``build/reports/paths.json`` with the digest of each file's groups, which release reads.
     - ``PathsFlow.OnePathAtOneCornerAgainstTheCandidateFiles``; ``Release.ThreeStateDriverOfAMissedPathIsLeftOutOnlyWhenListed``, which refuses a missing, garbled or stale verdict.
   * - 62
     - Each libngspice model load after the first in a process took about three times the first under glibc's malloc (inv_1: 17.5 s and then 45.7 s, with other runs beside it), and ``perf`` put a third of the time in ``_int_malloc`` and ``malloc_consolidate``.
     - high
     - urrail and its tests are linked with jemalloc. inv_1's leakage, capacitance and rail benches went from 45.7 s to 17.7 s with the same result file byte for byte.
     - The stage times of ``reports/ci_stages.md``.
   * - 63
     - ``reset`` and ``alterparam`` took 72 s of nand2_1's 130 s of arcs at two corners, against 50 s of transients, since a reset parses the circuit and its models again.
     - high
     - Each point is given to the loaded circuit by ``alter`` of every source's ``pwl`` points or ``dc`` level and of the load, evaluated from the deck's parameters. The spoiled vector of row 40 did not show in thirty and forty points of altered vectors on five and four sources, and every input is held to its given waveform at every sample. A point gives the same result whatever ran before it, and the results differ from the old way's at the step control's own scatter.
     - ``AlterCommands`` and ``Evaluate`` tests, ``SideInput.HeldLevelWithinAMillionthOfTheRail``, ``SideInput.EnableHistoryFromTheOtherLevelIsFreeOnlyWhileItMoves``; inv_1's arcs run again with 30% of the cache removed, equal bit for bit.
   * - 64
     - The disable check loaded the models once for each candidate file, four times for ebufn_4.
     - low
     - One loaded circuit serves every corner, which the point's ``alter`` and ``option temp`` set. A temperature given by ``option temp`` to a loaded circuit gave the same waveform as a fresh load at it, bit for bit, on nand2_1.
     - The disable rows of ``build/reports/disable_arcs.md``.
   * - 65
     - In the main job's first run, signoff's ``arcs`` check on the comparison library failed 38 items of fa_1's SUM tables, such as a ``fall_transition`` of 62.02 ps at 282.3 ps and 139.6 fF against ngspice's 614.8 ps. Every combinational arc of a cell shared one loaded circuit, whose load stood on the output of the deck that loaded it, COUT's, so SUM's arcs ran unloaded. The bench had done the same under ``alterparam`` and ``reset``, and no cell of CI's sample has two outputs.
     - high
     - A circuit is loaded for each kind of arc and each output pin, and the simulator refuses a deck whose elements or connections differ from those of the circuit loaded under its name. The arc deck's comment line names the circuit, so no result of the shared circuit is read from the cache.
     - ``ArcCircuit.EachKindOfArcLoadsACircuitOfItsOwn``, ``CircuitTopology.ValuesMayDifferElementsAndConnectionsMayNot``; signoff's ``arcs`` items on fa_1 in the main job's run.
   * - 66
     - signoff fails a pending row under which nothing fails, so a cell that only the main job leaves out, such as a combinational cell outside CI's sample whose kit timing misses, could not stand under ``urrail:`` without failing CI's own sign-off.
     - medium
     - ``--signoff NAME`` names the configuration that signs the release, and its rows ``NAME:liberty:CELL/CORNER/present`` excuse a cell left out: ``urrail`` under ``make test`` and ``library`` under ``make``.
     - ``Release.LeftOutCellMustStandUnderTheConfigurationThatSignsTheRelease``; the ``library`` rows of ``signoff/pending`` in the main job's run.
   * - 67
     - In the main job's run at commit b5b2c64, fa_1's arc bench had stored 1020 results after about 100 minutes, about six seconds each, where a222oi_1's 80369 transients took 61 minutes. ``perf`` and ``gdb`` put the process in ``Session::load`` under the largest-load search: the search takes every edge of the cell at each load, fa_1's arcs alternate between COUT and SUM, and since row 65 each output has a circuit of its own, so nearly every run loaded a circuit and its models again.
     - high
     - The arcs are taken circuit by circuit: the largest-load search for each output's circuit over every corner, the corner's largest load the least of them, and the grids circuit by circuit over every corner, so each circuit loads once. A cell with one output takes the same runs in the same order as before, and its results and cache keys are unchanged.
     - ``ArcCircuit.ArcsOfEachCircuitTogetherInTheOrderOfTheirFirst``; fa_1's transients and core-seconds in ``reports/main_job.md``.

Internal power
--------------

Rows 68 to 70 were found while building the internal power tables and their checks, and row 71 by the main job's run with them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 68
     - The energy check loaded the circuits of the combinational, enable and input edges again for each group it judged, since they alternate between the groups, and ebufn_4's verification had run for nearly 8 CPU-minutes, most of it in ``ngSpice_Circ``, before it was stopped.
     - medium
     - The check gathers the edges of every file first and runs them circuit by circuit, so each circuit loads once, and the hand calculation runs first on the circuit that the check starts with.
     - ebufn_4's verification in 57.7 s (``urrail --arcs sample verify --cell sky130_fd_sc_hd__ebufn_4``).
   * - 69
     - An input's own edge that had to hold its output within 10% of the swing at every sample failed nand2_1's A under B low at 1.44 V: a 10 ps edge into 0.5 fF lifts Y by 0.144 V through the pfet's gate-drain capacitance, and Y returns. Z of ebufn_4, off under TE_B high, floats where A's coupling leaves it.
     - high
     - A driven output must never cross the middle of the swing and must end within 10% of the swing of its level, and an output that is off is not judged.
     - ``MeasureTransient.InputAloneKeepsItsOutputAndEndsFiveTransitionsAfterItsRamp``, ``StillEdges.EachInputAloneWhereNoOutputMoves``.
   * - 70
     - OpenSTA 3.1.0 gives a pin tied to a constant the default activity of an input, 0.1 a period at a duty of 0.5, and ``set_case_analysis`` does not change it, so ``report_power`` on a design with ties came out about 48% under ngspice.
     - high
     - ``src/verify/power.tcl`` sets each tie's activity to 0 at its level, and fails on any pin whose activity is neither the user's nor propagated.
     - ``urrail power``, ``Power`` tests.
   * - 71
     - In the main job's run at commit 74887b0 the energy check failed fa_1: SUM from A under !B&CIN, A falling in 87.8 ps into 4.92 fF at 1.44 V, ended its first pass with SUM still at 0 V. The check's first run of an edge has no earlier run to guess its end from, the first pass stops 0.5 ns after the ramp, and SUM had not left its rail by then. An output that had not moved counted as one that never would, so no longer window was tried. The arc bench had never met it, since its largest-load search runs every edge at the largest transition first.
     - high
     - An output that is still on its way, or has not left its rail, at the stop asks for a longer window, at most six doublings, and one that ends over a tenth of the swing away from where it goes fails at once. A run that passed takes the same passes as before, so no result changes.
     - ``MeasureTransient.OutputThatNeverCrossesFails``; fa_1's verification in the main job's run at commit 62c4b51.
