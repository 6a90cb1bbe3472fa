# urrail

urrail characterises the rails of sky130_fd_sc_hd cells at corners that the kit's Liberty files do not cover. It extracts each cell from the kit's layout with Magic, with capacitance alone and with resistance. With libngspice it measures leakage in every input and stored state on every pg_pin, the capacitance of every input and three-state output, and the intrinsic decap, ESR and shunt conductance of every pg arc. A transient bench on every combinational and three-state arc gives the delay, transition and internal power tables, and the input edges that move no output give each input's own internal power. It fits each rail quantity piecewise-linearly against supply voltage, and writes Liberty files for the new corners and a plain-text rail table for each cell. decap_8 runs as a decap list of its own through the same benches. The method is described in `doc/method.rst`, and the project's review of its design in `doc/design_review.rst`.

## Set-up and use

On a fresh machine, from the repository's root, as root:

| purpose | command |
|---|---|
| the main job on the default cells and corners, with the arcs of every combinational cell, signed off by `signoff run signoff/library.toml` | `make setup && make -j2` |
| the tests: unit tests, the flow with the arcs of CI's sample, `urrail verify`, signoff's kit timing comparison, the mapping check, the timed paths, OpenSTA's `report_power` against ngspice, OpenSTA on the written libraries and `signoff run` | `make setup && make -j2 test` |

`make setup` installs the Debian packages that the build uses. The tools named below must already be on the machine. `make -j N` runs one process a cell in each stage and fills N cores. The main job took 86 minutes on six cores, and fa_1's and a222oi_1's arcs each take over an hour on one core, so it needs at least that whatever N is (`reports/main_job.md`).

The main job writes the candidate libraries to `build/candidate/`, the comparison libraries to `build/compare/`, the reports to `build/reports/`, and the released libraries and rail tables, holding only the cells that passed every check, to `build/lib/` and `build/rail/`. Before release it runs `signoff run signoff/compare.toml` on the comparison library at `tt_025C_1v80`, which carries timing, and a cell whose delays and transitions there have a median error over 10% against the kit's tables, taken at our tables' entries with the kit's tables interpolated there, is left out of every released corner. A released file that times any cell times every logic cell in it, so a logic cell without arcs (one outside CI's arc sample under `make test`) is left out and named in `build/reports/release.md`. The main job ends with `signoff run signoff/library.toml` over every cell of its list.

## Tools

| tool | use |
|---|---|
| Magic 8.3 | extraction with the kit's magicrc |
| ngspice 45 and its libngspice | every simulation |
| OpenSTA (`sta`) | reads the written libraries in the tests, and times the chains of `urrail paths` |
| Yosys, Icarus Verilog (`iverilog`, `vvp`) | the mapping check on the released libraries, with the kit's functional Verilog models |
| `signoff` | the project's sign-off, `signoff run signoff/urrail.toml`, and the kit timing comparison before release, `signoff run signoff/compare.toml` |
| CMake, g++, Eigen 3.4, OpenSSL, toml++, nlohmann-json, GoogleTest, jemalloc | the build |

The kit is found through `$PDK_ROOT/sky130A`.

urrail is linked with jemalloc, because libngspice loads the kit's model files through many small allocations and glibc's malloc makes each load after the first in a process about three times slower.

`signoff` is a tool that the project needs and does not build. Its run includes the planted faults of `signoff/urrail.toml`, each of which builds urrail afresh in a copy of the project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on `signoff/pending`, the list of what is not met or not built yet, which CI prints.

## Commands

| command | does |
|---|---|
| `urrail cells` | lists the cells of `urrail.toml`, then its decap list |
| `urrail characterise --cell CELL` | measures one cell's leakage, pin capacitance and rail admittance, one process and one ngspice session, into `build/results/CELL/tt.json` |
| `urrail characterise --cell CELL --bench arcs` | runs the transient arc bench on one cell at every corner and at the comparison corner `tt_025C_1v80`, one process and one ngspice session, into `build/results/CELL/arcs.json` |
| `urrail arc-cells` | lists the cells whose arcs are characterised |
| `urrail clocked-cells` | lists the cells with a stored state, which the Makefile starts first |
| `urrail fit --cell CELL` | derives the knots from the stored points again and prints them |
| `urrail write` | writes every candidate file and rail table, and the comparison libraries with their rail tables |
| `urrail verify [--cell CELL]` | checks the written files against the kit and against direct runs, plays each rail table's RC back against a fresh extraction with resistance, holds each three-state disable arc to direct runs, each three-state output's capacitance to the charge of a step on it and each internal power table to direct transients off its grid, and exits 1 on a miss that `signoff/pending` does not list |
| `urrail release` | copies the cells that passed every check, and whose kit timing median in signoff's `build/signoff/compare/models/reference.tt_025C_1v80.csv` is within 10%, into `build/lib/` and `build/rail/`, leaves out a logic cell without timing from a file that times any cell, and writes `build/reports/kit_timing.md` and `build/reports/release.md` |
| `urrail map` | maps `tests/cases/map/small.v` (registers, by `dfflibmap` and abc) and `tests/cases/map/logic.v` (logic, by abc's default script) onto each released library with Yosys, simulates each result beside its RTL, and exits 1 on a miss that `signoff/pending` does not list |
| `urrail paths` | times each chain of `tests/cases/paths/` with OpenSTA on every candidate library and with ngspice on the extracted netlists, before release, writes `build/reports/timed_paths.md` and `build/reports/paths.json`, and exits 1 when a chain's arrival differs by more than 10%, unless the chain's three-state driver is listed as left out (release then leaves it out) |
| `urrail power` | runs OpenSTA's `report_power` on each design of `tests/cases/power/` at every released library, with its input toggling twice a clock period, and ngspice on the same design of extracted netlists over one period, writes `build/reports/power.md` and `build/reports/power.json`, and exits 1 when the internal and switching energy differs from ngspice's by more than 10% at any corner |
| `urrail pending` | fails when a row of `signoff/pending` covers an accuracy check |

Each takes `--config FILE` (default `urrail.toml`), `--arcs all|sample` (default `all`) and `--signoff NAME` (default `urrail`). `all` takes every combinational cell of the list, and `sample` the list's `arc_sample` (mux2i_2, ebufn_4, nand2_1, buf_2 and inv_1), which `make test` uses. NAME is the signoff configuration that signs the release, whose rows `NAME:liberty:CELL/CORNER/present` in `signoff/pending` list a cell left out: `urrail` under `make test` and `library` under `make`. A cell outside the set is written to the candidate files with its leakage, capacitance and rail figures and no timing groups, and is left out of the released files. The flip-flops' sequential arcs are not built yet (`signoff/pending`). The Makefile runs the commands in order, and `make -j` is the only job control.

## Mapping a design onto a released library

A released library maps with Yosys's usual commands. For a top module `top` in `design.v` at `tt_085C_1v80`, put these lines in a script `map.ys`:

```
read_liberty -lib build/lib/sky130_fd_sc_hd__tt_085C_1v80.lib
read_verilog design.v
synth -top top -flatten
dfflibmap -liberty build/lib/sky130_fd_sc_hd__tt_085C_1v80.lib
abc -liberty build/lib/sky130_fd_sc_hd__tt_085C_1v80.lib -liberty_args "-M 0"
opt_clean
select -assert-none t:$*
stat -liberty build/lib/sky130_fd_sc_hd__tt_085C_1v80.lib
write_verilog -noattr top_mapped.v
```

and run `TMPDIR=/tmp TERM=dumb yosys -s map.ys`. abc hangs when `TERM` is unset. `select -assert-none t:$*` stops the script if any cell of the netlist is not a library cell, and `stat -liberty` gives the cell counts and the area. The mapped netlist simulates on the kit's functional models, `libs.ref/sky130_fd_sc_hd/verilog/primitives.v` and `sky130_fd_sc_hd.v`, with `iverilog -DFUNCTIONAL -DUNIT_DELAY=#1`.

abc's default script needs a buffer in the library, and crashes with "ABC failed with status B" without one. Every released library holds buf_2, with its timing, while it passes its checks. `dfflibmap` needs a flip-flop only where the design has registers, and no released library holds one yet (`signoff/pending`). Yosys keeps abc's reading of a library in `$TMPDIR`, named by the library's path, and a library written again at the same path within the same second is mapped by its old functions. `-liberty_args "-M 0"`, abc's default, makes abc read the file itself.

## Committed results

`lib/` holds the released Liberty files of the four corners, with the timing of CI's sample, and the released rail table of inv_1, and `reports/` the kit comparison, the rail playback and the run records, each naming in its first lines the command and commit that made it. Signoff's `rebuilt` check holds `lib/*.lib` to the library just released.
