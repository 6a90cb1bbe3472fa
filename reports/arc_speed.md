# Arc bench against one ngspice process a transient

Written from a run of `tests/bench/arc_speed` built from the working tree on 2026-12-20 before commit d640c3c, whose
bench runs combinational arcs as that build did, on an 8-core Xeon host with each command pinned to one processor. Each command was timed as a whole process, three counted runs
after one warm-up, in turn with its pair, and the medians are quoted. The points are each edge of each combinational
arc at the first points of a 7 x 7 grid from 10 ps and 0.5 fF to 1.5 ns and 50 fF, at 85 C and 1.80 V. `session`
runs them through `ArcBench` in one libngspice session that loads the models once, with its own passes. `processes`
renders each point's first-pass deck and runs `ngspice -b` on it, one process a transient.

| cell | points | session transients | session wall (s) | processes transients | processes wall (s) | ratio of walls | ratio a transient |
|---|---|---|---|---|---|---|---|
| inv_1 | 7 | 16 | 4.87 | 14 | 53.6 | 11.0 | 12.6 |
| mux2i_2 | 2 | 35 | 7.83 | 24 | 93.3 | 11.9 | 17.4 |

The session pays the model load, about 3.5 s, once. A process pays it for every transient, about 3.8 s against
0.03 to 0.13 s for the transient itself, so the ratio grows with the number of points. At 3.8 s a transient, the
1,862 transients of inv_1's four corners would take about two hours one process a transient, against 45 s in the
session: an estimate from these figures, not a run.
