# Timed paths

Written by `urrail --config urrail.toml --signoff urrail paths at commit b5b2c64595dc`. OpenSTA times each chain of `tests/cases/paths/paths.toml` on the released Liberty file of each corner, and ngspice simulates the same chain of extracted netlists with the same input transition and load. A point's arrival is taken from the input's crossing, and its error is OpenSTA's arrival less ngspice's over ngspice's. A run passes when the error at the chain's end is within 10%. OpenSTA's output and the deck of each run are kept in `build/runs/paths/PATH/CORNER`.

| path | corner | input | OpenSTA (ps) | ngspice (ps) | error | verdict |
|---|---|---|---|---|---|---|
| nand_a_mux_a0 | tt_085C_1v44 | rise | 635.3 | 624.7 | +1.7% | pass |
| nand_a_mux_a0 | tt_085C_1v44 | fall | 720.9 | 670.3 | +7.6% | pass |
| nand_a_mux_a0 | tt_085C_1v62 | rise | 496.5 | 480.2 | +3.4% | pass |
| nand_a_mux_a0 | tt_085C_1v62 | fall | 554.9 | 513.6 | +8.0% | pass |
| nand_a_mux_a0 | tt_085C_1v80 | rise | 415.7 | 395.9 | +5.0% | pass |
| nand_a_mux_a0 | tt_085C_1v80 | fall | 457.4 | 422.7 | +8.2% | pass |
| nand_a_mux_a0 | tt_085C_1v98 | rise | 363.9 | 342.6 | +6.2% | pass |
| nand_a_mux_a0 | tt_085C_1v98 | fall | 396.0 | 365.4 | +8.4% | pass |
| nand_b_mux_a1 | tt_085C_1v44 | rise | 873.5 | 855.0 | +2.2% | pass |
| nand_b_mux_a1 | tt_085C_1v44 | fall | 874.4 | 797.8 | +9.6% | pass |
| nand_b_mux_a1 | tt_085C_1v62 | rise | 681.2 | 660.7 | +3.1% | pass |
| nand_b_mux_a1 | tt_085C_1v62 | fall | 682.5 | 620.4 | +10.0% | miss |
| nand_b_mux_a1 | tt_085C_1v80 | rise | 566.8 | 545.5 | +3.9% | pass |
| nand_b_mux_a1 | tt_085C_1v80 | fall | 568.7 | 516.6 | +10.1% | miss |
| nand_b_mux_a1 | tt_085C_1v98 | rise | 493.2 | 471.1 | +4.7% | pass |
| nand_b_mux_a1 | tt_085C_1v98 | fall | 495.3 | 449.8 | +10.1% | miss |
| mux_select | tt_085C_1v44 | rise | 940.1 | 924.1 | +1.7% | pass |
| mux_select | tt_085C_1v44 | fall | 1255.3 | 1205.7 | +4.1% | pass |
| mux_select | tt_085C_1v62 | rise | 739.7 | 720.6 | +2.7% | pass |
| mux_select | tt_085C_1v62 | fall | 981.1 | 937.6 | +4.6% | pass |
| mux_select | tt_085C_1v80 | rise | 615.0 | 594.7 | +3.4% | pass |
| mux_select | tt_085C_1v80 | fall | 813.1 | 775.5 | +4.9% | pass |
| mux_select | tt_085C_1v98 | rise | 531.7 | 511.0 | +4.1% | pass |
| mux_select | tt_085C_1v98 | fall | 701.6 | 668.2 | +5.0% | pass |
| no_driver_cap | tt_085C_1v44 | rise | 497.5 | 516.6 | -3.7% | pass |
| no_driver_cap | tt_085C_1v44 | fall | 580.5 | 560.0 | +3.7% | pass |
| no_driver_cap | tt_085C_1v62 | rise | 392.9 | 403.1 | -2.5% | pass |
| no_driver_cap | tt_085C_1v62 | fall | 450.8 | 430.8 | +4.6% | pass |
| no_driver_cap | tt_085C_1v80 | rise | 330.5 | 335.6 | -1.5% | pass |
| no_driver_cap | tt_085C_1v80 | fall | 374.2 | 355.7 | +5.2% | pass |
| no_driver_cap | tt_085C_1v98 | rise | 290.0 | 291.7 | -0.6% | pass |
| no_driver_cap | tt_085C_1v98 | fall | 325.6 | 308.1 | +5.7% | pass |

## nand_a_mux_a0 at tt_085C_1v44

Netlist `tests/cases/paths/nand_a_mux_a0.v`, input transition 30 ps, load 3 fF.

| input | pin | edge | OpenSTA (ps) | ngspice (ps) | error | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|
| rise | chain_in | rise | 0.0 | 0.0 | none | 30.0 | 30.0 |
| rise | u1/A | rise | 0.0 | 0.0 | none | 30.0 | 30.0 |
| rise | u1/Y | fall | 37.5 | 34.7 | +7.9% | 24.8 | 21.9 |
| rise | u2/A | fall | 37.5 | 34.7 | +7.9% | 24.8 | 21.9 |
| rise | u2/Y | rise | 131.3 | 126.2 | +4.0% | 98.2 | 92.5 |
| rise | u3/A0 | rise | 131.3 | 126.2 | +4.0% | 98.2 | 92.5 |
| rise | u3/Y | fall | 226.6 | 211.7 | +7.1% | 54.9 | 73.5 |
| rise | u4/A | fall | 226.6 | 211.7 | +7.1% | 54.9 | 73.5 |
| rise | u4/Y | rise | 304.1 | 309.6 | -1.8% | 58.5 | 64.5 |
| rise | u5/A | rise | 304.1 | 309.6 | -1.8% | 58.5 | 64.5 |
| rise | u5/Y | fall | 376.8 | 384.8 | -2.1% | 52.9 | 54.2 |
| rise | u6/A | fall | 376.8 | 384.8 | -2.1% | 52.9 | 54.2 |
| rise | u6/Z | fall | 635.3 | 624.7 | +1.7% | 74.7 | 50.0 |
| rise | chain_out | fall | 635.3 | 624.7 | +1.7% | 74.7 | 50.0 |
| fall | chain_in | fall | 0.0 | 0.0 | none | 30.0 | 30.0 |
| fall | u1/A | fall | 0.0 | 0.0 | none | 30.0 | 30.0 |
| fall | u1/Y | rise | 65.7 | 62.1 | +5.9% | 58.4 | 52.3 |
| fall | u2/A | rise | 65.7 | 62.1 | +5.9% | 58.4 | 52.3 |
| fall | u2/Y | fall | 157.3 | 151.4 | +3.9% | 77.1 | 72.1 |
| fall | u3/A0 | fall | 157.3 | 151.4 | +3.9% | 77.1 | 72.1 |
| fall | u3/Y | rise | 329.8 | 330.5 | -0.2% | 146.4 | 150.6 |
| fall | u4/A | rise | 329.8 | 330.5 | -0.2% | 146.4 | 150.6 |
| fall | u4/Y | fall | 409.7 | 405.1 | +1.1% | 43.8 | 46.3 |
| fall | u5/A | fall | 409.7 | 405.1 | +1.1% | 43.8 | 46.3 |
| fall | u5/Y | rise | 489.1 | 485.4 | +0.8% | 66.3 | 63.8 |
| fall | u6/A | rise | 489.1 | 485.4 | +0.8% | 66.3 | 63.8 |
| fall | u6/Z | rise | 720.9 | 670.3 | +7.6% | 143.1 | 70.8 |
| fall | chain_out | rise | 720.9 | 670.3 | +7.6% | 143.1 | 70.8 |

- rise at the input: chain-end error +1.7% against the bound of 10%, pass
- fall at the input: chain-end error +7.6% against the bound of 10%, pass

## nand_a_mux_a0 at tt_085C_1v62

Netlist `tests/cases/paths/nand_a_mux_a0.v`, input transition 30 ps, load 3 fF.

| input | pin | edge | OpenSTA (ps) | ngspice (ps) | error | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|
| rise | chain_in | rise | 0.0 | 0.0 | none | 30.0 | 30.0 |
| rise | u1/A | rise | 0.0 | 0.0 | none | 30.0 | 30.0 |
| rise | u1/Y | fall | 32.5 | 30.1 | +7.9% | 21.5 | 19.2 |
| rise | u2/A | fall | 32.5 | 30.1 | +7.9% | 21.5 | 19.2 |
| rise | u2/Y | rise | 106.6 | 101.5 | +5.0% | 78.0 | 74.4 |
| rise | u3/A0 | rise | 106.6 | 101.5 | +5.0% | 78.0 | 74.4 |
| rise | u3/Y | fall | 180.8 | 166.3 | +8.7% | 46.7 | 60.5 |
| rise | u4/A | fall | 180.8 | 166.3 | +8.7% | 46.7 | 60.5 |
| rise | u4/Y | rise | 241.5 | 240.6 | +0.4% | 46.4 | 52.3 |
| rise | u5/A | rise | 241.5 | 240.6 | +0.4% | 46.4 | 52.3 |
| rise | u5/Y | fall | 298.2 | 298.7 | -0.2% | 43.6 | 44.9 |
| rise | u6/A | fall | 298.2 | 298.7 | -0.2% | 43.6 | 44.9 |
| rise | u6/Z | fall | 496.5 | 480.2 | +3.4% | 60.5 | 40.1 |
| rise | chain_out | fall | 496.5 | 480.2 | +3.4% | 60.5 | 40.1 |
| fall | chain_in | fall | 0.0 | 0.0 | none | 30.0 | 30.0 |
| fall | u1/A | fall | 0.0 | 0.0 | none | 30.0 | 30.0 |
| fall | u1/Y | rise | 53.4 | 50.4 | +6.0% | 46.3 | 41.7 |
| fall | u2/A | rise | 53.4 | 50.4 | +6.0% | 46.3 | 41.7 |
| fall | u2/Y | fall | 125.8 | 120.2 | +4.6% | 63.6 | 59.5 |
| fall | u3/A0 | fall | 125.8 | 120.2 | +4.6% | 63.6 | 59.5 |
| fall | u3/Y | rise | 256.3 | 256.0 | +0.1% | 114.7 | 119.2 |
| fall | u4/A | rise | 256.3 | 256.0 | +0.1% | 114.7 | 119.2 |
| fall | u4/Y | fall | 314.3 | 309.5 | +1.6% | 37.3 | 38.3 |
| fall | u5/A | fall | 314.3 | 309.5 | +1.6% | 37.3 | 38.3 |
| fall | u5/Y | rise | 376.5 | 371.4 | +1.4% | 52.5 | 51.0 |
| fall | u6/A | rise | 376.5 | 371.4 | +1.4% | 52.5 | 51.0 |
| fall | u6/Z | rise | 554.9 | 513.6 | +8.0% | 110.6 | 55.7 |
| fall | chain_out | rise | 554.9 | 513.6 | +8.0% | 110.6 | 55.7 |

- rise at the input: chain-end error +3.4% against the bound of 10%, pass
- fall at the input: chain-end error +8.0% against the bound of 10%, pass

## nand_a_mux_a0 at tt_085C_1v80

Netlist `tests/cases/paths/nand_a_mux_a0.v`, input transition 30 ps, load 3 fF.

| input | pin | edge | OpenSTA (ps) | ngspice (ps) | error | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|
| rise | chain_in | rise | 0.0 | 0.0 | none | 30.0 | 30.0 |
| rise | u1/A | rise | 0.0 | 0.0 | none | 30.0 | 30.0 |
| rise | u1/Y | fall | 29.0 | 27.0 | +7.4% | 19.8 | 18.0 |
| rise | u2/A | fall | 29.0 | 27.0 | +7.4% | 19.8 | 18.0 |
| rise | u2/Y | rise | 91.8 | 86.8 | +5.8% | 66.7 | 64.4 |
| rise | u3/A0 | rise | 91.8 | 86.8 | +5.8% | 66.7 | 64.4 |
| rise | u3/Y | fall | 153.2 | 139.7 | +9.6% | 42.3 | 52.7 |
| rise | u4/A | fall | 153.2 | 139.7 | +9.6% | 42.3 | 52.7 |
| rise | u4/Y | rise | 204.2 | 199.9 | +2.1% | 40.3 | 45.2 |
| rise | u5/A | rise | 204.2 | 199.9 | +2.1% | 40.3 | 45.2 |
| rise | u5/Y | fall | 251.7 | 248.0 | +1.5% | 38.6 | 39.3 |
| rise | u6/A | fall | 251.7 | 248.0 | +1.5% | 38.6 | 39.3 |
| rise | u6/Z | fall | 415.7 | 395.9 | +5.0% | 52.3 | 34.3 |
| rise | chain_out | fall | 415.7 | 395.9 | +5.0% | 52.3 | 34.3 |
| fall | chain_in | fall | 0.0 | 0.0 | none | 30.0 | 30.0 |
| fall | u1/A | fall | 0.0 | 0.0 | none | 30.0 | 30.0 |
| fall | u1/Y | rise | 46.0 | 43.4 | +6.1% | 39.8 | 35.9 |
| fall | u2/A | rise | 46.0 | 43.4 | +6.1% | 39.8 | 35.9 |
| fall | u2/Y | fall | 107.1 | 101.8 | +5.3% | 55.8 | 52.0 |
| fall | u3/A0 | fall | 107.1 | 101.8 | +5.3% | 55.8 | 52.0 |
| fall | u3/Y | rise | 213.4 | 212.5 | +0.5% | 96.9 | 101.5 |
| fall | u4/A | rise | 213.4 | 212.5 | +0.5% | 96.9 | 101.5 |
| fall | u4/Y | fall | 258.2 | 254.1 | +1.6% | 33.0 | 33.8 |
| fall | u5/A | fall | 258.2 | 254.1 | +1.6% | 33.0 | 33.8 |
| fall | u5/Y | rise | 310.2 | 305.3 | +1.6% | 44.9 | 43.8 |
| fall | u6/A | rise | 310.2 | 305.3 | +1.6% | 44.9 | 43.8 |
| fall | u6/Z | rise | 457.4 | 422.7 | +8.2% | 92.0 | 47.2 |
| fall | chain_out | rise | 457.4 | 422.7 | +8.2% | 92.0 | 47.2 |

- rise at the input: chain-end error +5.0% against the bound of 10%, pass
- fall at the input: chain-end error +8.2% against the bound of 10%, pass

## nand_a_mux_a0 at tt_085C_1v98

Netlist `tests/cases/paths/nand_a_mux_a0.v`, input transition 30 ps, load 3 fF.

| input | pin | edge | OpenSTA (ps) | ngspice (ps) | error | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|
| rise | chain_in | rise | 0.0 | 0.0 | none | 30.0 | 30.0 |
| rise | u1/A | rise | 0.0 | 0.0 | none | 30.0 | 30.0 |
| rise | u1/Y | fall | 26.3 | 24.6 | +6.7% | 18.8 | 17.4 |
| rise | u2/A | fall | 26.3 | 24.6 | +6.7% | 18.8 | 17.4 |
| rise | u2/Y | rise | 82.3 | 77.2 | +6.5% | 60.1 | 58.6 |
| rise | u3/A0 | rise | 82.3 | 77.2 | +6.5% | 60.1 | 58.6 |
| rise | u3/Y | fall | 135.8 | 122.8 | +10.6% | 38.7 | 47.7 |
| rise | u4/A | fall | 135.8 | 122.8 | +10.6% | 38.7 | 47.7 |
| rise | u4/Y | rise | 180.4 | 174.0 | +3.7% | 36.8 | 40.8 |
| rise | u5/A | rise | 180.4 | 174.0 | +3.7% | 36.8 | 40.8 |
| rise | u5/Y | fall | 222.1 | 215.6 | +3.0% | 35.2 | 35.7 |
| rise | u6/A | fall | 222.1 | 215.6 | +3.0% | 35.2 | 35.7 |
| rise | u6/Z | fall | 363.9 | 342.6 | +6.2% | 46.9 | 30.6 |
| rise | chain_out | fall | 363.9 | 342.6 | +6.2% | 46.9 | 30.6 |
| fall | chain_in | fall | 0.0 | 0.0 | none | 30.0 | 30.0 |
| fall | u1/A | fall | 0.0 | 0.0 | none | 30.0 | 30.0 |
| fall | u1/Y | rise | 41.3 | 38.8 | +6.3% | 36.1 | 32.4 |
| fall | u2/A | rise | 41.3 | 38.8 | +6.3% | 36.1 | 32.4 |
| fall | u2/Y | fall | 95.2 | 89.9 | +5.8% | 50.8 | 47.1 |
| fall | u3/A0 | fall | 95.2 | 89.9 | +5.8% | 50.8 | 47.1 |
| fall | u3/Y | rise | 186.4 | 184.8 | +0.9% | 86.2 | 91.0 |
| fall | u4/A | rise | 186.4 | 184.8 | +0.9% | 86.2 | 91.0 |
| fall | u4/Y | fall | 223.1 | 219.1 | +1.8% | 30.3 | 31.0 |
| fall | u5/A | fall | 223.1 | 219.1 | +1.8% | 30.3 | 31.0 |
| fall | u5/Y | rise | 268.8 | 263.6 | +2.0% | 40.5 | 39.6 |
| fall | u6/A | rise | 268.8 | 263.6 | +2.0% | 40.5 | 39.6 |
| fall | u6/Z | rise | 396.0 | 365.4 | +8.4% | 80.8 | 42.2 |
| fall | chain_out | rise | 396.0 | 365.4 | +8.4% | 80.8 | 42.2 |

- rise at the input: chain-end error +6.2% against the bound of 10%, pass
- fall at the input: chain-end error +8.4% against the bound of 10%, pass

## nand_b_mux_a1 at tt_085C_1v44

Netlist `tests/cases/paths/nand_b_mux_a1.v`, input transition 120 ps, load 10 fF.

| input | pin | edge | OpenSTA (ps) | ngspice (ps) | error | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|
| rise | chain_in | rise | 0.0 | 0.0 | none | 120.0 | 120.0 |
| rise | u1/B | rise | 0.0 | 0.0 | none | 120.0 | 120.0 |
| rise | u1/Y | fall | 99.7 | 95.5 | +4.4% | 53.3 | 49.5 |
| rise | u2/A | fall | 99.7 | 95.5 | +4.4% | 53.3 | 49.5 |
| rise | u2/Y | rise | 200.3 | 197.3 | +1.5% | 91.3 | 86.6 |
| rise | u3/A1 | rise | 200.3 | 197.3 | +1.5% | 91.3 | 86.6 |
| rise | u3/Y | fall | 295.1 | 297.2 | -0.7% | 56.4 | 62.7 |
| rise | u4/A | fall | 295.1 | 297.2 | -0.7% | 56.4 | 62.7 |
| rise | u4/Z | fall | 553.5 | 533.3 | +3.8% | 73.0 | 47.4 |
| rise | u5/A | fall | 553.5 | 533.3 | +3.8% | 73.0 | 47.4 |
| rise | u5/Y | rise | 639.4 | 608.0 | +5.2% | 59.1 | 60.1 |
| rise | u6/B | rise | 639.4 | 608.0 | +5.2% | 59.1 | 60.1 |
| rise | u6/Y | fall | 716.7 | 686.6 | +4.4% | 50.1 | 49.0 |
| rise | u7/A | fall | 716.7 | 686.6 | +4.4% | 50.1 | 49.0 |
| rise | u7/Y | rise | 873.5 | 855.0 | +2.2% | 172.2 | 175.3 |
| rise | chain_out | rise | 873.5 | 855.0 | +2.2% | 172.2 | 175.3 |
| fall | chain_in | fall | 0.0 | 0.0 | none | 120.0 | 120.0 |
| fall | u1/B | fall | 0.0 | 0.0 | none | 120.0 | 120.0 |
| fall | u1/Y | rise | 126.3 | 123.5 | +2.3% | 73.9 | 70.4 |
| fall | u2/A | rise | 126.3 | 123.5 | +2.3% | 73.9 | 70.4 |
| fall | u2/Y | fall | 193.6 | 187.9 | +3.0% | 41.8 | 43.3 |
| fall | u3/A1 | fall | 193.6 | 187.9 | +3.0% | 41.8 | 43.3 |
| fall | u3/Y | rise | 353.7 | 316.1 | +11.9% | 147.8 | 177.0 |
| fall | u4/A | rise | 353.7 | 316.1 | +11.9% | 147.8 | 177.0 |
| fall | u4/Z | rise | 617.1 | 557.5 | +10.7% | 137.9 | 67.3 |
| fall | u5/A | rise | 617.1 | 557.5 | +10.7% | 137.9 | 67.3 |
| fall | u5/Y | fall | 693.9 | 612.0 | +13.4% | 41.7 | 34.5 |
| fall | u6/B | fall | 693.9 | 612.0 | +13.4% | 41.7 | 34.5 |
| fall | u6/Y | rise | 781.5 | 697.8 | +12.0% | 72.5 | 69.3 |
| fall | u7/A | rise | 781.5 | 697.8 | +12.0% | 72.5 | 69.3 |
| fall | u7/Y | fall | 874.4 | 797.8 | +9.6% | 73.4 | 80.6 |
| fall | chain_out | fall | 874.4 | 797.8 | +9.6% | 73.4 | 80.6 |

- rise at the input: chain-end error +2.2% against the bound of 10%, pass
- fall at the input: chain-end error +9.6% against the bound of 10%, pass

## nand_b_mux_a1 at tt_085C_1v62

Netlist `tests/cases/paths/nand_b_mux_a1.v`, input transition 120 ps, load 10 fF.

| input | pin | edge | OpenSTA (ps) | ngspice (ps) | error | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|
| rise | chain_in | rise | 0.0 | 0.0 | none | 120.0 | 120.0 |
| rise | u1/B | rise | 0.0 | 0.0 | none | 120.0 | 120.0 |
| rise | u1/Y | fall | 81.1 | 77.4 | +4.8% | 47.6 | 45.4 |
| rise | u2/A | fall | 81.1 | 77.4 | +4.8% | 47.6 | 45.4 |
| rise | u2/Y | rise | 161.2 | 157.5 | +2.4% | 72.7 | 70.2 |
| rise | u3/A1 | rise | 161.2 | 157.5 | +2.4% | 72.7 | 70.2 |
| rise | u3/Y | fall | 235.3 | 235.2 | +0.0% | 48.1 | 52.3 |
| rise | u4/A | fall | 235.3 | 235.2 | +0.0% | 48.1 | 52.3 |
| rise | u4/Z | fall | 434.3 | 413.7 | +5.0% | 59.3 | 38.2 |
| rise | u5/A | fall | 434.3 | 413.7 | +5.0% | 59.3 | 38.2 |
| rise | u5/Y | rise | 500.2 | 470.7 | +6.3% | 46.7 | 48.3 |
| rise | u6/B | rise | 500.2 | 470.7 | +6.3% | 46.7 | 48.3 |
| rise | u6/Y | fall | 560.1 | 530.9 | +5.5% | 41.3 | 40.6 |
| rise | u7/A | fall | 560.1 | 530.9 | +5.5% | 41.3 | 40.6 |
| rise | u7/Y | rise | 681.2 | 660.7 | +3.1% | 134.3 | 136.9 |
| rise | chain_out | rise | 681.2 | 660.7 | +3.1% | 134.3 | 136.9 |
| fall | chain_in | fall | 0.0 | 0.0 | none | 120.0 | 120.0 |
| fall | u1/B | fall | 0.0 | 0.0 | none | 120.0 | 120.0 |
| fall | u1/Y | rise | 107.5 | 105.4 | +1.9% | 63.6 | 61.6 |
| fall | u2/A | rise | 107.5 | 105.4 | +1.9% | 63.6 | 61.6 |
| fall | u2/Y | fall | 162.0 | 155.2 | +4.4% | 36.4 | 36.4 |
| fall | u3/A1 | fall | 162.0 | 155.2 | +4.4% | 36.4 | 36.4 |
| fall | u3/Y | rise | 283.7 | 251.5 | +12.8% | 115.5 | 140.5 |
| fall | u4/A | rise | 283.7 | 251.5 | +12.8% | 115.5 | 140.5 |
| fall | u4/Z | rise | 484.0 | 432.9 | +11.8% | 107.0 | 54.3 |
| fall | u5/A | rise | 484.0 | 432.9 | +11.8% | 107.0 | 54.3 |
| fall | u5/Y | fall | 539.5 | 474.0 | +13.8% | 35.3 | 28.7 |
| fall | u6/B | fall | 539.5 | 474.0 | +13.8% | 35.3 | 28.7 |
| fall | u6/Y | rise | 608.4 | 541.0 | +12.5% | 58.1 | 56.1 |
| fall | u7/A | rise | 608.4 | 541.0 | +12.5% | 58.1 | 56.1 |
| fall | u7/Y | fall | 682.5 | 620.4 | +10.0% | 61.2 | 66.9 |
| fall | chain_out | fall | 682.5 | 620.4 | +10.0% | 61.2 | 66.9 |

- rise at the input: chain-end error +3.1% against the bound of 10%, pass
- fall at the input: chain-end error +10.0% against the bound of 10%, miss

## nand_b_mux_a1 at tt_085C_1v80

Netlist `tests/cases/paths/nand_b_mux_a1.v`, input transition 120 ps, load 10 fF.

| input | pin | edge | OpenSTA (ps) | ngspice (ps) | error | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|
| rise | chain_in | rise | 0.0 | 0.0 | none | 120.0 | 120.0 |
| rise | u1/B | rise | 0.0 | 0.0 | none | 120.0 | 120.0 |
| rise | u1/Y | fall | 67.3 | 64.0 | +5.3% | 45.0 | 43.4 |
| rise | u2/A | fall | 67.3 | 64.0 | +5.3% | 45.0 | 43.4 |
| rise | u2/Y | rise | 135.7 | 131.5 | +3.2% | 62.4 | 61.2 |
| rise | u3/A1 | rise | 135.7 | 131.5 | +3.2% | 62.4 | 61.2 |
| rise | u3/Y | fall | 197.4 | 196.3 | +0.6% | 43.1 | 46.2 |
| rise | u4/A | fall | 197.4 | 196.3 | +0.6% | 43.1 | 46.2 |
| rise | u4/Z | fall | 361.8 | 341.7 | +5.9% | 51.2 | 32.8 |
| rise | u5/A | fall | 361.8 | 341.7 | +5.9% | 51.2 | 32.8 |
| rise | u5/Y | rise | 416.1 | 388.5 | +7.1% | 40.2 | 41.6 |
| rise | u6/B | rise | 416.1 | 388.5 | +7.1% | 40.2 | 41.6 |
| rise | u6/Y | fall | 465.9 | 437.9 | +6.4% | 36.3 | 35.5 |
| rise | u7/A | fall | 465.9 | 437.9 | +6.4% | 36.3 | 35.5 |
| rise | u7/Y | rise | 566.8 | 545.5 | +3.9% | 113.3 | 115.4 |
| rise | chain_out | rise | 566.8 | 545.5 | +3.9% | 113.3 | 115.4 |
| fall | chain_in | fall | 0.0 | 0.0 | none | 120.0 | 120.0 |
| fall | u1/B | fall | 0.0 | 0.0 | none | 120.0 | 120.0 |
| fall | u1/Y | rise | 94.5 | 93.0 | +1.5% | 59.8 | 58.6 |
| fall | u2/A | rise | 94.5 | 93.0 | +1.5% | 59.8 | 58.6 |
| fall | u2/Y | fall | 141.8 | 134.7 | +5.3% | 33.7 | 32.5 |
| fall | u3/A1 | fall | 141.8 | 134.7 | +5.3% | 33.7 | 32.5 |
| fall | u3/Y | rise | 241.6 | 212.9 | +13.5% | 97.4 | 118.7 |
| fall | u4/A | rise | 241.6 | 212.9 | +13.5% | 97.4 | 118.7 |
| fall | u4/Z | rise | 404.9 | 359.8 | +12.5% | 89.4 | 46.9 |
| fall | u5/A | rise | 404.9 | 359.8 | +12.5% | 89.4 | 46.9 |
| fall | u5/Y | fall | 447.8 | 393.3 | +13.9% | 31.1 | 25.2 |
| fall | u6/B | fall | 447.8 | 393.3 | +13.9% | 31.1 | 25.2 |
| fall | u6/Y | rise | 505.6 | 449.3 | +12.5% | 50.2 | 48.8 |
| fall | u7/A | rise | 505.6 | 449.3 | +12.5% | 50.2 | 48.8 |
| fall | u7/Y | fall | 568.7 | 516.6 | +10.1% | 53.8 | 58.6 |
| fall | chain_out | fall | 568.7 | 516.6 | +10.1% | 53.8 | 58.6 |

- rise at the input: chain-end error +3.9% against the bound of 10%, pass
- fall at the input: chain-end error +10.1% against the bound of 10%, miss

## nand_b_mux_a1 at tt_085C_1v98

Netlist `tests/cases/paths/nand_b_mux_a1.v`, input transition 120 ps, load 10 fF.

| input | pin | edge | OpenSTA (ps) | ngspice (ps) | error | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|
| rise | chain_in | rise | 0.0 | 0.0 | none | 120.0 | 120.0 |
| rise | u1/B | rise | 0.0 | 0.0 | none | 120.0 | 120.0 |
| rise | u1/Y | fall | 57.1 | 53.7 | +6.4% | 43.4 | 42.3 |
| rise | u2/A | fall | 57.1 | 53.7 | +6.4% | 43.4 | 42.3 |
| rise | u2/Y | rise | 118.0 | 113.0 | +4.4% | 56.7 | 56.1 |
| rise | u3/A1 | rise | 118.0 | 113.0 | +4.4% | 56.7 | 56.1 |
| rise | u3/Y | fall | 172.1 | 169.5 | +1.5% | 39.4 | 42.3 |
| rise | u4/A | fall | 172.1 | 169.5 | +1.5% | 39.4 | 42.3 |
| rise | u4/Z | fall | 314.4 | 294.6 | +6.7% | 46.0 | 29.4 |
| rise | u5/A | fall | 314.4 | 294.6 | +6.7% | 46.0 | 29.4 |
| rise | u5/Y | rise | 361.4 | 334.9 | +7.9% | 37.0 | 37.6 |
| rise | u6/B | rise | 361.4 | 334.9 | +7.9% | 37.0 | 37.6 |
| rise | u6/Y | fall | 404.8 | 377.3 | +7.3% | 33.0 | 32.2 |
| rise | u7/A | fall | 404.8 | 377.3 | +7.3% | 33.0 | 32.2 |
| rise | u7/Y | rise | 493.2 | 471.1 | +4.7% | 100.8 | 102.7 |
| rise | chain_out | rise | 493.2 | 471.1 | +4.7% | 100.8 | 102.7 |
| fall | chain_in | fall | 0.0 | 0.0 | none | 120.0 | 120.0 |
| fall | u1/B | fall | 0.0 | 0.0 | none | 120.0 | 120.0 |
| fall | u1/Y | rise | 84.7 | 83.2 | +1.8% | 57.9 | 57.7 |
| fall | u2/A | rise | 84.7 | 83.2 | +1.8% | 57.9 | 57.7 |
| fall | u2/Y | fall | 127.2 | 120.1 | +5.9% | 32.3 | 30.4 |
| fall | u3/A1 | fall | 127.2 | 120.1 | +5.9% | 32.3 | 30.4 |
| fall | u3/Y | rise | 213.3 | 187.2 | +13.9% | 86.5 | 105.3 |
| fall | u4/A | rise | 213.3 | 187.2 | +13.9% | 86.5 | 105.3 |
| fall | u4/Z | rise | 353.1 | 312.6 | +12.9% | 78.8 | 42.4 |
| fall | u5/A | rise | 353.1 | 312.6 | +12.9% | 78.8 | 42.4 |
| fall | u5/Y | fall | 388.5 | 341.2 | +13.9% | 28.6 | 23.0 |
| fall | u6/B | fall | 388.5 | 341.2 | +13.9% | 28.6 | 23.0 |
| fall | u6/Y | rise | 439.4 | 390.3 | +12.6% | 45.6 | 44.4 |
| fall | u7/A | rise | 439.4 | 390.3 | +12.6% | 45.6 | 44.4 |
| fall | u7/Y | fall | 495.3 | 449.8 | +10.1% | 49.3 | 53.3 |
| fall | chain_out | fall | 495.3 | 449.8 | +10.1% | 49.3 | 53.3 |

- rise at the input: chain-end error +4.7% against the bound of 10%, pass
- fall at the input: chain-end error +10.1% against the bound of 10%, miss

## mux_select at tt_085C_1v44

Netlist `tests/cases/paths/mux_select.v`, input transition 300 ps, load 20 fF.

| input | pin | edge | OpenSTA (ps) | ngspice (ps) | error | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|
| rise | chain_in | rise | 0.0 | 0.0 | none | 300.0 | 300.0 |
| rise | u1/A | rise | 0.0 | 0.0 | none | 300.0 | 300.0 |
| rise | u1/Y | fall | 161.2 | 150.1 | +7.4% | 95.7 | 92.7 |
| rise | u2/S | fall | 161.2 | 150.1 | +7.4% | 95.7 | 92.7 |
| rise | u2/Y | fall | 385.3 | 373.4 | +3.2% | 58.9 | 56.9 |
| rise | u3/A | fall | 385.3 | 373.4 | +3.2% | 58.9 | 56.9 |
| rise | u3/Y | rise | 517.7 | 505.8 | +2.3% | 129.4 | 131.1 |
| rise | u4/S | rise | 517.7 | 505.8 | +2.3% | 129.4 | 131.1 |
| rise | u4/Y | fall | 631.3 | 626.0 | +0.9% | 59.8 | 62.6 |
| rise | u5/A | fall | 631.3 | 626.0 | +0.9% | 59.8 | 62.6 |
| rise | u5/Z | fall | 940.1 | 924.1 | +1.7% | 120.9 | 96.8 |
| rise | chain_out | fall | 940.1 | 924.1 | +1.7% | 120.9 | 96.8 |
| fall | chain_in | fall | 0.0 | 0.0 | none | 300.0 | 300.0 |
| fall | u1/A | fall | 0.0 | 0.0 | none | 300.0 | 300.0 |
| fall | u1/Y | rise | 247.2 | 239.3 | +3.3% | 143.8 | 137.3 |
| fall | u2/S | rise | 247.2 | 239.3 | +3.3% | 143.8 | 137.3 |
| fall | u2/Y | rise | 523.5 | 513.6 | +1.9% | 146.4 | 139.8 |
| fall | u3/A | rise | 523.5 | 513.6 | +1.9% | 146.4 | 139.8 |
| fall | u3/Y | fall | 669.4 | 652.5 | +2.6% | 104.8 | 109.6 |
| fall | u4/S | fall | 669.4 | 652.5 | +2.6% | 104.8 | 109.6 |
| fall | u4/Y | rise | 881.3 | 875.4 | +0.7% | 149.0 | 150.6 |
| fall | u5/A | rise | 881.3 | 875.4 | +0.7% | 149.0 | 150.6 |
| fall | u5/Z | rise | 1255.3 | 1205.7 | +4.1% | 280.8 | 208.1 |
| fall | chain_out | rise | 1255.3 | 1205.7 | +4.1% | 280.8 | 208.1 |

- rise at the input: chain-end error +1.7% against the bound of 10%, pass
- fall at the input: chain-end error +4.1% against the bound of 10%, pass

## mux_select at tt_085C_1v62

Netlist `tests/cases/paths/mux_select.v`, input transition 300 ps, load 20 fF.

| input | pin | edge | OpenSTA (ps) | ngspice (ps) | error | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|
| rise | chain_in | rise | 0.0 | 0.0 | none | 300.0 | 300.0 |
| rise | u1/A | rise | 0.0 | 0.0 | none | 300.0 | 300.0 |
| rise | u1/Y | fall | 129.8 | 119.1 | +8.9% | 93.9 | 92.8 |
| rise | u2/S | fall | 129.8 | 119.1 | +8.9% | 93.9 | 92.8 |
| rise | u2/Y | fall | 309.4 | 297.4 | +4.0% | 51.2 | 47.9 |
| rise | u3/A | fall | 309.4 | 297.4 | +4.0% | 51.2 | 47.9 |
| rise | u3/Y | rise | 414.3 | 401.2 | +3.2% | 103.2 | 106.2 |
| rise | u4/S | rise | 414.3 | 401.2 | +3.2% | 103.2 | 106.2 |
| rise | u4/Y | fall | 500.5 | 491.6 | +1.8% | 50.0 | 52.4 |
| rise | u5/A | fall | 500.5 | 491.6 | +1.8% | 50.0 | 52.4 |
| rise | u5/Z | fall | 739.7 | 720.6 | +2.7% | 97.8 | 78.3 |
| rise | chain_out | fall | 739.7 | 720.6 | +2.7% | 97.8 | 78.3 |
| fall | chain_in | fall | 0.0 | 0.0 | none | 300.0 | 300.0 |
| fall | u1/A | fall | 0.0 | 0.0 | none | 300.0 | 300.0 |
| fall | u1/Y | rise | 210.3 | 203.6 | +3.3% | 132.3 | 130.6 |
| fall | u2/S | rise | 210.3 | 203.6 | +3.3% | 132.3 | 130.6 |
| fall | u2/Y | rise | 425.6 | 415.1 | +2.5% | 114.7 | 109.9 |
| fall | u3/A | rise | 425.6 | 415.1 | +2.5% | 114.7 | 109.9 |
| fall | u3/Y | fall | 538.1 | 521.4 | +3.2% | 87.3 | 91.6 |
| fall | u4/S | fall | 538.1 | 521.4 | +3.2% | 87.3 | 91.6 |
| fall | u4/Y | rise | 698.3 | 688.6 | +1.4% | 116.7 | 119.2 |
| fall | u5/A | rise | 698.3 | 688.6 | +1.4% | 116.7 | 119.2 |
| fall | u5/Z | rise | 981.1 | 937.6 | +4.6% | 215.1 | 159.5 |
| fall | chain_out | rise | 981.1 | 937.6 | +4.6% | 215.1 | 159.5 |

- rise at the input: chain-end error +2.7% against the bound of 10%, pass
- fall at the input: chain-end error +4.6% against the bound of 10%, pass

## mux_select at tt_085C_1v80

Netlist `tests/cases/paths/mux_select.v`, input transition 300 ps, load 20 fF.

| input | pin | edge | OpenSTA (ps) | ngspice (ps) | error | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|
| rise | chain_in | rise | 0.0 | 0.0 | none | 300.0 | 300.0 |
| rise | u1/A | rise | 0.0 | 0.0 | none | 300.0 | 300.0 |
| rise | u1/Y | fall | 105.4 | 95.3 | +10.7% | 91.8 | 92.1 |
| rise | u2/S | fall | 105.4 | 95.3 | +10.7% | 91.8 | 92.1 |
| rise | u2/Y | fall | 257.6 | 245.7 | +4.9% | 47.8 | 42.5 |
| rise | u3/A | fall | 257.6 | 245.7 | +4.9% | 47.8 | 42.5 |
| rise | u3/Y | rise | 347.0 | 333.1 | +4.2% | 88.5 | 92.3 |
| rise | u4/S | rise | 347.0 | 333.1 | +4.2% | 88.5 | 92.3 |
| rise | u4/Y | fall | 416.8 | 405.9 | +2.7% | 44.7 | 46.4 |
| rise | u5/A | fall | 416.8 | 405.9 | +2.7% | 44.7 | 46.4 |
| rise | u5/Z | fall | 615.0 | 594.7 | +3.4% | 84.2 | 67.5 |
| rise | chain_out | fall | 615.0 | 594.7 | +3.4% | 84.2 | 67.5 |
| fall | chain_in | fall | 0.0 | 0.0 | none | 300.0 | 300.0 |
| fall | u1/A | fall | 0.0 | 0.0 | none | 300.0 | 300.0 |
| fall | u1/Y | rise | 181.9 | 176.4 | +3.1% | 126.5 | 128.0 |
| fall | u2/S | rise | 181.9 | 176.4 | +3.1% | 126.5 | 128.0 |
| fall | u2/Y | rise | 359.7 | 350.8 | +2.6% | 97.4 | 93.2 |
| fall | u3/A | rise | 359.7 | 350.8 | +2.6% | 97.4 | 93.2 |
| fall | u3/Y | fall | 453.1 | 438.5 | +3.3% | 78.3 | 80.9 |
| fall | u4/S | fall | 453.1 | 438.5 | +3.3% | 78.3 | 80.9 |
| fall | u4/Y | rise | 583.3 | 572.8 | +1.8% | 98.8 | 101.4 |
| fall | u5/A | rise | 583.3 | 572.8 | +1.8% | 98.8 | 101.4 |
| fall | u5/Z | rise | 813.1 | 775.5 | +4.9% | 177.9 | 132.3 |
| fall | chain_out | rise | 813.1 | 775.5 | +4.9% | 177.9 | 132.3 |

- rise at the input: chain-end error +3.4% against the bound of 10%, pass
- fall at the input: chain-end error +4.9% against the bound of 10%, pass

## mux_select at tt_085C_1v98

Netlist `tests/cases/paths/mux_select.v`, input transition 300 ps, load 20 fF.

| input | pin | edge | OpenSTA (ps) | ngspice (ps) | error | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|
| rise | chain_in | rise | 0.0 | 0.0 | none | 300.0 | 300.0 |
| rise | u1/A | rise | 0.0 | 0.0 | none | 300.0 | 300.0 |
| rise | u1/Y | fall | 86.8 | 77.3 | +12.2% | 89.6 | 90.6 |
| rise | u2/S | fall | 86.8 | 77.3 | +12.2% | 89.6 | 90.6 |
| rise | u2/Y | fall | 220.4 | 208.8 | +5.5% | 45.6 | 39.1 |
| rise | u3/A | fall | 220.4 | 208.8 | +5.5% | 45.6 | 39.1 |
| rise | u3/Y | rise | 300.0 | 286.0 | +4.9% | 79.9 | 84.2 |
| rise | u4/S | rise | 300.0 | 286.0 | +4.9% | 79.9 | 84.2 |
| rise | u4/Y | fall | 359.2 | 347.3 | +3.4% | 41.4 | 42.7 |
| rise | u5/A | fall | 359.2 | 347.3 | +3.4% | 41.4 | 42.7 |
| rise | u5/Z | fall | 531.7 | 511.0 | +4.1% | 75.6 | 60.8 |
| rise | chain_out | fall | 531.7 | 511.0 | +4.1% | 75.6 | 60.8 |
| fall | chain_in | fall | 0.0 | 0.0 | none | 300.0 | 300.0 |
| fall | u1/A | fall | 0.0 | 0.0 | none | 300.0 | 300.0 |
| fall | u1/Y | rise | 160.7 | 156.3 | +2.8% | 120.7 | 123.1 |
| fall | u2/S | rise | 160.7 | 156.3 | +2.8% | 120.7 | 123.1 |
| fall | u2/Y | rise | 312.8 | 305.2 | +2.5% | 87.7 | 83.2 |
| fall | u3/A | rise | 312.8 | 305.2 | +2.5% | 87.7 | 83.2 |
| fall | u3/Y | fall | 393.9 | 381.3 | +3.3% | 72.0 | 74.2 |
| fall | u4/S | fall | 393.9 | 381.3 | +3.3% | 72.0 | 74.2 |
| fall | u4/Y | rise | 504.7 | 494.4 | +2.1% | 88.4 | 90.6 |
| fall | u5/A | rise | 504.7 | 494.4 | +2.1% | 88.4 | 90.6 |
| fall | u5/Z | rise | 701.6 | 668.2 | +5.0% | 155.4 | 116.0 |
| fall | chain_out | rise | 701.6 | 668.2 | +5.0% | 155.4 | 116.0 |

- rise at the input: chain-end error +4.1% against the bound of 10%, pass
- fall at the input: chain-end error +5.0% against the bound of 10%, pass

## no_driver_cap at tt_085C_1v44

Netlist `tests/cases/paths/no_driver_cap.v`, input transition 60 ps, load 5 fF.

| input | pin | edge | OpenSTA (ps) | ngspice (ps) | error | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|
| rise | chain_in | rise | 0.0 | 0.0 | none | 60.0 | 60.0 |
| rise | u1/A | rise | 0.0 | 0.0 | none | 60.0 | 60.0 |
| rise | u1/Y | fall | 50.2 | 48.0 | +4.6% | 27.5 | 25.4 |
| rise | u2/A | fall | 50.2 | 48.0 | +4.6% | 27.5 | 25.4 |
| rise | u2/Y | rise | 145.3 | 139.8 | +3.9% | 98.2 | 90.8 |
| rise | u3/A0 | rise | 145.3 | 139.8 | +3.9% | 98.2 | 90.8 |
| rise | u3/Y | fall | 240.6 | 240.1 | +0.2% | 54.9 | 61.6 |
| rise | u4/A | fall | 240.6 | 240.1 | +0.2% | 54.9 | 61.6 |
| rise | u4/Y | rise | 317.5 | 323.3 | -1.8% | 57.7 | 63.1 |
| rise | u5/B | rise | 317.5 | 323.3 | -1.8% | 57.7 | 63.1 |
| rise | u5/Y | fall | 394.3 | 402.3 | -2.0% | 50.0 | 49.1 |
| rise | u6/A | fall | 394.3 | 402.3 | -2.0% | 50.0 | 49.1 |
| rise | u6/Y | rise | 497.5 | 516.6 | -3.7% | 97.1 | 101.6 |
| rise | chain_out | rise | 497.5 | 516.6 | -3.7% | 97.1 | 101.6 |
| fall | chain_in | fall | 0.0 | 0.0 | none | 60.0 | 60.0 |
| fall | u1/A | fall | 0.0 | 0.0 | none | 60.0 | 60.0 |
| fall | u1/Y | rise | 80.0 | 76.5 | +4.7% | 58.9 | 52.3 |
| fall | u2/A | rise | 80.0 | 76.5 | +4.7% | 58.9 | 52.3 |
| fall | u2/Y | fall | 171.8 | 165.5 | +3.8% | 77.1 | 72.3 |
| fall | u3/A0 | fall | 171.8 | 165.5 | +3.8% | 77.1 | 72.3 |
| fall | u3/Y | rise | 344.3 | 309.1 | +11.4% | 146.4 | 179.3 |
| fall | u4/A | rise | 344.3 | 309.1 | +11.4% | 146.4 | 179.3 |
| fall | u4/Y | fall | 423.4 | 390.4 | +8.5% | 43.3 | 55.3 |
| fall | u5/B | fall | 423.4 | 390.4 | +8.5% | 43.3 | 55.3 |
| fall | u5/Y | rise | 511.8 | 486.3 | +5.2% | 72.5 | 71.0 |
| fall | u6/A | rise | 511.8 | 486.3 | +5.2% | 72.5 | 71.0 |
| fall | u6/Y | fall | 580.5 | 560.0 | +3.7% | 43.6 | 51.1 |
| fall | chain_out | fall | 580.5 | 560.0 | +3.7% | 43.6 | 51.1 |

- rise at the input: chain-end error -3.7% against the bound of 10%, pass
- fall at the input: chain-end error +3.7% against the bound of 10%, pass

## no_driver_cap at tt_085C_1v62

Netlist `tests/cases/paths/no_driver_cap.v`, input transition 60 ps, load 5 fF.

| input | pin | edge | OpenSTA (ps) | ngspice (ps) | error | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|
| rise | chain_in | rise | 0.0 | 0.0 | none | 60.0 | 60.0 |
| rise | u1/A | rise | 0.0 | 0.0 | none | 60.0 | 60.0 |
| rise | u1/Y | fall | 43.3 | 41.0 | +5.7% | 25.8 | 24.8 |
| rise | u2/A | fall | 43.3 | 41.0 | +5.7% | 25.8 | 24.8 |
| rise | u2/Y | rise | 119.2 | 113.4 | +5.1% | 78.0 | 72.8 |
| rise | u3/A0 | rise | 119.2 | 113.4 | +5.1% | 78.0 | 72.8 |
| rise | u3/Y | fall | 193.5 | 191.2 | +1.2% | 46.7 | 51.5 |
| rise | u4/A | fall | 193.5 | 191.2 | +1.2% | 46.7 | 51.5 |
| rise | u4/Y | rise | 253.7 | 254.8 | -0.4% | 45.8 | 51.0 |
| rise | u5/B | rise | 253.7 | 254.8 | -0.4% | 45.8 | 51.0 |
| rise | u5/Y | fall | 313.3 | 315.4 | -0.6% | 41.2 | 40.7 |
| rise | u6/A | fall | 313.3 | 315.4 | -0.6% | 41.2 | 40.7 |
| rise | u6/Y | rise | 392.9 | 403.1 | -2.5% | 75.8 | 79.7 |
| rise | chain_out | rise | 392.9 | 403.1 | -2.5% | 75.8 | 79.7 |
| fall | chain_in | fall | 0.0 | 0.0 | none | 60.0 | 60.0 |
| fall | u1/A | fall | 0.0 | 0.0 | none | 60.0 | 60.0 |
| fall | u1/Y | rise | 66.6 | 63.8 | +4.4% | 47.4 | 42.6 |
| fall | u2/A | rise | 66.6 | 63.8 | +4.4% | 47.4 | 42.6 |
| fall | u2/Y | fall | 139.4 | 133.3 | +4.6% | 63.6 | 59.8 |
| fall | u3/A0 | fall | 139.4 | 133.3 | +4.6% | 63.6 | 59.8 |
| fall | u3/Y | rise | 269.9 | 241.2 | +11.9% | 114.7 | 142.8 |
| fall | u4/A | rise | 269.9 | 241.2 | +11.9% | 114.7 | 142.8 |
| fall | u4/Y | fall | 327.4 | 299.5 | +9.3% | 36.9 | 45.0 |
| fall | u5/B | fall | 327.4 | 299.5 | +9.3% | 36.9 | 45.0 |
| fall | u5/Y | rise | 397.0 | 373.5 | +6.3% | 58.1 | 57.6 |
| fall | u6/A | rise | 397.0 | 373.5 | +6.3% | 58.1 | 57.6 |
| fall | u6/Y | fall | 450.8 | 430.8 | +4.6% | 36.5 | 42.2 |
| fall | chain_out | fall | 450.8 | 430.8 | +4.6% | 36.5 | 42.2 |

- rise at the input: chain-end error -2.5% against the bound of 10%, pass
- fall at the input: chain-end error +4.6% against the bound of 10%, pass

## no_driver_cap at tt_085C_1v80

Netlist `tests/cases/paths/no_driver_cap.v`, input transition 60 ps, load 5 fF.

| input | pin | edge | OpenSTA (ps) | ngspice (ps) | error | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|
| rise | chain_in | rise | 0.0 | 0.0 | none | 60.0 | 60.0 |
| rise | u1/A | rise | 0.0 | 0.0 | none | 60.0 | 60.0 |
| rise | u1/Y | fall | 37.8 | 35.4 | +6.7% | 25.3 | 24.9 |
| rise | u2/A | fall | 37.8 | 35.4 | +6.7% | 25.3 | 24.9 |
| rise | u2/Y | rise | 102.8 | 96.9 | +6.0% | 66.7 | 62.8 |
| rise | u3/A0 | rise | 102.8 | 96.9 | +6.0% | 66.7 | 62.8 |
| rise | u3/Y | fall | 164.1 | 161.5 | +1.6% | 42.3 | 45.5 |
| rise | u4/A | fall | 164.1 | 161.5 | +1.6% | 42.3 | 45.5 |
| rise | u4/Y | rise | 214.8 | 213.7 | +0.5% | 39.8 | 44.1 |
| rise | u5/B | rise | 214.8 | 213.7 | +0.5% | 39.8 | 44.1 |
| rise | u5/Y | fall | 264.4 | 263.3 | +0.4% | 36.3 | 35.7 |
| rise | u6/A | fall | 264.4 | 263.3 | +0.4% | 36.3 | 35.7 |
| rise | u6/Y | rise | 330.5 | 335.6 | -1.5% | 64.0 | 67.3 |
| rise | chain_out | rise | 330.5 | 335.6 | -1.5% | 64.0 | 67.3 |
| fall | chain_in | fall | 0.0 | 0.0 | none | 60.0 | 60.0 |
| fall | u1/A | fall | 0.0 | 0.0 | none | 60.0 | 60.0 |
| fall | u1/Y | rise | 58.1 | 55.9 | +3.9% | 42.1 | 38.5 |
| fall | u2/A | rise | 58.1 | 55.9 | +3.9% | 42.1 | 38.5 |
| fall | u2/Y | fall | 119.9 | 113.9 | +5.3% | 55.8 | 52.3 |
| fall | u3/A0 | fall | 119.9 | 113.9 | +5.3% | 55.8 | 52.3 |
| fall | u3/Y | rise | 226.3 | 201.4 | +12.3% | 96.9 | 121.0 |
| fall | u4/A | rise | 226.3 | 201.4 | +12.3% | 96.9 | 121.0 |
| fall | u4/Y | fall | 270.5 | 246.8 | +9.6% | 32.7 | 38.9 |
| fall | u5/B | fall | 270.5 | 246.8 | +9.6% | 32.7 | 38.9 |
| fall | u5/Y | rise | 329.0 | 308.0 | +6.8% | 50.2 | 50.1 |
| fall | u6/A | rise | 329.0 | 308.0 | +6.8% | 50.2 | 50.1 |
| fall | u6/Y | fall | 374.2 | 355.7 | +5.2% | 32.5 | 36.9 |
| fall | chain_out | fall | 374.2 | 355.7 | +5.2% | 32.5 | 36.9 |

- rise at the input: chain-end error -1.5% against the bound of 10%, pass
- fall at the input: chain-end error +5.2% against the bound of 10%, pass

## no_driver_cap at tt_085C_1v98

Netlist `tests/cases/paths/no_driver_cap.v`, input transition 60 ps, load 5 fF.

| input | pin | edge | OpenSTA (ps) | ngspice (ps) | error | OpenSTA slew (ps) | ngspice slew (ps) |
|---|---|---|---|---|---|---|---|
| rise | chain_in | rise | 0.0 | 0.0 | none | 60.0 | 60.0 |
| rise | u1/A | rise | 0.0 | 0.0 | none | 60.0 | 60.0 |
| rise | u1/Y | fall | 33.4 | 31.0 | +7.7% | 25.1 | 24.8 |
| rise | u2/A | fall | 33.4 | 31.0 | +7.7% | 25.1 | 24.8 |
| rise | u2/Y | rise | 91.5 | 85.6 | +6.9% | 60.1 | 57.0 |
| rise | u3/A0 | rise | 91.5 | 85.6 | +6.9% | 60.1 | 57.0 |
| rise | u3/Y | fall | 145.1 | 141.9 | +2.3% | 38.7 | 41.7 |
| rise | u4/A | fall | 145.1 | 141.9 | +2.3% | 38.7 | 41.7 |
| rise | u4/Y | rise | 189.3 | 186.8 | +1.3% | 36.4 | 40.0 |
| rise | u5/B | rise | 189.3 | 186.8 | +1.3% | 36.4 | 40.0 |
| rise | u5/Y | fall | 232.5 | 229.3 | +1.4% | 33.0 | 32.5 |
| rise | u6/A | fall | 232.5 | 229.3 | +1.4% | 33.0 | 32.5 |
| rise | u6/Y | rise | 290.0 | 291.7 | -0.6% | 57.1 | 59.9 |
| rise | chain_out | rise | 290.0 | 291.7 | -0.6% | 57.1 | 59.9 |
| fall | chain_in | fall | 0.0 | 0.0 | none | 60.0 | 60.0 |
| fall | u1/A | fall | 0.0 | 0.0 | none | 60.0 | 60.0 |
| fall | u1/Y | rise | 52.2 | 50.5 | +3.4% | 39.5 | 36.7 |
| fall | u2/A | rise | 52.2 | 50.5 | +3.4% | 39.5 | 36.7 |
| fall | u2/Y | fall | 107.1 | 101.1 | +5.9% | 50.9 | 47.5 |
| fall | u3/A0 | fall | 107.1 | 101.1 | +5.9% | 50.9 | 47.5 |
| fall | u3/Y | rise | 198.4 | 176.0 | +12.7% | 86.2 | 107.6 |
| fall | u4/A | rise | 198.4 | 176.0 | +12.7% | 86.2 | 107.6 |
| fall | u4/Y | fall | 234.7 | 213.4 | +10.0% | 30.0 | 35.1 |
| fall | u5/B | fall | 234.7 | 213.4 | +10.0% | 30.0 | 35.1 |
| fall | u5/Y | rise | 286.1 | 266.4 | +7.4% | 45.6 | 45.7 |
| fall | u6/A | rise | 286.1 | 266.4 | +7.4% | 45.6 | 45.7 |
| fall | u6/Y | fall | 325.6 | 308.1 | +5.7% | 30.4 | 33.6 |
| fall | chain_out | fall | 325.6 | 308.1 | +5.7% | 30.4 | 33.6 |

- rise at the input: chain-end error -0.6% against the bound of 10%, pass
- fall at the input: chain-end error +5.7% against the bound of 10%, pass
