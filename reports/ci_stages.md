# CI stages

From the run `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone at commit d640c3c, on 2 cores. `.ci/run` runs `make setup` and then `make -j2 test`, which prints each stage's time. The run was green, and signoff's verdict was SIGNOFF OPEN on the rows of `signoff/pending`.

| stage | time on 2 cores | budget |
|---|---|---|
| install (`make setup`, packages already present) | 3 s | |
| build and unit tests (`make unit`) | 236 s | 6 min |
| extraction of thirteen cells, each with and without resistance | 3 s | 1 min |
| characterisation of thirteen cells: leakage, pin capacitance and the rail sweeps | 491 s | 12 min, with the arcs |
| the arc bench on inv_1, nand2_1, mux2i_2 and ebufn_4 at four corners (20173 transients) | 759 s | |
| writing | 1 s | |
| verification, with thirteen fresh extractions of each kind, their direct runs, the rail playback and the disable check | 687 s | 8 min |
| release | 1 s | |
| the mapping check, two runs on four libraries | 2 s | |
| OpenSTA and the second simulations on the written libraries (`make readers`) | 12 s | |
| the pending check | 0 s | |
| signoff, of which the ten faults 440 s | 460 s | 35 min |
| whole run | 2655 s | 60 min |

Characterisation with the arcs took 1250 s against its 12 minutes, and verification 687 s against its 8: the arc bench's mux2i_2 (9168 transients) and ebufn_4 (5560) run one on each core, and sdfxtp_1's verification is the last process of its stage. The whole run ends 15 minutes inside its hour.

The run at commit 120e56a, before the arc bench, took 1262 s: unit 167 s, characterisation 441 s, verification 504 s and signoff 138 s, of which its seven faults 121 s.
