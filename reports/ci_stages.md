# CI stages

From the run `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone at commit 74887b0, on 2 cores, while the main job ran on six other cores of the machine. `.ci/run` runs `make setup` and then `make -j2 test`, which prints each stage's time. The run was green. Signoff's verdict on `signoff/compare.toml` was SIGNOFF PASS, and on `signoff/urrail.toml` SIGNOFF OPEN on the rows of `signoff/pending`.

| stage | time on 2 cores | budget |
|---|---|---|
| install (`make setup`, packages already present) | 3 s | 5 min, with the unit tests |
| build and unit tests (`make unit`), from an empty compiler cache | 293 s | |
| extraction of thirteen cells, each with and without resistance | 4 s | 1 min |
| `simulate`: leakage, pin capacitance and the rail sweeps of twelve cells, with the arc bench on inv_1, nand2_1, mux2i_2, ebufn_4 and buf_2 at four corners and at `tt_025C_1v80` (28248 transients, of which 360 of the inputs' own edges) | 825 s | 20 min |
| writing | 4 s | |
| verification, with the fresh extractions, their direct runs, the rail playback, the disable check, the three-state capacitance and the internal energy | 318 s | 10 min, with the timed paths |
| signoff's kit timing comparison (`signoff run signoff/compare.toml`) | 22 s | 6 min, with signoff's own run |
| the timed paths, four chains at four corners from both edges, on the candidate files | 78 s | |
| release | 5 s | |
| OpenSTA's `report_power` against ngspice on one design at four corners (`urrail power`) | 25 s | |
| the mapping check, two runs on four libraries | 7 s | |
| OpenSTA and the second simulations on the written libraries (`make readers`) | 31 s | |
| the pending check | 1 s | |
| signoff, of which the thirteen faults 660 s | 682 s | 12 min for the faults |
| whole run | 2298 s | 45 min |

The run at commit c378c78, before the internal power, took 2282 s: unit 320 s, simulate 921 s, verification 371 s, paths 77 s and signoff 520 s with eleven faults. The run at commit b5b2c64 took 2567 s with the main job beside it on six cores, and the one at commit 785efbd 3081 s with every core of the machine busy.

The unit stage stays within its five minutes on an idle pair of cores, and nearly all of it is the compiler's first build. The internal power added 360 transients of the inputs' own edges to the arc bench, 8 to 48 energy checks and one hand calculation a timed cell to verification, the `power` stage of 25 s, and two faults, which took the faults from 502 s for eleven to 660 s for thirteen. The simulate and verify stages ran faster than at c378c78 with more work, on a machine that was less loaded. The run at commit 10f6122, with other work on the machine, took 2706 s: unit 397 s, simulate 1015 s, verification 528 s, timed paths 89 s and signoff 593 s.

Before the repair of the fourth landing the runs at commits 27a4c11 and its successors took 2850 to 3146 s. What made the work cheaper, with its figures before and after. The first two were measured on one cell or the sample before the change, the others are the stages of the CI runs at 27a4c11 and b5b2c64, whose sample grew by buf_2 and whose verification by the three-state capacitance between them:

| change | measured on | before | after |
|---|---|---|---|
| jemalloc for every allocation of the process, since glibc's malloc slowed each model load after the first | inv_1's characterisation | 45.7 s | 17.7 s, the same results to the bit |
| each arc point given to the loaded circuit by `alter`, without `alterparam` and `reset` | the arc bench on the sample | 154 s (inv_1 and nand2_1 together, of which reset 59 s on nand2_1) | 105 s |
| the characterisation and the arc bench in one make stage, the flip-flops first | `simulate` against the two stages apart | 446 s + 849 s | 940 s |
| the clocking transient at ngspice's default tolerances and gmin, the operating points at the deck's own | sdfxtp_1's characterisation | 493 s | 375 s |
| one session for the disable check at every corner, and a cell's verification record keyed without the timing groups that the check does not read | verification on the sample | 602 s | 496 s |

The run at commit d640c3c took 2655 s, and the run at commit 120e56a, before the arc bench, 1262 s.
