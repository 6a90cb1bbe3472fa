urrail method
=============

urrail characterises the leakage, pin capacitance, rail decoupling and timing of sky130_fd_sc_hd cells at corners that the kit's Liberty files do not cover. Each cell is extracted from the kit's layout with Magic, once with capacitance alone and once with resistance. Its leakage is measured with libngspice in every input and stored state on every pg_pin, and its intrinsic decap, ESR and shunt conductance at every pg arc. A transient bench on every combinational and three-state arc gives its delay, transition and internal power tables, and the input edges that move no output give each input's own internal power. Each rail quantity is fitted piecewise-linearly against supply voltage and written as Liberty for the new corners and as a plain-text rail table. Every number in a written file comes from urrail's own ngspice runs. The kit's Liberty is read only for its header, pg_pins, pins and functions, and as the reference of the kit comparison.

The flow's cells are mux2i_2, fa_1, inv_1, nand2_1, lpflow_clkbufkapwr_1, a222oi_1, ebufn_4, nor2_1, dfxtp_1, sdfxtp_1, buf_1 and buf_2, and its decap list holds decap_8. Every cell is written to the candidate files and judged by ``urrail verify``, and only the cells that pass every check are released. The figures of this manual come from the run ``CI=true bash .ci/run`` on a fresh clone at commit 120e56a, on 2 cores with an empty HOME, unless a figure names another run. Records of earlier runs are under ``reports/``.

Flow
----

.. list-table::
   :header-rows: 1

   * - step
     - program
     - writes
   * - extract
     - Magic 8.3 with ``extract/extract.tcl``
     - ``build/netlists/CELL.spice`` (capacitance only) and ``build/netlists/rc/CELL.spice`` (with resistance), in one Magic run
   * - characterise
     - ``urrail characterise --cell CELL``, one process a cell
     - ``build/results/CELL/tt.json``, cache entries in ``build/cache/``
   * - arcs
     - ``urrail characterise --cell CELL --bench arcs``, one process a cell, in the same make stage as the characterisation
     - ``build/results/CELL/arcs.json``, cache entries in ``build/cache/``
   * - fit and write
     - ``urrail write``
     - ``build/candidate/`` (four corners and the rail tables), ``build/compare/``
   * - verify
     - ``urrail verify``, with one process a cell for the direct runs
     - ``build/reports/``, ``build/verify/``
   * - compare
     - ``signoff run signoff/compare.toml``
     - ``build/signoff/compare/``, with ``models/reference.tt_025C_1v80.csv``
   * - paths
     - ``urrail paths``, OpenSTA and libngspice, on the candidate files
     - ``build/reports/timed_paths.md``, ``build/reports/paths.json``, ``build/runs/paths/``
   * - release
     - ``urrail release``
     - ``build/lib/``, ``build/rail/``, ``build/reports/kit_timing.md``, ``build/reports/release.md``
   * - power
     - ``urrail power``, OpenSTA and libngspice, on the released files
     - ``build/reports/power.md``, ``build/reports/power.json``
   * - map
     - ``urrail map``, Yosys and Icarus Verilog
     - ``build/reports/mapping.md``, ``build/runs/map/``
   * - sign off
     - ``signoff run signoff/urrail.toml`` under ``make test``, ``signoff run signoff/library.toml`` at the end of ``make``
     - ``build/signoff/urrail/``, ``build/signoff/library/``

The Makefile runs the steps, and ``make -j`` is the only job control. Every characterise and verify process has one ngspice session, one device thread and its own run folder. urrail is linked with jemalloc: libngspice loads the kit's model files through many small allocations, and under glibc's malloc each load after the first in a process took about three times as long as the first. inv_1's leakage, capacitance and rail benches took 45.7 s with glibc's malloc and 17.7 s with jemalloc, and wrote the same result file byte for byte, and inv_1's arcs at five corners took 154 s and 105 s for the same file.

Settings
--------

``urrail.toml`` names the kit, the library, the process section, the reference corner, the compared kit corners, the temperature, the supply ladder as fractions of the nominal supply, the halving depth, the cells and the decap list. The nominal supply (1.80 V), the units, the operating-condition values and the pg_pin names are read from the kit's ``tt_025C_1v80`` Liberty. A setting file with an unknown key, a kit folder that does not exist (such as ``nokit``), a cell that the kit's Liberty lacks, a cell in both lists, or a netlist port that is not a Liberty pin is refused with a message naming the file and the item, and nothing is written.

================  =====================================================================================
setting           value
================  =====================================================================================
corners           ``tt_085C_1v44``, ``tt_085C_1v62``, ``tt_085C_1v80``, ``tt_085C_1v98``
ladder            0.8, 0.9, 1.0 and 1.1 of 1.80 V, rounded to 10 mV
compared corners  ``tt_025C_1v80`` (gated) and ``tt_100C_1v80`` (reported)
halving depth     3
decap list        decap_8
================  =====================================================================================

A corner whose temperature lies outside -40 to 125 C is accepted and marked as extrapolated in the Liberty header comment, in the rail table's ``range`` line and in every report. ``tests/cases/hot.toml`` runs inv_1 at 150 C to hold that.

Extraction
----------

``extract/extract.tcl`` loads one layout from the kit's ``mag/`` folder with the kit's magicrc, sets ``extract path`` to its run folder so that no ``.ext`` file is written beside the layout, and writes the netlist with ``ext2spice lvs`` and ``cthresh 0``, which keeps every coupling capacitance. Decks connect the cell by the port names of its ``.subckt`` line. Magic orders and names capacitors differently from run to run, so the script drops their names, sorts the capacitor lines by node pair and value, and numbers them again. Two extractions of a cell then give the same file and the same cache keys (ctest ``extraction_repeats``, five extractions of inv_1).

The same Magic run extracts the cell with resistance (``extract do resistance``, ``ext2sim``, ``extresist tolerance 10``, ``extresist all``, ``ext2spice extresist on``) for the rail benches. Magic's resistive netlist counts each net's capacitance to VNB twice, drops the coupling capacitors of every internal net that it splits, and halves the diffusion of a device whose source and drain share a net. The composed ``build/netlists/rc/CELL.spice`` therefore takes its capacitors and every device's ``ad``, ``as``, ``pd`` and ``ps`` from the capacitance-only netlist, and a split internal net's first subnode in sorted order takes the net's name back, so that those capacitors stay connected. Devices are matched by name, with their model, sizes and each terminal's parent net. A disagreement fails the extraction with a message and leaves no file (ctest ``extraction_with_resistance``). The resistors are sorted and numbered as the capacitors are.

Simulation sessions
-------------------

``src/spice/`` wraps libngspice. The session is initialised with ``ngSpice_Init``, sets ``ngbehavior=hsa`` and ``ng_nomodcheck`` as the kit's ``spinit`` does, and collects every output line through ``SendChar``. A line on stderr other than ngspice's ``Note:`` lines, or a line that reports an error or a failed gmin or source stepping, fails the command that produced it. ``ControlledExit`` is raised as an error.

A characterise process loads ``libs.tech/combined/sky130.lib.spice``, section ``tt``, once for each circuit that it needs, and loops temperatures, voltages and states with ``option temp`` and ``alter``. A second model load in one process takes two to three times as long as the first, so the leakage and input benches share the capacitance-only circuit, the three-state outputs take a circuit of their own, and the rail benches come last on the resistive circuit. ngspice starts two OpenMP threads for its device models whatever ``OMP_NUM_THREADS`` says, so the session sets ``num_threads=1`` before any circuit is loaded (``Session.OneDeviceThread``).

Leakage
-------

The deck template is ``decks/leakage.sp``: the model library and section, the SHA-256 of every model file that the section pulls in, the extracted netlist in full, the options, one voltage source on every input and every pg_pin, and a control block of three operating points. Outputs are left open and read as node voltages. The rendered deck of one state at one temperature and voltage is a standalone deck, and its SHA-256 is the cache key. The session replays it with ``alter`` and the deck's own control lines, so a standalone run gives the same currents (``Simulation.PgPinSplitMatchesStandaloneDeck``).

Each state is solved at gmin of 1e-13, 3e-14 and 1e-14 with ``abstol=1e-15`` and ``reltol=1e-6``, and every pin current is extrapolated to zero gmin along the line through the outer two. A state is accepted when each of these holds.

=========================================================================  ==========================================
check                                                                      limit
=========================================================================  ==========================================
the 3e-14 solution lies on the gmin line                                   1% or 10 fA, per pin
the source currents of each solve and of the extrapolation sum to zero     1% of the largest or 10 fA
each output sits at the level its function gives                           10% of its related power pin's voltage
the analysis reports no error and no failed stepping                       none
=========================================================================  ==========================================

A state that fails is retried from a fresh ``reset`` at most three times, with ``itl1`` of 1000 and ``gminsteps`` and ``srcsteps`` of 100, 300 and 1000. The first attempt keeps ngspice's defaults (``itl1`` 100 and a ``gminsteps`` of 1, its dynamic stepping), because the all-high state of fa_1 at 25 C converges there and fell back to a transient operating point with 3.4 nA of false supply current under a fixed ladder of 10 steps. A state that fails every attempt gets no value, its cell fails with the state named, and the run is never cached. A cache entry that cannot be read is an error.

Leakage current is positive into the cell, and a pg_pin's leakage power is its voltage times its current.

Leakage groups
^^^^^^^^^^^^^^

The rail table keeps every pg_pin apart. The Liberty files write one ``leakage_power`` group for every state and every power pin (``pg_type`` ``primary_power`` or ``backup_power``), holding the power pin's current plus that of the n-well pin that the kit names as its ``related_bias_pin``, times the power pin's voltage. In a placed row the taps tie the well to its rail, so that rail supplies the well's current. Ground and p-well pins carry the return currents and get no group. The groups are made for OpenSTA, whose ``report_power`` counts only the groups related to a ``primary_power`` pin, so a group on VPB would be lost to it.

lpflow_clkbufkapwr_1 departs from the kit's ``related_bias_pin``, which names VPB as VPWR's bias pin. Its pfets are sourced from KAPWR and its n-well must stay at the keep-alive level when VPWR is off, so the well's current is folded into KAPWR, and no device of the cell connects to VPWR. A cell is refused with a message when an n-well pin is the bias pin of no power pin or of two, when it has two ``backup_power`` pins, or when a power-side pg_pin has another ``pg_type``.

Always-on buffer
^^^^^^^^^^^^^^^^

The keep-alive rail of lpflow_clkbufkapwr_1 is its ``backup_power`` pin, KAPWR. The cell is measured in the powered mode, with every power pin and the n-well at the corner voltage, and in the primary-off mode, with VPWR at 0 V, KAPWR at the corner voltage and VPB held at KAPWR. Its input's high level is KAPWR, and the output check holds the output to KAPWR's level in both modes, so a state whose output does not follow its input with VPWR off fails. The Liberty files hold the powered mode, and the rail table holds both.

Stored state
^^^^^^^^^^^^

A cell with an ``ff`` group has a stored state. Its states are every combination of its inputs and the stored bit, and each when string names the inputs in alphabetical order and then the output that shows the stored bit (Q), as the kit's do. dfxtp_1 has 8 states and sdfxtp_1 32. ``decks/clocked_state.sp`` puts each state into the flip-flop through its own clock, and no internal node is held by a source.

=========  ==========================================================  ======================================
time       the clock pin                                               the other inputs
=========  ==========================================================  ======================================
0 to 1 ns  the state's level                                           the state's levels
1 ns       falls to 0 V where the state has it high                    move to the load levels
10 ns      rises, and the ``ff`` group's ``next_state`` is stored
15 ns      falls where the state has it low, and stays high otherwise
20 ns                                                                  move back to the state's levels
220 ns     the transient ends
=========  ==========================================================  ======================================

Every edge takes 100 ps and the step is 1 ns. The clocking transient runs at ngspice's default tolerances and ``gmin`` (``reltol`` 1e-3, ``abstol`` 1e-12, ``gmin`` 1e-12), since it only sets the stored bit, and the operating points that follow take the deck's own (``reltol`` 1e-6, ``abstol`` 1e-15, and the ``gmin`` of each solve). Without its own ``gmin`` the transient took whatever the last operating point of the session had left, 1e-14 after a state's leakage solves. At the deck's own tolerances the transient took twice the time of the rest of a state's runs: sdfxtp_1's leakage, capacitance and rail benches took 493 s with it and 375 s without it, in runs beside other work, and their results moved by at most 6.8e-4, on one input's capacitance. The waveforms start at the state's own levels because ngspice takes a source's DC value, not its value at time 0, for the operating point that starts a transient. The load levels store the state's bit through ``next_state`` while changing as few inputs as can be, the alphabetically first among equals, so sdfxtp_1 takes its bit on D with SCE low and on SCD where the state has SCE high. An ``ff`` with ``clear`` or ``preset``, a clock other than one pin's rising edge, a ``latch`` or ``statetable`` group, or a ``next_state`` that names the clock or an output is refused.

Every output is read at the transient's end and must sit at its state's level. Every internal node then seeds a ``.nodeset`` from its value there, the circuit is reset, and the three operating points of the leakage deck follow, each checked as above, Q included. The seeds only start the solver. Without them the operating point of dfxtp_1 at 85 C and 1.80 V loses the bit in !CLK&D&Q and other states (``Simulation.OperatingPointWithoutTheSeedsLosesTheStoredBit``), and a rising edge after the transient fails the states whose bit it would have stored (``Simulation.StoredBitThatTheClockNeverTakesFails``).

Fit against voltage
-------------------

Every state and pg_pin current is piecewise-linear in the supply, with its knots at the ladder points. The midpoint of each ladder interval is simulated, and where the chord of any curve of the cell misses it by more than half of the verification bound (5% or 1 pA), the midpoint becomes a knot and its halves are tested the same way, to three halvings. ``urrail write`` derives the knots again from the stored points and refuses results whose stored knots differ.

==========================================  =====================================================
cell                                        knots (V)
==========================================  =====================================================
inv_1, nor2_1, lpflow_clkbufkapwr_1, buf_1  1.44, 1.62, 1.80, 1.98
nand2_1, a222oi_1, buf_2                    1.44, 1.62, 1.80, 1.89, 1.98
fa_1, ebufn_4                               1.44, 1.62, 1.71, 1.80, 1.89, 1.98
mux2i_2                                     1.44, 1.62, 1.71, 1.80, 1.89, 1.935, 1.98
dfxtp_1, sdfxtp_1                           1.44, 1.62, 1.71, 1.80, 1.845, 1.89, 1.935, 1.98
decap_8                                     1.44, 1.62, 1.80, 1.98
==========================================  =====================================================

Pin capacitance
---------------

``decks/pin_cap.sp`` holds the leakage deck's circuit, turns on a 1 V AC source on the pin under test, sweeps 1, 10 and 100 MHz and prints the pin's source current. The capacitance is the imaginary part of the current into the cell over the angular frequency. The figure is the one at 10 MHz, and a pin whose three figures do not lie within 1% of it fails, since it is then no plain capacitance. Every input is swept in every input state at each ladder voltage at 85 C, and the pin's ``capacitance`` is the mean over its states. The output of a three-state cell (Z of ebufn_4) is swept with its driver off, in every state whose ``three_state`` function is true, held once at 0 V and once at its rail by a source of its own on a circuit loaded after the inputs. A flip-flop's inputs are swept in its stored states on the clocked deck, one after another on one clocking.

The mean of the rails reads low against the charge of a whole edge, since it misses what the gate-drain capacitance takes while the output swings, and OpenSTA's arrivals along a chain ran early by up to 11.3% on it. An input that is the related pin of a timed arc is therefore written from the arc bench. Its ``rise_capacitance`` and ``fall_capacitance`` are the charge that its source delivers over the window of each of its edges, over the swing, the median over an arc's points and the largest over its arcs and side states. Its ``capacitance`` is their mean, as the kit writes its own. The charge is a property of the two states and not of the edge's speed, and it varies by under 0.5% over an arc's grid. A pin of no timed arc keeps the AC figure. Every three-state output carries its capacitance with the driver off, timed or not, since a disabled driver on a bus loads the driver that is on. Its tables keep the load outside the cell as ``index_2``, as signoff simulates them, so OpenSTA, which adds a driver's own pin capacitance to the load at which it reads that driver's tables, reads a three-state driver slower than it is by the table's slope times that capacitance. The timed paths measure that pessimism. For Z of ebufn_4, ``Simulation.ThreeStateOutputCapacitanceAgainstItsCharge`` holds the mean of the rails to the charge of a 20 ns ramp within 10%, and ``urrail verify`` holds the written figure of every candidate file to a transient of its own (Verification).

=========================  ===========  ==================  ===================  ===================
pin, at 85 C and 1.80 V    AC (fF)      states' range (fF)  written, rise/fall   kit, 25 C (fF)
=========================  ===========  ==================  ===================  ===================
inv_1 A                    2.06         1.89 to 2.23        2.47 / 2.47          2.30
ebufn_4 A                  2.21         2.04 to 2.38        2.70 / 2.70          2.49
ebufn_4 TE_B               6.37         4.78 to 7.96        7.22 / 7.54          6.87
ebufn_4 Z, driver off      9.06         4.40 to 15.04       9.06                 5.20
=========================  ===========  ==================  ===================  ===================

Z's figure depends on A. With A at Z's level, the off stack's data transistor is on and adds the stack's inner node to Z.

A hand calculation for A of inv_1 at 85 C and 1.80 V uses the device sizes of the extraction and the first bin of each model. The gate oxide of the on device is 1.22 fF with A low (pfet 1 by 0.15 um at 8.16 fF/um2) and 0.81 fF with A high (nfet 0.65 by 0.15 um at 8.33 fF/um2), the overlap of both devices 0.45 fF, and the extracted wiring on net A 0.32 fF, for 1.99 and 1.58 fF against the measured 2.23 and 1.89 fF. The hand figures leave out the off device's depletion capacitance and the fringe fields, and a factor of two in either would show.

Decap and ESR
-------------

For every pg arc and every state, ``decks/rail_ac.sp`` sweeps 1 V of AC on the arc's power pin and on every pin of its leakage group, on the netlist with resistance, with every other pin, the inputs included, held at its DC level. The rail admittance Y is the summed current of the moved pins over the power pin's voltage, so the pfets' drain-to-well junctions count, and the states' admittances are averaged point by point.

====================================  ==========  ===========================================================
pg arc                                moves       held
====================================  ==========  ===========================================================
VPWR to VGND                          VPWR, VPB   VGND and VNB at 0 V, inputs at their state's level
KAPWR to VGND (lpflow_clkbufkapwr_1)  KAPWR, VPB  VPWR at the mode's level, VGND, VNB, A
VPWR to VGND (lpflow_clkbufkapwr_1)   VPWR        KAPWR, VPB, VGND, VNB, A
====================================  ==========  ===========================================================

The band is ``ac dec 10 1e7 3e8``, 15 points from 10 to 300 MHz. Below it the leakage conductance hides the capacitance, and above it the cells stop behaving as one RC. The kit's models set ``acnqsmod = 0``, which leaves the channel's charging resistance out of AC, so every sweep alters ``acnqsmod`` to 1 on each MOSFET instance of the cell, and the ESR holds the channel as well as the extracted wiring, contacts and diffusion. The alteration changes no DC solution.

A deck first solves the state's operating point and checks every output, as the leakage bench does. G_leak is the small-signal conductance of the moved pins at 1 Hz, at the three gmin values of the leakage bench, extrapolated to zero with the middle on the line within 1% or 1e-14 S. The band is swept at gmin 1e-14 and the real part that gmin adds is taken off. G_leak is a slope with the inputs held, not the leakage over the voltage. For inv_1 at 85 C and 1.80 V it is 24.9 pS, where the current over the voltage is 2.5 pS with A low and 2.0 pS with A high. A DC slope from two operating points of the resistive netlist does not serve, because its 0.023 ohm rail resistors turn one unit in the last place of a node voltage into 14 fA.

The mean admittance is fitted with G_leak in parallel with a series R and C,

Y(f) = G_leak + j w C / (1 + j w R C),

by Gauss-Newton on the relative error of Y over the band, in log R and log C, from R = Re(Z) and C = -1/(w Im(Z)) of Z = 1/(Y - G_leak) at 54.77 MHz, the sweep point nearest the band's geometric centre. The fit ends when a step changes R and C by under 1e-7, within 100 steps. A step that raises the sum of squares is halved, and a halved step under the limit also ends the fit, since near the optimum the sum stops falling within rounding (``RailFit.SumAtItsRoundingFloorEndsTheFit``, on the VPWR arc of lpflow_clkbufkapwr_1 at 1.56 V, where R moves Y by a few parts in a million). A negative G_leak is fitted as none. Each state is fitted on its own too, and the least and greatest C are kept beside the mean's. Decap, ESR and G_leak are simulated at every knot of the leakage and halved on their own at half of 5%, and no cell gained a knot from it.

A sequential cell's sweeps take the clocked deck on the resistive netlist, with every node and subnode seeded from the clocking transient and Q checked in the operating point. The stored bit moves the decap with the inputs held: dfxtp_1 at !CLK&!D gives 17.29 fF with Q low and 17.69 fF with Q high (``RailSimulation.EveryStoredStateOfTheFlipFlopThroughItsClock``).

==========================  =====  ==========  =================  =========  =========
cell, 85 C and 1.80 V       arc    decap (fF)  states' decap      ESR (ohm)  G_leak (S)
==========================  =====  ==========  =================  =========  =========
mux2i_2                     VPWR   13.41       10.57 to 16.77     1303       8.67e-11
fa_1                        VPWR   14.18       11.44 to 16.53     2174       4.44e-11
inv_1                       VPWR   2.190       1.705 to 2.675     1129       2.49e-11
nand2_1                     VPWR   3.414       2.477 to 4.223     897        2.42e-11
lpflow_clkbufkapwr_1        KAPWR  3.549       3.215 to 3.884     2152       3.18e-11
lpflow_clkbufkapwr_1        VPWR   0.4486      0.4486             44         floor
a222oi_1                    VPWR   8.046       5.118 to 11.54     2186       3.57e-11
ebufn_4                     VPWR   16.76       10.30 to 22.74     1192       6.77e-11
nor2_1                      VPWR   2.967       2.109 to 4.385     1705       2.36e-11
dfxtp_1                     VPWR   17.34       16.95 to 17.69     1502       8.49e-11
sdfxtp_1                    VPWR   22.07       19.96 to 23.76     1189       1.29e-10
buf_1                       VPWR   3.492       3.161 to 3.822     2196       3.18e-11
buf_2                       VPWR   5.273       5.215 to 5.330     2816       3.83e-11
decap_8                     VPWR   34.65       34.65              2103       floor
==========================  =====  ==========  =================  =========  =========

decap_8 has no signal pin and one state, and runs through the same benches as the cells. Its ESR comes mostly from the channel, 2.89 um long and fed from both ends. At 54.77 MHz the netlist with resistance gives 2111 ohm with ``acnqsmod = 1`` and 179.2 ohm without, and the capacitance-only netlist 1990 and 57.8 ohm. Magic's contacts and diffusion thus add 121 ohm, and the channel about 1.9 kohm.

Switching
---------

The arc bench, ``urrail characterise --cell CELL --bench arcs``, is a stage of its own and writes ``build/results/CELL/arcs.json``. It runs at the four corners of the ladder and then at the reference corner ``tt_025C_1v80``, whose comparison library carries the timing for the kit timing comparison, and whose pin capacitance the leakage bench measures for it. It runs on the capacitance-only netlist in a process and libngspice session of its own, and no leakage fault runs it. ``make test`` runs it on CI's sample (inv_1, nand2_1, mux2i_2, ebufn_4 and buf_2, the setting ``arc_sample``), and ``make`` on every combinational cell of the list. The flip-flops' sequential arcs are not built yet (``signoff/pending``). A cell outside the set is written to the candidate files without timing groups, and left out of the released files (Release). The leakage bench reads no result of the arc bench, so ``make`` runs the two in one stage, ``simulate``, and ``-j`` keeps every core busy across them.

Arcs
^^^^

The arcs are the ``timing`` groups of the kit's ``tt_025C_1v80`` Liberty, by their related pin, ``timing_sense``, ``timing_type`` and ``when``. No value of them is read. A combinational arc is simulated in every side state, that is every level of the other inputs under which the output follows the related pin and that the group's ``when`` allows, both edges in each. The kit gives mux2i_2's select pin two groups without ``when``, one ``positive_unate`` and one ``negative_unate``, and each keeps the edges of its own sense. A three-state enable arc takes the enabling edge in every side state after a history of the cell's own: with the driver off, the side inputs come from their other levels at 0.2 ns, the output is pulled to the rail that it leaves through 100 ohm from 0.4 to 1.4 ns and let go, and the enabling ramp starts at 2 ns. The output must stand within 10% of that rail before the ramp. A disable arc takes the disabling edge in every side state. Its output is held by a source, ``V_HOLD``, at the level at which a pull to the other rail through ten times the driver's on-resistance would hold it, a tenth of the way from its rail, so that the driver carries its on-state current while the cell's own output capacitance carries none. A disable arc's ``cell_rise`` is the edge from 0 to Z. Each table point takes the slowest side state's delay, with that side state's transition.

.. list-table::
   :header-rows: 1

   * - cell
     - groups
     - side states
   * - inv_1
     - Y from A, negative
     - none
   * - nand2_1
     - Y from A and from B, negative
     - the other input high
   * - mux2i_2
     - Y from A0 and from A1, negative; Y from S, negative and positive
     - S at the data input's side with either level of the other data input; for S, A0 and A1 unequal
   * - ebufn_4
     - Z from A, positive; Z from TE_B, enable and disable
     - TE_B low for A; A at either level for TE_B

Grid and refinement
^^^^^^^^^^^^^^^^^^^

Input transitions run from 10 ps to the kit header's ``default_max_transition`` (1.5 ns) in seven geometric steps. Loads run from 0.5 fF to the cell's own largest load in seven geometric steps. The largest load is the last load at which the slowest transition of any combinational edge (or enable edge, where a cell has none) at 1.5 ns stays under 1.5 ns. It is found from 0.5 fF by steps of four and then by halving the ratio of the bracket until it is under 1.02, at most 40 runs of the cell's edges. A cell with two outputs takes the search for each output's circuit over every corner, and the least of the two loads at each corner, which is the load at which the slowest edge of either output reaches 1.5 ns, since the transition grows with the load. The grids then run circuit by circuit over every corner, so each circuit loads once. fa_1's arcs alternate between COUT and SUM, and a search that took every edge at each load loaded a circuit again for nearly every run: after about 100 minutes of the main job at commit b5b2c64 its bench had stored 1020 results, about six seconds each, all of them in the search, where inv_1's 2295 transients took 24 core-seconds in the same run (``ArcCircuit.ArcsOfEachCircuitTogetherInTheOrderOfTheirFirst``).

Every cell of the grid is simulated at its centre, the arithmetic mean of its neighbouring indices. Where bilinear interpolation from its corners misses the centre's delay or transition by more than half of 5% or 2 ps (2.5% or 1 ps), a row or column is added through the worst centres first, at most three in each axis, and the new cells are tested the same way. The axis is the one along which a parabola through three neighbouring grid points of the cell's bounding lines lies further from the chord at the middle, and the other axis is split too where its own share passes the bound. ebufn_4's disable tables hardly move with the load, so their rows are mostly added in transition. Each arc keeps its own indices and its own ``lu_table_template``.

Transient
^^^^^^^^^

``decks/arc_tran.sp`` drives every input through a piecewise-linear source on the same breakpoints. The related pin ramps between the rails in a straight line that passes the library's 20% and 80% thresholds in the table's input transition times ``slew_derate_from_library``, and each side input is held at its level. The load is ``C_LOAD`` to a 0 V source, ``V_LOAD``, so that its return current is measured. Every value of a point is a ``.param`` of the deck, which keys the cache. The loaded circuit takes each point by ``alter``: each source's ``pwl`` points and ``dc`` level and the load's value are evaluated from the deck's parameters and its brace expressions, and given to the elements as exact doubles, without a ``reset``. A ``reset`` parses the circuit and its models again, and it took 59 s of nand2_1's 130 s at two corners, with ``alterparam`` 13 s and the transients 50 s. An earlier build saw ngspice 45 spoil a source's ``pwl`` vector that ``alter`` had set when another ``alter`` followed it (an input read 2.93 V on a 1.44 V supply). Thirty points of altered ``pwl`` vectors on five sources with literal points, and forty on four sources with parameter-driven points, did not show it again, and the bench holds every input to the waveform that it gave: the related pin to its ramp at every sample, and each side input to its level from the ramp's start and, before an enable edge's history, to its other level. A point gives the same result whatever ran before it in the session: inv_1's arcs run again with 30% of the cache removed, the removed points simulated after other ones, equal the whole run bit for bit. The results differ from those of ``alterparam`` and ``reset`` by up to 4e-4 of the delay and 6.4e-4 of the transition on inv_1 and nand2_1, the step control's own scatter under an exact breakpoint, and the deck's comment line names the way the values are given, so no result of the old way is read from the cache.

.. list-table::
   :header-rows: 1

   * - rule
     - value
   * - delay
     - from the input's 50% crossing to the output's last 50% crossing
   * - transition
     - between the output's last 20% and 80% crossings, over ``slew_derate_from_library``
   * - disable delay
     - to the last time at which the held output's current, taken in its own direction, falls under 10% of its value at the operating point before the edge, which may come before the input's own crossing on a slow input; its fall from 90% stands for the output's transition
   * - step bound
     - a tenth of the input transition over the ramp, which is cut into that many segments, and a tenth of the output's span (between its last 20% and 80% crossings) over that span, from the 36 breakpoints of ``V_STEPS`` spread over it and one span either side
   * - window
     - ends five output transitions after the output's last crossing, or at the end of the last step whose mean supply current (the summed current of the pg_pins above 0 V) lies over 1% of the largest such mean, whichever is later
   * - leakage
     - every source's current at the last sample before the ramp starts, which is the operating point that the transient solves where nothing moves before the ramp
   * - balance
     - the charges of every source from the ramp's start to the window's end (the pg_pins, every input, ``V_LOAD``, ``V_HOLD``, ``V_PULL`` and ``V_STEPS``) sum to zero within 1% of the largest
   * - passes
     - a run whose step bound fails is run again with the breakpoints over the span it measured, at most three times, and a run whose window ends past its stop, or whose output is still on its way or has not left its rail at the stop, is run with twice the time after the ramp, at most six times. An output that ends over a tenth of the swing away from where it goes fails at once

A point that does not cross its thresholds, settle at the rail, meet the step bound or balance fails its arc, and a failed arc fails the cell, which is then left out of every written file. A result is cached under the SHA-256 of its first pass's deck, whose comment line states the measurement's definition, its window and the span over which each source's charge is taken, since the written pin capacitance comes from those charges. The first pass's stop and breakpoints are guessed from the last run of the same edge at another load, scaled by the ratio of the loads. A guess moves the number of passes and not the result: inv_1's four corners with and without the guesses agreed within 0.83 of 1% or 0.1 ps at every point. A result read from the cache leaves the guesses where its simulation left them, so a run from a partly filled cache writes the same file, as inv_1 did with two of its entries taken out.

The window does not wait for a floating stack node. ``Simulation.ArcWindowDoesNotWaitForTheFloatingStackNode`` runs a222oi_1 at 85 C and 1.44 V with A1 rising under A2, B2 and C2 high into 0.5 fF. Its window ends at 0.71 ns, and its charges balance. The supplies' current is judged by the mean of each step, because the trapezoidal rule rings on a capacitor's current from one step to the next. fa_1's COUT from B at 1.44 V, 1.5 ns into 2 fF, showed VNB's current swinging to 0.43 uA near the end of every run, 1.04% of the peak, and the window doubled without end while each pg_pin's own samples were judged.

Internal energy
^^^^^^^^^^^^^^^

Every run of the arc bench keeps the start of its window, each source's charge over the window and each source's current at the operating point, and the writer takes each edge's internal energy from them. For each power pin's leakage group the energy is the sum over the group's pins of the pin's voltage times its charge less its operating-point current over the window. On an output rise the group of the output's power pin gives up C_load V^2 as well, the energy that its supply puts into the load, half of it stored there and half lost on the way. The energy is written in the library's voltage unit times its capacitive load unit, 1 V times 1 pF, so in pJ, as the kit's own tables are.

A table holds the mean over the edges of one output edge, that is over the side states that the group's ``when`` allows, since power is the expectation over those states where a delay is the slowest of them. OpenSTA reads one ``internal_power`` group for each related pin and ``when``, and the kit gives mux2i_2's select two timing groups, so the edges of both arcs share one group on the first arc's grid, with the second arc's values interpolated there. A disable arc has no internal energy. Its bench holds Z with a source, and the driver's current into that source is no internal energy of the cell, so Z's group for TE_B holds the edges of the enable arc alone, and the disable edge's energy stands in ``signoff/pending`` until a bench of its own is built.

An input edge that moves no output gives the input pin's own internal energy. Its edges are those of every level of the other inputs under which each output keeps its level or stays off across both levels of the input, both input edges in each (``StillEdges.EachInputAloneWhereNoOutputMoves``). They run on the circuit of the cell's first output into 0.5 fF, at four input transitions from 10 ps to 1.5 ns in geometric steps, with no refinement, and the window ends five input transitions after the ramp or where the supplies' current falls under 1% of its peak, whichever is later. The first pass runs to that end, so each run takes one pass. A driven output may take the edge's coupling, but it must never cross the middle of the swing and must end within 10% of the swing of its level. A 10 ps edge of nand2_1's A under B low lifts Y by 0.144 V at 1.44 V, which a bound on every sample would have refused. An output that is off, Z of ebufn_4 under TE_B high, floats where the coupling leaves it and is not judged. The groups carry the ``when`` of their states, written as the shortest sum of products that the merging of states finds (``S`` for mux2i_2's A0, ``!B`` for nand2_1's A), so OpenSTA weighs each input's own energy by the probability of its states and the output's groups take the rest (``StatesWhen.ShortestSumOfTheStates``). Inverters and buffers have no such edges, and TE_B always moves Z.

.. list-table::
   :header-rows: 1

   * - cell
     - inputs with their own edges
     - states
     - transients, four corners and ``tt_025C_1v80``
   * - nand2_1
     - A, B
     - the other input low
     - 80
   * - mux2i_2
     - A0, A1, S
     - the data input not selected, either level of the other; for S, A0 and A1 equal
     - 240
   * - ebufn_4
     - A
     - TE_B high
     - 40

The input's own energy swings both ways. nand2_1's A rising under B low at 1.80 V gives -3.8 fJ and its fall +4.5 fJ, since the gate charge of A's pfet returns to VPWR on the rise and is drawn from it on the fall, and signoff simulates their sum, 0.92 fJ at 25 C against the written 0.73 fJ.

Figures of the arc bench
^^^^^^^^^^^^^^^^^^^^^^^^

From the run ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a fresh clone at commit b5b2c64, on 2 cores. ``reports/arcs.md`` gives every arc's grid, and ``reports/disable_arcs.md`` the disable check.

.. list-table::
   :header-rows: 1

   * - cell
     - largest load at 1.80 V (fF)
     - grids at 1.80 V
     - transients, four corners
   * - inv_1
     - 147.4
     - 10 x 10
     - 1734
   * - nand2_1
     - 145.8
     - 10 x 10
     - 3410
   * - mux2i_2
     - 139.6
     - 10 x 9 (A0, A1), 9 x 9 and 7 x 7 (S)
     - 8545
   * - ebufn_4
     - 288.4
     - 8 x 7 (A), 9 x 10 (enable), 10 x 7 (disable)
     - 5440
   * - buf_2
     - 297.9
     - 10 x 8
     - 1892

After the refinement ebufn_4's disable tables miss their worst centres by 2.53, 2.00, 1.60 and 3.41 times half the bound at 1.44, 1.62, 1.80 and 1.98 V, and every other arc of the sample by at most 1.70 times. The reference corner ``tt_025C_1v80`` adds 5406 grid transients (inv_1 433, nand2_1 861, mux2i_2 2299, ebufn_4 1315 and buf_2 498), and its largest loads at 25 C are 139.6, 138.1, 133.7, 273.2 and 282.2 fF. Signoff's ``arcs`` check passed all 335 of its items on the four released cells (inv_1, nand2_1, mux2i_2 and buf_2) at the four corners, delays and transitions at a grid point and between points among them. The disable check's worst ratio was 0.71, ebufn_4's ``rise_transition`` at the centre at 1.62 V. The ``simulate`` stage, the leakage, capacitance and rail benches of twelve cells with the arc bench of the five, took 940 s.

Outputs
-------

Liberty
^^^^^^^

Each file holds one corner. Its header carries the kit's ``technology``, ``delay_model``, units, threshold attributes and ``voltage_map`` names, the power names at the corner's voltage and the grounds at 0 V, and one ``operating_conditions`` group named after the corner, which is also the default. Each cell has ``area`` from the LEF ``SIZE``, ``cell_footprint`` and ``always_on`` as the kit gives them, its pg_pins with ``pg_type``, ``related_bias_pin`` and ``voltage_name``, its pins with direction, function, ``power_down_function``, related pins and ``capacitance`` (with ``rise_capacitance`` and ``fall_capacitance`` on the inputs of timed arcs), one ``leakage_power`` group with ``when`` and ``related_pg_pin`` for every state and every power pin, and ``cell_leakage_power``, the mean over states of the summed groups. A flip-flop carries the kit's ``ff`` group, each input's ``clock`` and ``nextstate_type``, Q's function ``IQ``, and the kit's ``test_cell`` group. A cell without inputs has one group without ``when``. A cell whose arcs were characterised carries on each output ``max_capacitance`` and ``max_transition``, the largest load and input transition of its grid, and one ``timing`` group for each of the kit's, with its ``related_pin``, ``timing_sense``, ``timing_type`` and ``when``, holding ``cell_rise``, ``rise_transition``, ``cell_fall`` and ``fall_transition`` for the edges that it has. The same outputs carry one ``internal_power`` group for each power pin and each related pin and ``when`` of their arcs, a disable arc aside, with ``related_pg_pin``, ``related_pin`` and the arc's ``when``, holding ``rise_power`` and ``fall_power`` on the arc's indices, and each input with edges of its own carries one group for each power pin with ``related_pg_pin`` and the ``when`` of its states, on input transition alone. Each set of power indices has its own ``power_lut_template`` (``power_outputs_N_ROWS_COLUMNS`` on ``input_transition_time`` and ``total_output_net_capacitance``, ``power_inputs_N_ROWS`` on ``input_transition_time``). A disable arc's transition tables hold the driver's turn-off, from 90% to 10% of its held current. Each set of indices has one ``lu_table_template`` (``delay_N_ROWS_COLUMNS``) with ``input_net_transition`` and ``total_output_net_capacitance``, and a file with timing carries the kit's ``default_max_transition``. OpenSTA reads every file with no warning. A file is written whole to a temporary name and renamed, and every file of a run is composed before the first is written.

Rail table
^^^^^^^^^^

``build/candidate/rail/CELL.rail`` is plain text, one file a cell. A value is a number, or ``floor`` where a current or G_leak lies under the gmin line's floor of 1e-14 A or 1e-14 S in magnitude, which reads as zero.

=======================================  ===========================================================================
line                                     holds
=======================================  ===========================================================================
``cell``, ``process``, ``temperature``   the cell and its process and temperature
``range``                                ``qualified``, or the note that the temperature is extrapolated
``corners``                              the Liberty corners that the table serves
``netlist``, ``netlist_rc``, ``models``  the two netlists' paths and SHA-256, the model library and section
``group``                                a power pin's ``leakage_power`` group and the pg_pins it holds
``method``                               the analysis, gmin, checks, knots, bias, sign, the rail sweep, G_leak's definition, the fit, ``acnqsmod``, the segments and the floor
``mode``, ``supply``                     each mode, with each pg_pin at ``vdd`` or ``0``
``knots``                                the mode's knots in volts
``columns``                              the columns of the rows below, each naming its pg_pin or pg arc (``VPWR/VGND``), its quantity and its unit, such as ``VPWR:current[A]`` or ``VPWR/VGND:esr[ohm]``
``leakage``                              a knot, a state and the current of every pg_pin
``segment``                              a state's column from one knot to the next: start and end voltage, slope and its value at the start voltage
``arc``                                  a pg arc and the pins that its sweep moves, the power pin first
``rail``                                 a knot and, for every arc, ``decap`` and ``esr``, ``g_leak``, ``decap_min`` and ``decap_max``
``rail_segment``                         a rail column's segment, as ``segment``
=======================================  ===========================================================================

The reader in ``src/verify/railread.cpp`` checks every column's unit and every segment against the rows it joins, and fails with the line named on any other line (``RailText.HeaderAndOneSegmentByHand``, ``ParseRail.ColumnWithWrongUnitThrowsAtItsLine``, ``ParseRail.SegmentThatMissesItsKnotsThrowsAtItsLine``). ``urrail write`` also writes a table for every cell at each comparison corner, ``build/compare/rail/CORNER/CELL.rail``, with the corner's one point and no segments or rail columns, from which the kit comparison reads each state's split.

Verification
------------

``urrail verify`` reads back the written files, never the in-memory results and never the cache. The direct runs use fresh extractions in ``build/verify/netlists/`` and their own session, in one process a cell. Verify exits 1 on any miss that ``signoff/pending`` does not excuse. A cell's present rows (``NAME:liberty:CELL/CORNER/present`` at every candidate corner) excuse only its kit miss, no row may cover an accuracy check, and ``urrail pending`` fails when one does. NAME is the signoff configuration that signs the release, given by ``--signoff``: ``urrail`` under ``make test``, whose release ``signoff/urrail.toml`` judges, and ``library`` under the main job, whose release ``signoff/library.toml`` judges. signoff refuses a row under which nothing fails, so a cell left out by the main job alone stands under ``library`` only.

``urrail release`` copies only the cells without a miss, within the kit timing bound and not left out by the timed paths, and refuses candidates that changed after verification (``Release`` tests). A released file that holds any timing group holds timing for every logic cell in it, a cell with an output pin or an ``ff`` group, because OpenSTA drops every path through a cell without timing groups and warns only under ``check_setup -verbose``. A logic cell without arcs, such as fa_1 outside CI's sample under ``make test``, is left out, and release refuses to write a file that would still mix timed and untimed logic cells (``Release.LogicCellWithoutArcsIsLeftOutOfATimedFile``). ``build/reports/release.md`` names every cell of the list, whether it is released, and the reason of each cell left out. ``OpenSta.MappedDesignHasAnArrivalAtEveryOutput`` reads ``logic.v`` as ``urrail map`` mapped it onto each released library and finds an arrival at each of its six outputs.

The main job's run, ``make -j6`` on a fresh clone at commit a76a4f5, took 5182 s on six cores of a loaded machine. Its arc bench ran 156191 transients in 10088 core-seconds over the ten timed cells, of which fa_1 took 4331 and a222oi_1 4003, each on one core for over an hour. It released mux2i_2, fa_1, inv_1, nand2_1 and buf_2, whose 651 items of signoff's ``arcs`` check over ``signoff/library.toml`` all passed, and left out the other eight cells, each on a ``library:`` row with its error. fa_1's kit timing median is 8.58%, and buf_1's 10.08% is over the bound as well as its leakage. ``reports/main_job.md`` gives every cell's transients, core-seconds, kit timing medians, release and signoff items. With the internal power, at commit 62c4b51, the main job's energy check passed every timed cell at a worst ratio of 0.29 and every hand calculation within 0.33%, a222oi_1's inputs added 5604 transients of their own edges to its 80369, and ``signoff/library.toml``'s ``arcs`` check passed all 695 items, the energy items of the five released cells among them.

.. list-table::
   :header-rows: 1

   * - check
     - reference
     - bound
   * - kit, per cell
     - kit ``tt_025C_1v80`` leakage per state, against the sum of our groups
     - the cell's median relative error at most G
   * - unseen voltages
     - direct runs at one third and two thirds into every knot interval, against the rail table's interpolation, in every mode
     - 5% or 1 pA per state and pg_pin
   * - candidate Liberty
     - every group of each candidate file, as current, against a direct run at that file's corner
     - 5% or 1 pA per state and group
   * - always-on
     - direct runs with VPWR off at the unseen voltages
     - output follows input, VPWR under 1 pA, KAPWR and VPB within the leakage bound
   * - rail playback
     - decap, ESR and G_leak of the rail table at the unseen voltages, played back in ngspice, against the mean admittance of every state of a fresh extraction with resistance
     - Y within 5% at every point of the band, decap and ESR within 5% of the pointwise values at 54.77 MHz
   * - disable arcs
     - ``cell_rise``, ``cell_fall`` and their transitions of every three-state disable arc of each candidate file at its middle grid point and the centre of the grid cell below it, against direct runs of the bench's definition on a fresh extraction
     - 5% or 2 ps
   * - internal energy
     - every ``rise_power`` and ``fall_power`` of each candidate file at the centre of its middle grid cell, off the grid in both axes, against the mean over the group's edges of direct transients of the bench's definition on a fresh extraction, integrated by verification's own code
     - 5% or 1 fJ
   * - three-state capacitance
     - the ``capacitance`` of every three-state output of each candidate file, against the charge over swing of a 2 ns ramp between the rails on that output with the driver off, in a transient on a fresh extraction at that file's corner, the mean over the states that turn the output off and both directions
     - 10%
   * - kit timing, per cell
     - signoff's comparison of the comparison library's delays and transitions at ``tt_025C_1v80`` with the kit's tables, read by ``urrail release``
     - the cell's median relative error at most 10%
   * - timed paths
     - OpenSTA's arrival at the end of each chain of ``tests/cases/paths/`` on each released library, against a transient of the same chain of extractions, from a rise and a fall at its input
     - 10%
   * - mapping
     - Yosys's mapping of two designs onto each released library, simulated on the kit's Verilog models against the RTL
     - no mismatch in 500 cycles

The library figure, the median of every characterised cell's median with each cell once, and the median pooled over every state are reported in ``kit_leakage.md`` beside the per-cell medians, and gate nothing. The comparison at ``tt_100C_1v80`` is reported and not gated.

The internal energy check reads which groups a file must hold from the kit's timing groups and the cell's functions, so a timed cell whose arc or input lacks its group on a power pin, a table missing for an edge that the group has, or a table that cannot be read fails the cell (``EnergyCheck`` tests). It runs each edge through the arc bench without the cache and keeps the last pass's transient, whose samples it integrates itself: each supply's level times its current by the trapezoidal rule from the last sample before the ramp to the window's end, less the power of that first sample over the window, and less C_load V^2 on an output rise. The edges of every file are gathered first and run circuit by circuit, because the circuits of the combinational, enable and input edges alternate between the groups, and a circuit loaded again in one process costs about 13 s (the three-state check's load of ebufn_4's circuit took 13.2 s). ebufn_4's verification had run for nearly 8 CPU-minutes, most of it in loading circuits, when the check took its groups one after another, and took 57.7 s with its edges gathered (``urrail --arcs sample verify --cell sky130_fd_sc_hd__ebufn_4``). The hand calculation drives the first combinational arc's first output rise, in the file at 1.80 V, into ten times the output's own capacitance, from an AC sweep at 100 MHz on a source that holds the output at its rail with the driver on, at the table's middle input transition. The supplies' energy less the operating point's power must come within 5% of C_load V^2 plus the written energy there, and every source's charge must sum to zero within 1% of the largest. ``build/reports/energy.md`` prints every check.

.. list-table::
   :header-rows: 1

   * - cell
     - checks, four corners
     - worst ratio
     - hand calculation at 1.80 V: own capacitance, load, supplies, C_load V^2, written, error
   * - inv_1
     - 8
     - 0.02, ``rise_power`` at 1.98 V
     - 1.694 fF, 16.94 fF, 61.92 fJ, 54.88 fJ, 7.06 fJ, -0.04%
   * - nand2_1
     - 32
     - 0.03, A's own ``rise_power`` at 1.98 V
     - 2.626 fF, 26.26 fF, 92.99 fJ, 85.07 fJ, 7.94 fJ, -0.02%
   * - mux2i_2
     - 48
     - 0.29, S's own ``rise_power`` at 1.98 V (-0.16 fJ against -0.46 fJ, under the 1 fJ floor)
     - 12.20 fF, 122.0 fF, 418.4 fJ, 395.1 fJ, 24.69 fJ, -0.33%
   * - ebufn_4
     - 24
     - 0.16, A's own ``rise_power`` at 1.98 V
     - 9.820 fF, 98.20 fF, 345.8 fJ, 318.2 fJ, 27.65 fJ, -0.02%
   * - buf_2
     - 8
     - 0.09, ``rise_power`` at 1.98 V
     - 2.494 fF, 24.94 fF, 92.69 fJ, 80.81 fJ, 11.86 fJ, +0.03%

The figures are from ``urrail --config urrail.toml --arcs sample --signoff urrail verify`` at commit 8c7b193, after ``make -j6 ARCS=sample release``, and ``reports/energy.md`` holds every check. Every source's charge summed to zero within 1e-12 of the largest in each hand calculation. Signoff's ``arcs`` check on the comparison library at ``tt_025C_1v80`` judges each pin's rise plus fall energy within a factor of 1.35, and passed all eleven energy items of the sample's cells, the inputs' own groups among them. It sums rise and fall, so an exchange of the two is the project's own check to catch.

The three-state capacitance check reads which pins are three-state outputs, and which states turn them off, from the kit's ``three_state`` functions, so a pin or a ``capacitance`` missing from a candidate file fails. ``decks/three_state_tran.sp`` holds the output at one rail from its operating point, ramps it to the other in 2 ns from 0.2 ns, and holds it for 1 ns more, with a step of at most 20 ps. Every source's charge over the step must sum to zero within 1% of the largest, and the output's current before the step, carried over the whole step, must stay under 1% of the step's charge, or the driver is taken to be on and the check fails. A probe of the rendered deck of ebufn_4 at 85 C and 1.80 V gave a mean of 9.36, 9.38 and 9.47 fF with ramps of 1, 2 and 20 ns. In the run ``urrail --arcs sample verify --cell sky130_fd_sc_hd__ebufn_4`` at commit 9f73da9, after ``make -j2 write ARCS=sample``, Z's written figure lay 0.6%, 1.8%, 3.4% and 5.1% below the transient mean at 1.44, 1.62, 1.80 and 1.98 V (``reports/three_state_capacitance.md``). The rising step with A high reads 10.1 to 10.5 fF and the one with A low 8.1 to 8.5 fF, so the spread between states and directions is wider than the error of the mean. The check's 16 transients took about 2 s, and the load of its own circuit 137 s of the 501 s that the cell's verification took, since a later model load in one libngspice process is several times slower than the first.

Kit comparison and G
^^^^^^^^^^^^^^^^^^^^

Each state of the kit report is tagged by the path of its leakage, read from the comparison corner's rail table: n-well when the wells folded into the power pins' groups carry more than half of its summed supply current, ``floor`` when that current lies under 10 fA, and channel otherwise. The report gives the median per tag for every cell and for the library, and each state's growth from 25 C to 100 C, ours beside the kit's.

G is 50%, the ceiling that the specification allows, and it decides release cell by cell. It bounds the disagreement between two descriptions of leakage rather than a measurement error, which the unseen-voltage and candidate checks bound at 5% or 1 pA. Three readings set it.

* The mechanisms differ. In the open models the off pfet of a state whose output is low leaks into the n-well by gate-induced drain leakage, which grows 2.8 to 24 times from 25 C to 100 C in 97 of the run's 106 n-well states and at most 162 times in the other nine, while the kit's values for the same states grow 128 to 847 times, as channel leakage does. The two agree in magnitude at 25 C on some cells and not on others, and no gate can make that agreement a property of the method.
* The kit's own 25 C table is not consistent with itself. Its output-low state of inv_1, inv_2, inv_4, inv_6, inv_8, inv_12 and inv_16 is 10.46, 7.94, 7.41, 6.32, 8.28, 8.07 and 10.68 pW, with no trend in width, while its ``ff_n40C_1v95`` table gives 6.27, 12.43, 24.81, 37.19, 49.59, 74.36 and 99.14 pW, 6.2 pW a unit of drive. decap_8 is given V^2 x 1 pS (3.24 pW), a current that ngspice's default gmin would carry and that our extrapolation removes. Both figures were read from the kit's ``tt_025C_1v80`` and ``ff_n40C_1v95`` files. A reference that scatters by a factor of 1.7 across one topology cannot support a gate tighter than its own scatter.
* The choice of cells moves the library figure. The review of the third landing reports a probe of 322 combinational single-supply cells of the library on Magic extractions at tt, 25 C and 1.80 V, with a median of the cells' medians of 70.6% and 99 cells within 50%, where the plan's first nine cells give 44.7%. That probe was not run again here. This run's thirteen cells give 66.0%.

A cell whose median exceeds G is left out of every released file and listed by name with its error. No tighter G is supported by measurement, and the specification allows none looser.

Kit timing
^^^^^^^^^^

``make compare`` runs ``signoff run signoff/compare.toml`` whole before release. That configuration judges the comparison library at ``tt_025C_1v80`` as a corner of its own with signoff's ``reference``, ``arcs``, ``liberty`` and ``logic`` checks, on the same netlists. Its ``reference`` check writes ``build/signoff/compare/models/reference.tt_025C_1v80.csv``, a row for each entry of our tables that lies within the kit's range of input transition and load, with the kit's table of the same arc interpolated there. ``urrail release`` reads that file only if signoff's ``report.json`` names the SHA-256 of the comparison library now in ``build/compare/``. A cell's kit timing median is the median of \|ours - kit's\| / kit's over all its rows, delays and transitions together. A cell over 10% is left out of every released corner, and release fails unless ``signoff/pending`` lists it at every corner as ``NAME:liberty:CELL/CORNER/present``. A timed cell without a row, a file that is missing or garbled and a report of another library fail the release, and nothing is written (``Release.TimedCellJustPastTheKitBoundIsLeftOutOnlyWhenListed``, ``Release.KitTimingThatCannotBeReadFailsAndWritesNothing``, ``KitTiming`` tests). ``build/reports/kit_timing.md`` gives each cell's median and its median by table, since the gate's single median over four tables hides which edge carries the error.

.. list-table::
   :header-rows: 1

   * - cell
     - entries
     - median
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - inv_1
     - 400
     - 9.35%
     - 25.82%
     - 3.77%
     - 12.61%
     - 3.44%
   * - nand2_1
     - 800
     - 8.44%
     - 17.56%
     - 5.11%
     - 14.48%
     - 6.47%
   * - mux2i_2
     - 1176
     - 9.32%
     - 11.52%
     - 5.13%
     - 16.63%
     - 8.35%
   * - ebufn_4
     - 276
     - 8.49%
     - 6.63%
     - 8.36%
     - 13.00%
     - 8.52%

Our rises are slower than the kit's: the ``cell_rise`` medians run from 17.6% (nand2_1) to 25.8% (inv_1) on the inverting cells, and the falling edges agree within 9%. The tables agree with ngspice on the extraction: signoff's ``arcs`` check holds them within 5% or 2 ps at a grid point and between points, and in the plan's review of the fourth landing a 30-stage path of inv_1 and nand2_1 at 25 C read 2.196 ns in OpenSTA on the comparison library against 2.191 ns in ngspice on the extracted cells, and 1.849 ns on the kit's library. The gap is therefore a difference between the open models, whose hvt pfet is the slower, and the models behind the kit's tables, not an error of the bench, and the gate stays the specification's single median. The kit indexes ebufn_4's Z tables by the total load with Z's own capacitance: their ``index_2`` starts at 0.0057039 pF, the usual 0.0005 pF plus Z's 0.005204 pF, where ours start at the load outside the cell. By the plan's reading of the kit's table, a model equal to the kit's would read about +23% at 10.5 fF and +2% at 220 fF, so ebufn_4's median carries that offset, which can only raise it. ``build/reports/kit_timing.md`` states the offset for every timed cell whose kit tables start at a three-state output's own capacitance (``KitTiming.ThreeStateOutputIndexedFromItsOwnCapacitance``). ebufn_4's rows cover its ``A`` and enable arcs, since signoff does not compare a disable arc.

Rail playback
^^^^^^^^^^^^^

The playback takes the rail table's values at each unseen voltage of every mode and arc, and ``decks/playback_rc.sp`` sweeps them as a VCCS of G_leak beside a resistor and a capacitor in series over the same band. The reference runs the rail bench on ``build/verify/netlists/rc/CELL.spice`` in every state and averages the states, with no cache. Y alone cannot see the ESR, which moves Y by under 2% over the band, so the reference's pointwise R and C at 54.77 MHz are judged apart. The playback holds the written table to the fresh extraction, not the bench itself, which the independent numbers below hold.

Mapping
^^^^^^^

``urrail map`` holds each released library to what Yosys 0.69 makes of it (``map/map.tcl``), in two runs. The ``registers`` run synthesises ``tests/cases/map/small.v`` (five registers with a synchronous reset, fed by muxes, xor, and, or and inversion), maps the registers with ``dfflibmap`` and the logic with abc's default script ended in the classic ``map``, and needs a flip-flop in the library. The ``logic`` run synthesises ``tests/cases/map/logic.v`` (muxes, xor, and, or, inversion, a fanout and a feedthrough) and maps it with abc's default script as a user types it, which needs a buffer, a cell whose one output is its one input. Icarus Verilog simulates each mapped netlist on the kit's functional models beside its RTL over 500 cycles from a fixed seed. Every log line must be understood, every instance must be a library cell, and no cycle may mismatch.

abc's ``&nf`` mapper crashes on a library without a buffer ("ABC failed with status B"), and the ``logic`` run fails such a library with a message that names the missing buffer (``MappingRun.LogicRunWithoutBufferFails``). Yosys keeps abc's reading of a library in ``$TMPDIR``, named by its path, and trusts it while the file is no newer in whole seconds, so both runs pass ``-liberty_args {-M 0}``, abc's default, which makes abc read the file itself (``MappingRun.LogicLibraryWrittenAgainIsReadAgain``). A library whose nand2_1 carries an and function fails by simulation in both runs. A miss is excused only by a row ``mapping:RUN/CORNER`` of ``signoff/pending``.

Timed paths
^^^^^^^^^^^

``urrail paths`` runs after verification and before release, and holds what OpenSTA computes from the candidate files to ngspice. A released cell carries its candidate group unchanged, and a cell that the release leaves out could not be timed on the released files. Each ``[[path]]`` of ``tests/cases/paths/paths.toml`` names a structural Verilog chain of the sample's cells, with every side input tied to a constant so that the path is sensitised, its input transition and its output load. OpenSTA 3.1.0 reads each candidate library and the chain with ``src/verify/paths.tcl``, sets a virtual clock with zero input and output delays, ``set_input_transition`` and ``set_load``, and prints the arrival and slew of every point of the path from a rise and from a fall at the input (``find_timing_paths``). ``decks/path_tran.sp`` runs the same chain of capacitance-only extractions in one libngspice session, with each pg_pin at its rail, the tied inputs at their rails, the straight input ramp of the arc bench and a capacitor for the load, at a step of a tenth of the smaller of the input transition and 5 ps. A point's arrival is the last crossing of half the supply in OpenSTA's direction less the input's crossing. The chain end must agree within 10% of ngspice's arrival on every path, corner and input edge, and the key ``urrail:verify:paths/PATH`` may never stand on the pending list. A chain that misses only at its end, through a three-state driver, leaves that driver out of every released corner, and is excused only where the driver's present rows stand at every corner (``PathDrivers`` tests). OpenSTA adds a driver's own pin capacitance to the load at which it reads that driver's tables, and a three-state output carries its capacitance with the driver off, so OpenSTA reads ebufn_4 slower than it is by the table's slope times Z's 9.06 fF. A chain without such a driver that misses, or a run that fails, is never excused. ``build/reports/timed_paths.md`` prints every stage beside it, and ``build/reports/paths.json`` holds each run's verdict with the digest of each candidate file's groups, which release reads and refuses when it is missing, garbled or of other files. A cell the library lacks, a netlist or OpenSTA report that cannot be read, and a missing library fail the check (``PathVerilog``, ``PathStaOutput``, ``PathBound`` and ``PathWorst`` tests).

.. list-table::
   :header-rows: 1

   * - path
     - stages
     - input transition, load
     - chain end, worst of 8 runs
   * - nand_a_mux_a0
     - inv_1, nand2_1 (A), mux2i_2 (A0), inv_1, nand2_1, ebufn_4
     - 30 ps, 3 fF
     - +8.4% (1.98 V, fall)
   * - nand_b_mux_a1
     - nand2_1 (B), inv_1, mux2i_2 (A1), ebufn_4, inv_1, nand2_1, inv_1
     - 120 ps, 10 fF
     - +10.1% (1.80 and 1.98 V, fall), a miss
   * - mux_select
     - inv_1, mux2i_2 (S), nand2_1, mux2i_2 (S), ebufn_4
     - 300 ps, 20 fF
     - +5.0% (1.98 V, fall)
   * - no_driver_cap
     - inv_1, nand2_1 (A), mux2i_2 (A0), inv_1, nand2_1 (B), inv_1
     - 60 ps, 5 fF
     - +5.7% (1.98 V, fall)

With Z's capacitance back in the written files, 29 of the 32 runs pass, and nand_b_mux_a1 misses from a fall at its input at 1.62, 1.80 and 1.98 V by +10.0%, +10.1% and +10.1% (568.7 ps against 516.6 ps at 1.80 V), so ebufn_4 is left out of every released file and listed in ``signoff/pending`` with that error and its cause. At 1.80 V the chain gains 21.6 ps on ngspice at mux2i_2's output rise, where the table holds the slower side state (A0 high) and the chain ties A0 low, and 16.4 ps at ebufn_4, which OpenSTA reads at its load plus Z's 9.06 fF; the worst stage is +13.9% at the nand2_1 after ebufn_4. nand_a_mux_a0, whose last stage is ebufn_4, reaches +8.4% at 1.98 V, and the two chains without a three-state driver stay within +5.7%. The figures are from the run ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a fresh clone at commit b5b2c64, on 2 cores, where the check took 79 s. Without Z's capacitance, at commit 27a4c11, every run passed within 5.7%, and before the inputs of timed arcs took their edges' charge the same chains ran early at inner stages by up to 11.3%, and no_driver_cap missed by -10.1% at 1.44 V (review rows 47 and 48).

OpenSTA
^^^^^^^

The ctest ``OpenSta.ReportPowerEqualsTheWrittenGroups`` runs after the release. For every cell at every corner it reads a one-instance netlist with OpenSTA 3.1.0 and ``tests/sta/leakage.tcl``, sets every state by ``set_case_analysis``, and holds the leakage of ``report_power -instances`` to the sum of the state's ``primary_power`` groups within 0.1%. A released cell is read from its released file and any other from its candidate file, and any warning fails the test. A flip-flop's stored bit is set on the instance's Q pin, because a case on the design's port does not reach the when strings (``OpenSta.StoredBitReachesTheWhenStrings``). OpenSTA leaves ``backup_power`` groups out, so it reports 0 W for lpflow_clkbufkapwr_1, whose VPWR reaches no device. The rail table and the KAPWR groups hold that cell's leakage.

What OpenSTA computes from the internal power
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``urrail power`` runs after the release and holds OpenSTA's ``report_power`` on the released files to ngspice. Each ``[[design]]`` of ``tests/cases/power/power.toml`` names a structural Verilog design of released cells with one input, ties that let its edge through, and a load on each output. ``small.v`` is inv_1 into nand2_1 (B high), mux2i_2 (S and A1 low) and buf_2, with the inverter's output also driving a second inv_1, at 100 ps into 10 fF and 5 fF. OpenSTA 3.1.0 reads each released library with ``src/verify/power.tcl``, sets a virtual clock of the design's period, ``set_input_transition`` and ``set_load``, and ``set_power_activity`` of two toggles a period at a duty of 0.5 on the input. ``decks/power_tran.sp`` runs the same design of capacitance-only extractions over one period, the input rising at its start and falling half a period later. ngspice's energy is each supply's level times its current over the period, less its current before the rise held over the period, and OpenSTA's is its internal and switching power times the period. They must agree within 10% at every corner, and the key ``urrail:verify:power`` may never stand on the pending list. The period doubles until every node settles in each half.

OpenSTA gives a pin tied to a constant the default activity of an input, 0.1 a period at a duty of 0.5, and ``set_case_analysis`` does not change it, so the script sets each tie's activity to 0 at its level, and fails on any pin whose activity is neither the user's nor propagated. With the ties left at their default, OpenSTA propagated 1.05e8 toggles a second to nand2_1's output where the input gave 2e8, and came out about 48% low.

.. list-table::
   :header-rows: 1

   * - corner
     - ngspice (fJ)
     - OpenSTA internal (fJ)
     - OpenSTA switching (fJ)
     - error
   * - ``tt_085C_1v44``
     - 104.14
     - 49.05
     - 54.71
     - -0.4%
   * - ``tt_085C_1v62``
     - 132.69
     - 62.23
     - 69.98
     - -0.4%
   * - ``tt_085C_1v80``
     - 164.95
     - 77.33
     - 87.13
     - -0.3%
   * - ``tt_085C_1v98``
     - 201.38
     - 94.61
     - 106.19
     - -0.3%

The figures are from ``urrail --config urrail.toml power`` on the released files at commit 8c7b193 (``reports/power.md``), at a period of 10 ns, in 12.7 s. The tables and the pin capacitances come from the same extractions, so the check holds what OpenSTA does with the file, its activity, its table lookup and its sums, and not the extraction. A cell that a library lacks, a tie that does not hold its level, an undriven input, a ``report_power`` line that cannot be read and a missing library, netlist, script, deck or case file fail the check (``Power`` tests).

Independent numbers
^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - figure
     - independent number
     - test
   * - one state's split over pg_pins
     - the rendered deck run by the ngspice program at gmin 1e-15, and the supplied current against the return current in the grounds
     - ``Simulation.PgPinSplitMatchesStandaloneDeck``
   * - delay and transition of one arc
     - ``tests/cases/arcs/second.sp``, a deck of its own with ngspice's ``meas`` and a fixed step of a two-hundredth of the smaller transition, at the grid point (3, 3) of inv_1's ``cell_fall`` and of ebufn_4's enable ``cell_rise`` at ``tt_085C_1v80``, within 1%
     - ``SecondSimulation`` tests
   * - an input's charge over its edge
     - the integral of the input source's current in the same deck of inv_1, against the written ``rise_capacitance`` times the swing, within 1%
     - ``SecondSimulation.InverterFallAtOneGridPointWithinOnePercent``
   * - charge balance of a transient
     - inv_1 at 85 C and 1.44 V, A rising into 0.5 fF: VPWR with VPB take back 0.16 fC and VGND with VNB return 3.25 fC, which the input's 3.41 fC closes; the supply against the ground alone fails
     - ``ArcBalance`` tests
   * - gmin extrapolation
     - a direct solve at 1e-15 on fa_1's all-low state at 25 C
     - ``Simulation.GminExtrapolationMatchesSolveAtOneFemtoSiemens``
   * - ``option temp`` in a session
     - a fresh load at 85 C, within 0.1%
     - ``Simulation.OptionTempMatchesFreshLoad``
   * - written Liberty values
     - direct runs, which catch exchanged when strings and a unit off by 1000
     - ``Simulation.CandidateLibraryFaultsAreCaught``
   * - what OpenSTA computes
     - the sum of the written groups, within 0.1%
     - ``OpenSta.ReportPowerEqualsTheWrittenGroups``
   * - piecewise-linear interpolation
     - a table whose values all differ, off the knots in every interval and the last
     - ``Interpolate`` tests
   * - pin capacitance in a session
     - the rendered decks of TE_B and Z of ebufn_4 by the ngspice program, within 0.1%
     - ``Simulation.PinCapacitanceMatchesStandaloneDecks``
   * - internal energy of one arc
     - the supplies' energy of an output rise into ten times the output's own capacitance against C_load V^2 plus the written energy, within 5%, and every source's charge balanced within 1%, at 1.80 V on each timed cell
     - ``urrail verify``, ``build/reports/energy.md``
   * - three-state output capacitance
     - the charge of a 20 ns ramp of Z with the driver off, within 10%, and verify's 2 ns steps of Z both ways in both off states, whose mean must lie within 10% of the mean of the rails, with every source's charge of one step balanced within 1% in a run of the ngspice program
     - ``Simulation.ThreeStateOutputCapacitanceAgainstItsCharge``, ``Simulation.ThreeStateStepsAgainstTheWrittenFigureWithEveryChargeBalanced``
   * - stored state of a flip-flop
     - Q in the transient and in each operating point, and a standalone run within 0.1%
     - ``Simulation.EveryStoredStateThroughTheFlipFlopsOwnClock``
   * - decap of decap_8
     - a 10 mV rail step, 34.70 fF against 34.65 fF, within 2%, and the gate oxide, 33.76 fF, within 20%
     - ``RailSimulation.DecapAgainstTheChargeOfARailStep``, ``RailSimulation.DecapAgainstTheGateOxide``
   * - decap of a logic cell, with the n-well
     - the same step on inv_1 with A high, 1.704 fF against 1.705 fF, and through VPWR alone 0.503 fF, which must miss
     - ``RailSimulation.LogicCellChargeCountsTheWell``
   * - ESR with the channel
     - decap_8 with each device split into 8 series segments on ``acnqsmod = 0``, 2254 ohm against 2103 ohm, within 25%
     - ``RailSimulation.ChannelAsSeriesSegments``
   * - the rail fit
     - synthetic series RC with a shunt conductance, returned within 0.1%
     - ``RailFit.SyntheticSeriesRcWithShunt``
   * - rail admittance in a session
     - the rendered deck of inv_1 with A high by the ngspice program, within 0.1%
     - ``RailSimulation.StandaloneDeckEqualsTheSession``
   * - the rail table's segments
     - the slope and the value at the start, worked out from two knots' values and written into the test as numbers
     - ``RailText.HeaderAndOneSegmentByHand``

A step on decap_8 cannot tell its two rails apart, while the step on inv_1 from the exchanged rails gives 2.38 fF against 1.70 fF, so the inv_1 case is the one that catches an exchanged rail. The gate-oxide estimate takes eps_ox W L / toxe over both devices, with toxe from the model bins that their sizes select (4.23 nm for the pfet, 4.148 nm for the nfet). The channel split into segments takes the bins of a shorter device and adds overlap capacitance at every joint, hence its wider bound. Signoff's leakage items simulate three states of each released cell again and agree with the written values within 0.23% at gmin 1e-15.

Planted faults
--------------

Each fault is a ``[[fault]]`` entry of ``signoff/urrail.toml``, which signoff plants in a copy of the project. A copied CMake folder still points at the original sources, so each fault's command, ``tests/faults/verify_cell.sh CELL``, builds ``build/fault`` inside the copy through ccache, characterises the cell again from the copy's netlist, writes every candidate file and runs ``urrail verify --cell CELL``. Signoff runs the same command on a clean copy, where it must pass. Each patch says in its first lines that it is a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - entry
     - planted
     - cell
     - caught by
   * - ``when_swap``
     - the when-string writer exchanges the all-low state with !A1&A2&!B1&B2&!C1&C2, which differ by 7.3 to 12.1 pA
     - a222oi_1
     - the candidate Liberty check
   * - ``unit_1000``
     - the writer's leakage power unit off by 1000
     - inv_1
     - the candidate Liberty check
   * - ``kapwr_swap``
     - the rail table's VPWR and KAPWR current columns exchanged
     - lpflow_clkbufkapwr_1
     - the unseen voltages, per pg_pin
   * - ``pfet_length``
     - the length of pfet X3 (C2) doubled in the copy's netlist
     - a222oi_1
     - the unseen voltages against a fresh extraction
   * - ``nfet_length``
     - the length of nfet X0 (B1) doubled
     - a222oi_1
     - nothing, and it stands on ``signoff/pending``
   * - ``broken_verify``
     - ``urrail verify`` fails before it checks anything
     - inv_1
     - the command's failure, which shows that the copy builds its own urrail
   * - ``decap_column``
     - the rail table's decap column holds the greatest of the states' decap
     - inv_1
     - the rail playback
   * - ``three_state_cap_2x``
     - the writer doubles the ``capacitance`` of every three-state output
     - ebufn_4
     - the three-state capacitance check
   * - ``energy_swap``
     - the writer puts each group's rise energies under ``fall_power`` and its fall energies under ``rise_power``, which signoff's sum of the two cannot see
     - inv_1
     - the internal energy check, worst ratio 9.80 (``fall_power`` at 1.98 V), and the hand calculation at +12.5%
   * - ``energy_cv2``
     - the internal energy of an output rise keeps the C_load V^2 that its supply gives the load
     - inv_1
     - the internal energy check, worst ratio 30.05 (``rise_power`` at 1.98 V), and the hand calculation at -88.7%

The energy faults' figures are from ``signoff run signoff/urrail.toml`` at commit 8c7b193, where signoff caught 12 of the 13 faults and ``nfet_length`` survived as listed. Doubling nfet X0 moves no figure past the bound. The largest changes are 0.61 pA on VPWR's group in !A1&A2&!B1&B2&!C1&C2 at ``tt_085C_1v98`` and 0.56 pA on VGND in !A1&!A2&!B1&B2&!C1&!C2 at 1.95 V, under the 1 pA floor.

The arc faults are caught by the release's kit timing gate, which stands before signoff's own ``arcs`` check sees a released table. Their command, ``tests/faults/release_arcs.sh``, builds ``build/fault``, runs the arc bench again on the cells that it names, writes every candidate file, verifies, runs ``signoff run signoff/compare.toml`` and releases, and signoff runs it on a clean copy too, where it must pass. A cell's verification record is keyed by the library's own attributes and that cell's group, and by its rail table without the comment that names the command, so only the cells whose groups the fault changes are verified again.

.. list-table::
   :header-rows: 1

   * - entry
     - planted
     - caught by
   * - ``rise_fall_swap``
     - the writer puts each arc's rise tables under ``cell_fall`` and ``fall_transition``, and its fall tables under ``cell_rise`` and ``rise_transition``
     - the kit timing gate, with medians of 34.11% (nand2_1) to 70.38% (mux2i_2)
   * - ``load_unit_1000``
     - the writer gives every load index in the library's unit times 1000
     - the kit timing gate, which finds no compared row of a timed cell
   * - ``delay_20``
     - the bench takes delay at the 20% threshold, and inv_1's arcs are run again
     - the kit timing gate, with inv_1's median at 18.27%

Figures
-------

Each row gives the cell's kit median at ``tt_025C_1v80`` with its states by tag, its kit median at ``tt_100C_1v80``, and the worst share of the bound in the unseen voltages, the candidate Liberty and the rail playback.

====================  ======  =============  =============  ======  ======  =========  ========  ========
cell                  kit     n-well states  channel        100 C   unseen  candidate  playback  released
                                             states
====================  ======  =============  =============  ======  ======  =========  ========  ========
mux2i_2               44.7%   6, 38.9%       2, 47.6%       95.1%   0.32    0.00       0.09      yes
fa_1                  28.5%   8, 28.5%       none           97.2%   0.45    0.00       0.49      no
inv_1                 39.4%   1, 74.1%       1, 4.6%        53.1%   0.32    0.00       0.19      yes
nand2_1               30.1%   1, 31.8%       3, 28.3%       16.6%   0.28    0.00       0.18      yes
lpflow_clkbufkapwr_1  132.9%  2, 132.9%      none           81.7%   0.31    0.00       0.18      no
a222oi_1              74.9%   37, 37.2%      27, 75.2%      91.9%   0.28    0.00       0.18      no
ebufn_4               42.5%   4, 42.5%       none           95.5%   0.37    0.00       0.12      no
nor2_1                66.0%   3, 95.6%       1, 26.3%       97.5%   0.32    0.00       0.18      no
dfxtp_1               83.4%   8, 83.4%       none           96.3%   0.39    0.00       0.07      no
sdfxtp_1              67.7%   32, 67.7%      none           96.0%   0.42    0.00       0.15      no
buf_1                 132.9%  2, 132.9%      none           81.7%   0.31    0.00       0.18      no
buf_2                 17.2%   2, 17.2%       none           95.8%   0.28    0.00       0.15      yes
decap_8               100.0%  none           none           100.0%  0.00    0.00       0.25      no
====================  ======  =============  =============  ======  ======  =========  ========  ========

decap_8's one state is tagged ``floor``. Over all thirteen cells the library figure at ``tt_025C_1v80`` is 66.0% and the median pooled over all 141 states 70.5%. By tag, the library figure is 55.1% over the twelve cells with n-well states and 28.3% over the five with channel states. At ``tt_100C_1v80`` the library figure is 95.5% and the pooled median 96.0%. buf_1 and lpflow_clkbufkapwr_1 give equal figures, ours 2.75 pW and the kit's 1.181 pW in both states. The flip-flops' kit values hardly move with the state (8.0 to 9.2 pW for dfxtp_1) and grow 283 to 355 times to 100 C, while ours, n-well current, grow 5.2 to 10.2 times.

In the rail playback, Y agrees within 1.23% at every point of the band for every cell and arc, and the worst share of the bound falls on the ESR in every cell but decap_8 and dfxtp_1, whose worst is Y at 300 MHz, where decap_8's distributed channel leaves one RC. The largest is fa_1's at 1.50 V, 2671 ohm written against 2738 ohm pointwise, where the ESR's curve between 1.44 and 1.62 V is not straight. With VPWR off, lpflow_clkbufkapwr_1's output follows its input in both states at every unseen voltage and VPWR carries under 1 pA.

The released libraries of the run at commit b5b2c64 hold mux2i_2, inv_1, nand2_1 and buf_2: fa_1 is outside CI's arcs, and ebufn_4 is left out by its timed path (Release). abc's default script maps ``logic.v`` onto each of them with 9 inv_1 and 42 nand2_1 and no other cell, and the 500 cycles agree with the RTL, so the check says nothing of the other cells' functions, which signoff's logic check simulates against their transistors. The ``registers`` run misses at every corner for want of a flip-flop and stands on ``signoff/pending``. The stage times of the run are in ``reports/ci_stages.md``.
