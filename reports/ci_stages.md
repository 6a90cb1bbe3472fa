# CI stages

From the run `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone at commit 27a4c11, on 2 cores. `.ci/run` runs `make setup` and then `make -j2 test`, which prints each stage's time. The run was green. Signoff's verdict on `signoff/compare.toml` was SIGNOFF PASS, and on `signoff/urrail.toml` SIGNOFF OPEN on the rows of `signoff/pending`.

| stage | time on 2 cores | budget |
|---|---|---|
| install (`make setup`, packages already present) | 2 s | |
| build and unit tests (`make unit`) | 229 s | 6 min |
| extraction of thirteen cells, each with and without resistance | 3 s | 1 min |
| characterisation of thirteen cells: leakage, pin capacitance and the rail sweeps | 446 s | 12 min, with the arcs |
| the arc bench on inv_1, nand2_1, mux2i_2 and ebufn_4 at four corners and at `tt_025C_1v80` (24040 grid transients) | 849 s | |
| writing | 1 s | |
| verification, with thirteen fresh extractions of each kind, their direct runs, the rail playback and the disable check | 602 s | 8 min, with the timed paths |
| signoff's kit timing comparison (`signoff run signoff/compare.toml`) | 14 s | |
| release | 1 s | |
| the mapping check, two runs on four libraries | 2 s | |
| the timed paths, four chains at four corners from both edges | 95 s | |
| OpenSTA and the second simulations on the written libraries (`make readers`) | 17 s | |
| the pending check | 0 s | |
| signoff, of which the ten faults 571 s | 589 s | 35 min |
| whole run | 2850 s | 60 min |

Characterisation with the arcs took 1295 s against its 12 minutes, and verification with the timed paths 697 s against its 8. The reference corner added 90 s to the arc bench. The three arc faults now run their command on a clean copy as well, and the faults took 571 s against 440 s in the run at d640c3c. The whole run ends 12 minutes inside its hour.

The run at commit d640c3c took 2655 s: unit 236 s, characterisation 491 s, arcs 759 s, verification 687 s and signoff 460 s. The run at commit 120e56a, before the arc bench, took 1262 s.
