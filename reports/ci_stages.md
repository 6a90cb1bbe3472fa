# CI stages

From the run `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone at commit 120e56a, on 2 cores. `.ci/run` runs `make setup` and then `make -j2 test`, which prints each stage's time. The run was green, and signoff's verdict was SIGNOFF OPEN on the rows of `signoff/pending`.

| stage | time on 2 cores | budget |
|---|---|---|
| install (`make setup`, packages already present) | 3 s | |
| build and unit tests (`make unit`), of which ctest 94 s | 167 s | 6 min |
| extraction of thirteen cells, each with and without resistance | 2 s | 1 min |
| characterisation of thirteen cells: leakage, pin capacitance and the rail sweeps | 441 s | 12 min |
| writing | 1 s | |
| verification, with thirteen fresh extractions of each kind, their direct runs and the rail playback | 504 s | 8 min |
| release | 0 s | |
| the mapping check, two runs on four libraries | 3 s | |
| OpenSTA on the written libraries (`make readers`) | 2 s | |
| the pending check | 1 s | |
| signoff, of which the seven faults 121 s | 138 s | 35 min |
| whole run | 1262 s | 60 min |

sdfxtp_1 takes most of characterisation and verification, with 544 clocked states, 512 input sweeps and 288 rail sweeps in characterisation. Verification runs one process a cell on two cores, and sdfxtp_1's process is the last to end.
