# Main job

From the run `make -j6` on a fresh clone at commit a76a4f5, pinned to six cores (`taskset -c 2-7`), with make's `SHELL` a wrapper that timed every recipe with `/usr/bin/time`. Commit a76a4f5 differs from 785efbd, which made the results, only in the method manual and the design review. The run began with an empty `build/` and cache, built urrail, extracted the thirteen cells, characterised them, ran the arc bench on every combinational and three-state cell, wrote, verified, compared, ran the timed paths, released, and ended with `signoff run signoff/library.toml`. It took 5182 s and ended with status 0. A CI run on the two other cores, and other work, shared the machine for most of it, so the core-seconds are those of a loaded machine: mux2i_2's arcs took 839 core-seconds here against 710 in the run at b5b2c64.

Each cell's transients are those of the arc bench at the four corners and `tt_025C_1v80`, counting every pass. Core-seconds are user and system time of the cell's own process: the arc bench, the leakage, capacitance and rail benches (characterisation), and `urrail verify --cell`. The kit timing figures are `build/reports/kit_timing.md`'s: the median relative error against the kit's tables at `tt_025C_1v80` over every entry that signoff compared, and the median of each table type. The release is `build/reports/release.md`'s. Signoff's items are those of `signoff run signoff/library.toml` that name the cell.

| cell | arc transients | arcs (core-s) | characterisation (core-s) | verify (core-s) | kit timing median | cell_rise | cell_fall | rise_transition | fall_transition | released | signoff items |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mux2i_2 | 11632 | 839 | 17 | 17 | 9.32% | 11.52% | 5.13% | 16.63% | 8.35% | yes | pass: arcs 155, liberty 12, logic 4 |
| fa_1 | 39931 | 4331 | 22 | 20 | 8.58% | 11.23% | 4.86% | 10.63% | 5.44% | yes | pass: arcs 316, liberty 12, logic 8 |
| inv_1 | 2295 | 32 | 13 | 13 | 9.35% | 25.82% | 3.77% | 12.61% | 3.44% | yes | pass: arcs 48, liberty 12, logic 4 |
| nand2_1 | 4521 | 86 | 14 | 14 | 8.44% | 17.56% | 5.11% | 14.48% | 6.47% | yes | pass: arcs 84, liberty 12, logic 4 |
| lpflow_clkbufkapwr_1 | 1817 | 42 | 13 | 16 | 9.59% | 11.15% | 10.35% | 16.16% | 1.49% | no: kit leakage median 132.9% against G of 50% | open: 4 present items, listed |
| a222oi_1 | 80369 | 4003 | 30 | 36 | 5.07% | 7.43% | 3.73% | 6.08% | 4.44% | no: kit leakage median 74.9% against G of 50% | open: 4 present items, listed |
| ebufn_4 | 6903 | 579 | 27 | 56 | 8.50% | 6.63% | 8.36% | 13.00% | 8.55% | no: timed path nand_b_mux_a1 from a fall at its input misses by +10.0% to +10.1% at 1.62, 1.80 and 1.98 V, since OpenSTA reads ebufn_4 at Z's own capacitance more than its tables' load | open: 4 present items, listed |
| nor2_1 | 4369 | 82 | 12 | 17 | 9.55% | 20.91% | 1.44% | 21.78% | 1.53% | no: kit leakage median 66.0% against G of 50% | open: 4 present items, listed |
| dfxtp_1 | none | none | 89 | 109 | none | none | none | none | none | no: kit leakage median 83.4% against G of 50% | open: 4 present items, listed |
| sdfxtp_1 | none | none | 444 | 492 | none | none | none | none | none | no: kit leakage median 67.7% against G of 50% | open: 4 present items, listed |
| buf_1 | 1817 | 34 | 12 | 17 | 10.08% | 11.26% | 10.68% | 15.86% | 1.61% | no: kit timing median 10.08%, and kit leakage median 132.9% against G of 50% | open: 4 present items, listed |
| buf_2 | 2537 | 61 | 14 | 19 | 7.25% | 3.27% | 9.03% | 9.57% | 3.95% | yes | pass: arcs 48, liberty 12, logic 4 |
| decap_8 | none | none | 13 | 17 | none | none | none | none | none | no: kit leakage median 100.0% against G of 50% | open: 4 present items, listed |

Over the thirteen cells the arc bench ran 156191 transients in 10088 core-seconds, the characterisation took 719 core-seconds and verification 843. fa_1 (39931 transients, 4331 core-seconds) and a222oi_1 (80369 transients, 4003 core-seconds) are the arc bench's long poles, and each ran on one core for 73 and 67 minutes. a222oi_1 simulates nine side states for each of its six inputs at every point, and fa_1's transients cost 108 ms each against a222oi_1's 50 ms.

Signoff's verdict on `signoff/library.toml` was SIGNOFF OPEN: `arcs` passed 651 of 651 items on the five released cells at the four corners, `logic` 24 of 24, and `liberty` 76 of 108, whose 32 failing items are the `present` items of the eight cells left out, each standing on a `library:` row of `signoff/pending` with its error. `signoff run signoff/compare.toml` passed (liberty 42 of 42, reference 1 of 1, arcs 302 of 302, logic 13 of 13). The released libraries hold mux2i_2, fa_1, inv_1, nand2_1 and buf_2. The timed paths gave the figures of `reports/timed_paths.md` to the digit, and ebufn_4 is left out of the main job's files as of CI's.

The main job's run at commit b5b2c64 was stopped after 106 minutes: fa_1's arc bench had stored 1020 results in about 100 minutes, about six seconds each, all in the largest-load search, which loaded a circuit again for nearly every run (review row 67). Commit 785efbd takes the arcs circuit by circuit, and fa_1's whole bench then took 73 minutes. The run at commit 2e706d4, stopped by a restart of the machine, had given mux2i_2 and a222oi_1 the same transients, 11632 and 80369.

## Run with the internal power

From the run `make -j6` on a fresh clone at commit 74887b0, pinned to six cores (`taskset -c 2-7`), with a CI run on the other two cores for part of it. Its arc bench took every cell's arcs and inputs' own edges in about 60 minutes, a222oi_1's the last, and its verification then failed fa_1's energy check (review row 71). The clone was brought to commit 62c4b51, which holds the fix, and `make -j6` run again there, which took the arc bench's results from the cache and took 467 s for the rest. The ends of each run's stages were not timed apart, so this run gives no core-seconds a cell.

| cell | arc transients | inputs' own edges in them | internal energy, worst ratio | hand calculation at 1.80 V | released |
|---|---|---|---|---|---|
| mux2i_2 | 11872 | 240 | 0.29 | -0.33% | yes |
| fa_1 | 39931 | none | 0.16 | +0.13% | yes |
| inv_1 | 2295 | none | 0.02 | -0.04% | yes |
| nand2_1 | 4601 | 80 | 0.03 | -0.02% | yes |
| lpflow_clkbufkapwr_1 | 1817 | none | 0.07 (KAPWR) | -0.00% | no, kit leakage |
| a222oi_1 | 85973 | 5604 | 0.06 | +0.09% | no, kit leakage |
| ebufn_4 | 6943 | 40 | 0.16 | -0.02% | no, timed path |
| nor2_1 | 4449 | 80 | 0.02 | -0.02% | no, kit leakage |
| buf_1 | 1817 | none | 0.07 | -0.00% | no, kit timing and leakage |
| buf_2 | 2537 | none | 0.09 | +0.03% | yes |

The flip-flops and decap_8 have no arcs. `signoff run signoff/library.toml` gave SIGNOFF OPEN: `arcs` passed 695 of 695 items on the five released cells at the four corners, their energy items among them, `logic` 24 of 24, and `liberty` 76 of 108, whose 32 failing items are the listed `present` items of the eight cells left out. `signoff run signoff/compare.toml` passed (arcs 327 of 327). `urrail power` gave -0.3% to -0.4% at the four corners, as under `make test`, and the timed paths the figures of `reports/timed_paths.md`.
