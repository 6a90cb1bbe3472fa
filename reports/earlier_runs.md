# Earlier runs

Records of runs before the flip-flops and buffers joined the flow, moved here from the method manual. Each was `taskset -c 0,1 bash .ci/run` on a fresh clone with an empty HOME and `CI=true`, unless its row says otherwise. None of them was run again for this record.

## Stage times on 2 cores

| commit | whole run | unit stage | characterisation | verification | faults | what changed |
|---|---|---|---|---|---|---|
| 91a0050 | 1328 s | | 184 s | 133 s | 654 s | ngspice still ran two device threads |
| e67e64e | | 355 s | | | | test code built with optimisation |
| b6494cb | 626 s | | 72 s | 59 s | | before the rail benches |
| 27a861e | 738 s | 296 s | 130 s | 134 s | 150 s | rail benches and playback |
| 54a6c81 | 740 s | 262 s | 145 s | 135 s | 169 s | nine cells, decap list |

The rail sweeps and the playback add a second model load to every characterise and verify process, which took 12 to 15 s against 5 s for the first in a run of the ngspice program. The fall from 91a0050 came with `num_threads=1` in the session, after which two processes on two cores no longer shared four threads.

## The flip-flops on branch `flops`

The run of the branch `flops` at dc6e6f8 added dfxtp_1 and sdfxtp_1 to the cell lists while the library figure was still a gate. Characterisation took 389 s and verification 353 s on 2 cores. sdfxtp_1 took most of both, with 544 clocked states and 512 input sweeps on 128 clockings in characterisation and 576 clocked states in verification, about 0.45 s a clocked state on an idle core. Its kit figures were those of the flow now: dfxtp_1 83.4% and sdfxtp_1 67.7% at `tt_025C_1v80`, every state n-well. The library figure over ten cells was 55.3% against G of 50%, so verify failed and the flip-flops were left out of the flow until the gate was dropped.

## OpenSTA on the always-on buffer

From `build/tests/readers/opensta_leakage.txt` of the run at d68290a. OpenSTA 3.1.0 leaves the `backup_power` group of lpflow_clkbufkapwr_1 out of `report_power`, and its VPWR group is 0 because VPWR reaches no device of the cell.

| corner | states | OpenSTA | sum of the groups |
|---|---|---|---|
| tt_085C_1v44 | !A, A | 0 W | 5.900 pW |
| tt_085C_1v62 | !A, A | 0 W | 8.019 pW |
| tt_085C_1v80 | !A, A | 0 W | 11.887 pW |
| tt_085C_1v98 | !A, A | 0 W | 20.098 pW |
