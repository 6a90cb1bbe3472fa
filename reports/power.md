# Power

Written by `urrail --config urrail.toml power at commit 8c7b1931bffe`. OpenSTA's `report_power` gives the internal and switching power of each design of `tests/cases/power/power.toml` on the released library of each corner in `build/lib`, with `set_power_activity` toggling the design's input twice a clock period. ngspice simulates the same design of extracted netlists over one period, in which the input rises and falls half a period later, each with the design's input transition. ngspice's energy is each supply's level times its current integrated over the period, less the current at the last sample before the rise held over the period. OpenSTA's energy is its internal and switching power times the period. The error is OpenSTA's energy less ngspice's over ngspice's, and a run passes when it is within 10%. The period doubles until every node settles in each half, and OpenSTA is given the period that ngspice took. A pin tied to a constant is given no activity at its level, since OpenSTA would give it the default activity of an input. OpenSTA's output and the deck of each run are kept in `build/runs/power/DESIGN/CORNER`.

| design | corner | period (ns) | ngspice (fJ) | OpenSTA internal (fJ) | OpenSTA switching (fJ) | OpenSTA sum (fJ) | error | verdict |
|---|---|---|---|---|---|---|---|---|
| small | tt_085C_1v44 | 10 | 104.14 | 49.05 | 54.71 | 103.76 | -0.4% | pass |
| small | tt_085C_1v62 | 10 | 132.69 | 62.23 | 69.98 | 132.21 | -0.4% | pass |
| small | tt_085C_1v80 | 10 | 164.95 | 77.33 | 87.13 | 164.47 | -0.3% | pass |
| small | tt_085C_1v98 | 10 | 201.38 | 94.61 | 106.19 | 200.79 | -0.3% | pass |

Design `small` is `tests/cases/power/small.v` with input in1, input transition 100 ps and period 10 ns, and its outputs are loaded with 10 fF on out1 and 5 fF on out2.
