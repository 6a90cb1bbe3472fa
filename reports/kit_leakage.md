Written by `urrail --config urrail.toml verify at commit bb22ebc3d535`.

# Leakage against the kit's tables

Each state's leakage is the sum of our `leakage_power` groups over every power pin, against the kit's single value for that `when`. The relative error is |ours - kit| / kit. A state is tagged n-well when the wells folded into the power pins' groups carry more than half of its summed supply current, as the rail table of the compared corner gives it, and channel otherwise.

## tt_025C_1v80

Gate G is 50.0% on each cell's median and on the library figure.

| cell | states | median error | least | greatest | n-well states | n-well median | channel states | channel median | gate |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__mux2i_2 | 8 | 44.7% | 6.4% | 183.0% | 6 | 38.9% | 2 | 47.6% | pass |
| sky130_fd_sc_hd__fa_1 | 8 | 28.5% | 1.5% | 700.2% | 8 | 28.5% | 0 | none | pass |
| sky130_fd_sc_hd__inv_1 | 2 | 39.4% | 4.6% | 74.1% | 1 | 74.1% | 1 | 4.6% | pass |
| sky130_fd_sc_hd__nand2_1 | 4 | 30.1% | 26.7% | 39.8% | 1 | 31.8% | 3 | 28.3% | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 2 | 132.9% | 132.9% | 132.9% | 2 | 132.9% | 0 | none | miss |

Library figure (median of the cells' medians, each cell once): 39.4%, pass. Median pooled over every state: 41.8%.

By mechanism, the median of the cells' medians, each cell with states of that tag once, and the median pooled over the states of that tag:

| mechanism | cells | library figure | states | pooled |
|---|---|---|---|---|
| n-well | 5 | 38.9% | 18 | 47.4% |
| channel | 3 | 28.3% | 6 | 34.1% |

Error histogram, states per bin:

| bin | mux2i_2 | fa_1 | inv_1 | nand2_1 | lpflow_clkbufkapwr_1 | library |
|---|---|---|---|---|---|---|
| 0% to 10% | 1 | 4 | 1 | 0 | 0 | 6 |
| 10% to 20% | 1 | 0 | 0 | 0 | 0 | 1 |
| 20% to 30% | 0 | 0 | 0 | 2 | 0 | 2 |
| 30% to 40% | 1 | 0 | 0 | 2 | 0 | 3 |
| 40% to 50% | 3 | 0 | 0 | 0 | 0 | 3 |
| 50% to 60% | 0 | 3 | 0 | 0 | 0 | 3 |
| 60% to 70% | 0 | 0 | 0 | 0 | 0 | 0 |
| 70% to 80% | 0 | 0 | 1 | 0 | 0 | 1 |
| 80% to 90% | 0 | 0 | 0 | 0 | 0 | 0 |
| 90% to 100% | 0 | 0 | 0 | 0 | 0 | 0 |
| 100% to 200% | 2 | 0 | 0 | 0 | 2 | 4 |
| 200% to 500% | 0 | 0 | 0 | 0 | 0 | 0 |
| 500% to up | 0 | 1 | 0 | 0 | 0 | 1 |

## tt_100C_1v80 (reported, not gated)

| cell | states | median error | least | greatest | n-well states | n-well median | channel states | channel median |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__mux2i_2 | 8 | 95.0% | 32.2% | 97.4% | 0 | none | 8 | 95.0% |
| sky130_fd_sc_hd__fa_1 | 8 | 97.2% | 94.1% | 98.3% | 0 | none | 8 | 97.2% |
| sky130_fd_sc_hd__inv_1 | 2 | 53.1% | 6.9% | 99.3% | 0 | none | 2 | 53.1% |
| sky130_fd_sc_hd__nand2_1 | 4 | 16.6% | 15.5% | 98.9% | 0 | none | 4 | 16.6% |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 2 | 81.7% | 81.7% | 81.7% | 0 | none | 2 | 81.7% |

Library figure (median of the cells' medians, each cell once): 81.7%. Median pooled over every state: 96.6%.

By mechanism, the median of the cells' medians, each cell with states of that tag once, and the median pooled over the states of that tag:

| mechanism | cells | library figure | states | pooled |
|---|---|---|---|---|
| n-well | 0 | none | 0 | none |
| channel | 5 | 81.7% | 24 | 96.6% |

Error histogram, states per bin:

| bin | mux2i_2 | fa_1 | inv_1 | nand2_1 | lpflow_clkbufkapwr_1 | library |
|---|---|---|---|---|---|---|
| 0% to 10% | 0 | 0 | 1 | 0 | 0 | 1 |
| 10% to 20% | 0 | 0 | 0 | 3 | 0 | 3 |
| 20% to 30% | 0 | 0 | 0 | 0 | 0 | 0 |
| 30% to 40% | 2 | 0 | 0 | 0 | 0 | 2 |
| 40% to 50% | 0 | 0 | 0 | 0 | 0 | 0 |
| 50% to 60% | 0 | 0 | 0 | 0 | 0 | 0 |
| 60% to 70% | 0 | 0 | 0 | 0 | 0 | 0 |
| 70% to 80% | 0 | 0 | 0 | 0 | 0 | 0 |
| 80% to 90% | 0 | 0 | 0 | 0 | 2 | 2 |
| 90% to 100% | 6 | 8 | 1 | 1 | 0 | 16 |
| 100% to 200% | 0 | 0 | 0 | 0 | 0 | 0 |
| 200% to 500% | 0 | 0 | 0 | 0 | 0 | 0 |
| 500% to up | 0 | 0 | 0 | 0 | 0 | 0 |

## States

Leakage in pW, summed over the groups. Each ratio is a state's value at the named corner over its value at tt_025C_1v80, ours beside the kit's.

| cell | state | mechanism tt_025C_1v80 | ours tt_025C_1v80 | kit tt_025C_1v80 | error tt_025C_1v80 | mechanism tt_100C_1v80 | ours tt_100C_1v80 | kit tt_100C_1v80 | error tt_100C_1v80 | ours tt_100C_1v80 / tt_025C_1v80 | kit tt_100C_1v80 / tt_025C_1v80 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mux2i_2 | !A0&!A1&!S | channel | 0.6495 | 1.194 | 45.6% | channel | 61.1 | 90.08 | 32.2% | 94.1 | 75.4 |
| mux2i_2 | !A0&!A1&S | n-well | 3.153 | 3.368 | 6.4% | channel | 59.49 | 967.8 | 93.9% | 18.9 | 287 |
| mux2i_2 | !A0&A1&!S | channel | 0.9286 | 1.843 | 49.6% | channel | 82.61 | 129.7 | 36.3% | 89 | 70.4 |
| mux2i_2 | !A0&A1&S | n-well | 8.364 | 5.82 | 43.7% | channel | 68.31 | 2624 | 97.4% | 8.17 | 451 |
| mux2i_2 | A0&!A1&!S | n-well | 5.862 | 8.891 | 34.1% | channel | 69.93 | 2418 | 97.1% | 11.9 | 272 |
| mux2i_2 | A0&!A1&S | n-well | 3.432 | 3.91 | 12.2% | channel | 80.99 | 1002 | 91.9% | 23.6 | 256 |
| mux2i_2 | A0&A1&!S | n-well | 11.02 | 4.044 | 172.6% | channel | 61.03 | 1625 | 96.2% | 5.54 | 402 |
| mux2i_2 | A0&A1&S | n-well | 13.52 | 4.778 | 183.0% | channel | 59.43 | 2093 | 97.2% | 4.39 | 438 |
| fa_1 | !A&!B&!CIN | n-well | 5.558 | 12.32 | 54.9% | channel | 54.45 | 3116 | 98.3% | 9.8 | 253 |
| fa_1 | !A&!B&CIN | n-well | 11.11 | 7.118 | 56.0% | channel | 62.51 | 2074 | 97.0% | 5.63 | 291 |
| fa_1 | !A&B&!CIN | n-well | 7.207 | 7.318 | 1.5% | channel | 57.62 | 2039 | 97.2% | 8 | 279 |
| fa_1 | !A&B&CIN | n-well | 11.12 | 7.363 | 51.0% | channel | 61.95 | 2113 | 97.1% | 5.57 | 287 |
| fa_1 | A&!B&!CIN | n-well | 7.191 | 7.505 | 4.2% | channel | 58.67 | 2064 | 97.2% | 8.16 | 275 |
| fa_1 | A&!B&CIN | n-well | 7.208 | 7.367 | 2.2% | channel | 57.6 | 2084 | 97.2% | 7.99 | 283 |
| fa_1 | A&B&!CIN | n-well | 7.322 | 7.796 | 6.1% | channel | 60.46 | 2283 | 97.4% | 8.26 | 293 |
| fa_1 | A&B&CIN | n-well | 12.9 | 1.612 | 700.2% | channel | 63.39 | 1071 | 94.1% | 4.91 | 665 |
| inv_1 | !A | channel | 0.2049 | 0.1958 | 4.6% | channel | 17.52 | 16.39 | 6.9% | 85.5 | 83.7 |
| inv_1 | A | n-well | 2.708 | 10.46 | 74.1% | channel | 15.92 | 2300 | 99.3% | 5.88 | 220 |
| nand2_1 | !A&!B | channel | 0.01809 | 0.03006 | 39.8% | channel | 5.081 | 6.013 | 15.5% | 281 | 200 |
| nand2_1 | !A&B | channel | 0.2048 | 0.2796 | 26.7% | channel | 17.52 | 21.19 | 17.3% | 85.5 | 75.8 |
| nand2_1 | A&!B | channel | 0.1577 | 0.2199 | 28.3% | channel | 15.83 | 18.8 | 15.8% | 100 | 85.5 |
| nand2_1 | A&B | n-well | 5.413 | 7.942 | 31.8% | channel | 26.86 | 2477 | 98.9% | 4.96 | 312 |
| lpflow_clkbufkapwr_1 | !A | n-well | 2.75 | 1.181 | 132.9% | channel | 27.53 | 150.6 | 81.7% | 10 | 128 |
| lpflow_clkbufkapwr_1 | A | n-well | 2.75 | 1.181 | 132.9% | channel | 27.53 | 150.6 | 81.7% | 10 | 128 |

By the mechanism at tt_025C_1v80:

| mechanism at tt_025C_1v80 | states | median error tt_025C_1v80 | median error tt_100C_1v80 | ours tt_100C_1v80 / tt_025C_1v80, least to greatest | kit tt_100C_1v80 / tt_025C_1v80, least to greatest |
|---|---|---|---|---|---|
| n-well | 18 | 47.4% | 97.1% | 4.39 to 23.6 | 128 to 665 |
| channel | 6 | 34.1% | 16.6% | 85.5 to 281 | 70.4 to 200 |

