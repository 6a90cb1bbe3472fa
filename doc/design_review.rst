Design review
=============

This table holds every finding of the review of urrail's plan, and the cases of the second review of the plan, with the fix and the test or run that covers each. The findings were made by reading the plan and by probe runs on the kit's cells. A part that is not built yet names the issue of the plan that builds it, and stands on ``signoff/pending`` under the key ``unbuilt:``.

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
     - A ``leakage_power`` group for every pg_pin at a non-zero voltage, VPB included. The kit comparison sums the groups.
     - ``LibraryGroup`` unit tests (a group on VPB, none on VGND or VNB); ``Simulation.PgPinSplitMatchesStandaloneDeck`` (inv_1 with A high, where VPB carries over 30% of the supply current); signoff's leakage items at every corner. a222oi_1 itself comes with the planted faults.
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
     - Not built yet: decap and ESR (issue "Decap and ESR at every pg arc").
   * - 5
     - A library figure taken over the released cells always passes.
     - high
     - The library figure is the median of every characterised cell's median, each cell once, with the pooled median beside it. A cell over G is left out and listed.
     - ``CompareLibrary.FigurePastGateWhenMostCellsMiss`` (the one released cell passes and the library figure fails) and ``CompareLibrary.EachCellCountsOnce``.
   * - 6
     - A single solve at gmin 1e-14 carries the gmin current, and a tight agreement between two solves fails most states at 25 C.
     - high
     - Three solves at 1e-13, 3e-14 and 1e-14, extrapolated to zero along the outer two, the middle within 1% or 10 fA of the line.
     - ``Extrapolate`` unit tests; ``Simulation.GminExtrapolationMatchesSolveAtOneFemtoSiemens`` (fa_1 at 25 C, every state converging, the all-high one too, which fails at 1e-15, and the line agreeing with a direct solve at 1e-15).
   * - 7
     - a222oi_1 and lpflow_clkbufkapwr_1 miss the kit gate, and left out of every file they leave the faults nothing to act on.
     - high
     - Every characterised cell is written to ``build/candidate/``. Verification judges the candidates, and release copies only passing cells.
     - lpflow_clkbufkapwr_1 is in the candidates, judged by ``urrail verify``, and left out of ``build/lib/``. The four faults come with issue "Planted faults".
   * - 8
     - Doubling an nfet of a222oi_1 moves no current past the 1 pA floor.
     - medium
     - The planted fault doubles pfet X3. The nfet case is its own entry, expected to survive.
     - Not built yet: issue "Planted faults".
   * - 9
     - One RC misses fa_1's admittance at 1 GHz, and a Y check cannot see ESR.
     - high
     - Band 10 to 300 MHz, and C and ESR judged on their own at the band's centre.
     - Not built yet: issue "Decap and ESR at every pg arc".
   * - 10
     - The stage estimate overran 60 minutes on 2 cores, and a copied CMake folder built nothing.
     - high
     - A 2-core budget per stage, measured by the issue that builds it. Faults configure a fresh build folder.
     - The stage times of ``doc/method.rst``. Faults come with issue "Planted faults".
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
     - Not built yet. The rule is in the ``unbuilt:decap_esr`` row: Y is the summed current of P and of every pin moved with it, and G_leak and the playback take the same sum.
   * - 2
     - The ESR leaves out the channel resistance of a decap cell.
     - decap_8: acnqsmod = 1 set on both devices raises the ESR at 55 MHz from 179 to 2111 ohms (resistance from extresist, capacitors from the capacitance-only netlist). The channels are 2.89 um long, and a hand estimate of R/12 per channel gives 1.6 to 2.3 kohm. The case holds.
     - Not built yet. The rule is in the ``unbuilt:channel_resistance`` row.
   * - 3
     - No check compares the written Liberty values with a direct run, so exchanged when strings pass.
     - The case held for the plan.
     - Fixed. ``urrail verify`` compares every ``leakage_power`` group of each candidate file, as current, with a direct run at that file's corner on a fresh extraction, to 5% or 1 pA. ``Simulation.CandidateLibraryFaultsAreCaught`` shows exchanged when strings and a power unit off by 1000 caught, and the clean file passing.
   * - 4
     - An AC sweep of a flip-flop solves its own operating point, which need not hold the stored bit.
     - dfxtp_1 with CLK low and D high: a plain operating point lands on Q = 0 every time. A transient storing Q = 1 followed by an operating point seeded by ``.nodeset`` gives Q = 1.8 V. The case holds.
     - Not built yet. The rule is in the ``unbuilt:sequential_ac`` row.
   * - 5
     - A cell's present row either excuses every miss of the cell, so a fault survives, or none, so the clean copy fails.
     - The case held for the plan.
     - Fixed. A cell's present rows, at every candidate corner, excuse only its kit-comparison miss in verify's exit code. ``Excused.PresentRowsExcuseOnlyTheKitMiss``.

The probe runs of the second review also showed that Magic's extresist netlist adds each net's coupling capacitance to VNB a second time. That is listed as ``unbuilt:extresist_capacitance`` for the rail benches.
