Written by `urrail --config urrail.toml --arcs sample --signoff urrail verify at commit b5b2c64595dc`.

# Leakage against the kit's tables

Each state's leakage is the sum of our `leakage_power` groups over every power pin, against the kit's single value for that `when`. The relative error is |ours - kit| / kit. A state is tagged n-well when the wells folded into the power pins' groups carry more than half of its summed supply current, as the rail table of the compared corner gives it, floor when that current lies under 1e-14 A, the floor of the gmin line, and channel otherwise.

## tt_025C_1v80

Gate G is 50.0% on each cell's median. A cell past it is left out of every released file and listed by name with its error. The library and pooled figures are reported, not gated.

| cell | states | median error | least | greatest | n-well states | n-well median | channel states | channel median | floor states | floor median | gate |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__mux2i_2 | 8 | 44.7% | 6.4% | 183.0% | 6 | 38.9% | 2 | 47.6% | 0 | none | pass |
| sky130_fd_sc_hd__fa_1 | 8 | 28.5% | 1.5% | 700.2% | 8 | 28.5% | 0 | none | 0 | none | pass |
| sky130_fd_sc_hd__inv_1 | 2 | 39.4% | 4.6% | 74.1% | 1 | 74.1% | 1 | 4.6% | 0 | none | pass |
| sky130_fd_sc_hd__nand2_1 | 4 | 30.1% | 26.7% | 39.8% | 1 | 31.8% | 3 | 28.3% | 0 | none | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 2 | 132.9% | 132.9% | 132.9% | 2 | 132.9% | 0 | none | 0 | none | miss |
| sky130_fd_sc_hd__a222oi_1 | 64 | 74.9% | 9.8% | 2208.8% | 37 | 37.2% | 27 | 75.2% | 0 | none | miss |
| sky130_fd_sc_hd__ebufn_4 | 4 | 42.5% | 26.6% | 155.1% | 4 | 42.5% | 0 | none | 0 | none | pass |
| sky130_fd_sc_hd__nor2_1 | 4 | 66.0% | 26.3% | 790.4% | 3 | 95.6% | 1 | 26.3% | 0 | none | miss |
| sky130_fd_sc_hd__dfxtp_1 | 8 | 83.4% | 19.0% | 124.4% | 8 | 83.4% | 0 | none | 0 | none | miss |
| sky130_fd_sc_hd__sdfxtp_1 | 32 | 67.7% | 4.0% | 127.9% | 32 | 67.7% | 0 | none | 0 | none | miss |
| sky130_fd_sc_hd__buf_1 | 2 | 132.9% | 132.9% | 132.9% | 2 | 132.9% | 0 | none | 0 | none | miss |
| sky130_fd_sc_hd__buf_2 | 2 | 17.2% | 2.4% | 32.0% | 2 | 17.2% | 0 | none | 0 | none | pass |
| sky130_fd_sc_hd__decap_8 | 1 | 100.0% | 100.0% | 100.0% | 0 | none | 0 | none | 1 | 100.0% | miss |

Library figure (median of the cells' medians, each cell once, released or not): 66.0%. Median pooled over every state: 70.5%.

By mechanism, the median of the cells' medians, each cell with states of that tag once, and the median pooled over the states of that tag:

| mechanism | cells | library figure | states | pooled |
|---|---|---|---|---|
| n-well | 12 | 55.1% | 106 | 54.6% |
| channel | 5 | 28.3% | 34 | 74.9% |
| floor | 1 | 100.0% | 1 | 100.0% |

Error histogram, states per bin:

| bin | mux2i_2 | fa_1 | inv_1 | nand2_1 | lpflow_clkbufkapwr_1 | a222oi_1 | ebufn_4 | nor2_1 | dfxtp_1 | sdfxtp_1 | buf_1 | buf_2 | decap_8 | library |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0% to 10% | 1 | 4 | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 2 | 0 | 1 | 0 | 10 |
| 10% to 20% | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 2 |
| 20% to 30% | 0 | 0 | 0 | 2 | 0 | 6 | 1 | 1 | 0 | 3 | 0 | 0 | 0 | 13 |
| 30% to 40% | 1 | 0 | 0 | 2 | 0 | 13 | 1 | 1 | 0 | 3 | 0 | 1 | 0 | 22 |
| 40% to 50% | 3 | 0 | 0 | 0 | 0 | 2 | 1 | 0 | 1 | 2 | 0 | 0 | 0 | 9 |
| 50% to 60% | 0 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 4 | 0 | 0 | 0 | 8 |
| 60% to 70% | 0 | 0 | 0 | 0 | 0 | 3 | 0 | 0 | 0 | 3 | 0 | 0 | 0 | 6 |
| 70% to 80% | 0 | 0 | 1 | 0 | 0 | 24 | 0 | 0 | 1 | 2 | 0 | 0 | 0 | 28 |
| 80% to 90% | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 4 |
| 90% to 100% | 0 | 0 | 0 | 0 | 0 | 4 | 0 | 1 | 1 | 4 | 0 | 0 | 0 | 10 |
| 100% to 200% | 2 | 0 | 0 | 0 | 2 | 0 | 1 | 0 | 3 | 7 | 2 | 0 | 1 | 18 |
| 200% to 500% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 500% to up | 0 | 1 | 0 | 0 | 0 | 9 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 11 |

## tt_100C_1v80 (reported, not gated)

| cell | states | median error | least | greatest | n-well states | n-well median | channel states | channel median | floor states | floor median |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__mux2i_2 | 8 | 95.0% | 32.2% | 97.4% | 0 | none | 8 | 95.0% | 0 | none |
| sky130_fd_sc_hd__fa_1 | 8 | 97.2% | 94.1% | 98.3% | 0 | none | 8 | 97.2% | 0 | none |
| sky130_fd_sc_hd__inv_1 | 2 | 53.1% | 6.9% | 99.3% | 0 | none | 2 | 53.1% | 0 | none |
| sky130_fd_sc_hd__nand2_1 | 4 | 16.6% | 15.5% | 98.9% | 0 | none | 4 | 16.6% | 0 | none |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 2 | 81.7% | 81.7% | 81.7% | 0 | none | 2 | 81.7% | 0 | none |
| sky130_fd_sc_hd__a222oi_1 | 64 | 91.9% | 26.0% | 98.7% | 19 | 93.1% | 45 | 42.4% | 0 | none |
| sky130_fd_sc_hd__ebufn_4 | 4 | 95.5% | 92.6% | 98.0% | 0 | none | 4 | 95.5% | 0 | none |
| sky130_fd_sc_hd__nor2_1 | 4 | 97.5% | 17.6% | 98.8% | 1 | 96.2% | 3 | 98.7% | 0 | none |
| sky130_fd_sc_hd__dfxtp_1 | 8 | 96.3% | 95.8% | 96.7% | 0 | none | 8 | 96.3% | 0 | none |
| sky130_fd_sc_hd__sdfxtp_1 | 32 | 96.0% | 95.3% | 96.6% | 0 | none | 32 | 96.0% | 0 | none |
| sky130_fd_sc_hd__buf_1 | 2 | 81.7% | 81.7% | 81.7% | 0 | none | 2 | 81.7% | 0 | none |
| sky130_fd_sc_hd__buf_2 | 2 | 95.8% | 93.5% | 98.2% | 0 | none | 2 | 95.8% | 0 | none |
| sky130_fd_sc_hd__decap_8 | 1 | 100.0% | 100.0% | 100.0% | 0 | none | 0 | none | 1 | 100.0% |

Library figure (median of the cells' medians, each cell once, released or not): 95.5%. Median pooled over every state: 96.0%.

By mechanism, the median of the cells' medians, each cell with states of that tag once, and the median pooled over the states of that tag:

| mechanism | cells | library figure | states | pooled |
|---|---|---|---|---|
| n-well | 2 | 94.6% | 20 | 94.6% |
| channel | 12 | 95.3% | 120 | 95.9% |
| floor | 1 | 100.0% | 1 | 100.0% |

Error histogram, states per bin:

| bin | mux2i_2 | fa_1 | inv_1 | nand2_1 | lpflow_clkbufkapwr_1 | a222oi_1 | ebufn_4 | nor2_1 | dfxtp_1 | sdfxtp_1 | buf_1 | buf_2 | decap_8 | library |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0% to 10% | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 |
| 10% to 20% | 0 | 0 | 0 | 3 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 4 |
| 20% to 30% | 0 | 0 | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 4 |
| 30% to 40% | 2 | 0 | 0 | 0 | 0 | 13 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 15 |
| 40% to 50% | 0 | 0 | 0 | 0 | 0 | 10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 10 |
| 50% to 60% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 60% to 70% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 70% to 80% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 80% to 90% | 0 | 0 | 0 | 0 | 2 | 1 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 5 |
| 90% to 100% | 6 | 8 | 1 | 1 | 0 | 36 | 4 | 3 | 8 | 32 | 0 | 2 | 0 | 101 |
| 100% to 200% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 1 |
| 200% to 500% | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 500% to up | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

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
| a222oi_1 | !A1&!A2&!B1&!B2&!C1&!C2 | channel | 0.05137 | 0.2046 | 74.9% | channel | 12.14 | 16.75 | 27.5% | 236 | 81.9 |
| a222oi_1 | !A1&!A2&!B1&!B2&!C1&C2 | channel | 0.2322 | 0.7259 | 68.0% | channel | 24.48 | 33.21 | 26.3% | 105 | 45.7 |
| a222oi_1 | !A1&!A2&!B1&!B2&C1&!C2 | channel | 0.1864 | 0.777 | 76.0% | channel | 22.51 | 35.22 | 36.1% | 121 | 45.3 |
| a222oi_1 | !A1&!A2&!B1&!B2&C1&C2 | n-well | 5.415 | 7.944 | 31.8% | channel | 31.84 | 2482 | 98.7% | 5.88 | 312 |
| a222oi_1 | !A1&!A2&!B1&B2&!C1&!C2 | channel | 0.2322 | 1.06 | 78.1% | channel | 24.48 | 42.07 | 41.8% | 105 | 39.7 |
| a222oi_1 | !A1&!A2&!B1&B2&!C1&C2 | channel | 0.4131 | 1.581 | 73.9% | channel | 36.82 | 58.52 | 37.1% | 89.1 | 37 |
| a222oi_1 | !A1&!A2&!B1&B2&C1&!C2 | channel | 0.3673 | 1.632 | 77.5% | channel | 34.85 | 60.53 | 42.4% | 94.9 | 37.1 |
| a222oi_1 | !A1&!A2&!B1&B2&C1&C2 | n-well | 5.415 | 7.944 | 31.8% | channel | 31.84 | 2482 | 98.7% | 5.88 | 312 |
| a222oi_1 | !A1&!A2&B1&!B2&!C1&!C2 | channel | 0.1864 | 0.8682 | 78.5% | channel | 22.51 | 37.49 | 40.0% | 121 | 43.2 |
| a222oi_1 | !A1&!A2&B1&!B2&!C1&C2 | channel | 0.3673 | 1.389 | 73.6% | channel | 34.85 | 53.95 | 35.4% | 94.9 | 38.8 |
| a222oi_1 | !A1&!A2&B1&!B2&C1&!C2 | channel | 0.3215 | 1.441 | 77.7% | channel | 32.89 | 55.96 | 41.2% | 102 | 38.8 |
| a222oi_1 | !A1&!A2&B1&!B2&C1&C2 | n-well | 5.415 | 7.944 | 31.8% | channel | 31.84 | 2482 | 98.7% | 5.88 | 312 |
| a222oi_1 | !A1&!A2&B1&B2&!C1&!C2 | n-well | 0.2431 | 2.439 | 90.0% | channel | 24.59 | 1082 | 97.7% | 101 | 444 |
| a222oi_1 | !A1&!A2&B1&B2&!C1&C2 | n-well | 2.986 | 2.372 | 25.9% | channel | 27.1 | 1050 | 97.4% | 9.07 | 443 |
| a222oi_1 | !A1&!A2&B1&B2&C1&!C2 | n-well | 2.986 | 2.372 | 25.9% | channel | 27.1 | 1050 | 97.4% | 9.07 | 443 |
| a222oi_1 | !A1&!A2&B1&B2&C1&C2 | n-well | 5.403 | 0.2728 | 1880.5% | n-well | 15.7 | 227.2 | 93.1% | 2.91 | 833 |
| a222oi_1 | !A1&A2&!B1&!B2&!C1&!C2 | channel | 0.232 | 1.013 | 77.1% | channel | 24.04 | 40.59 | 40.8% | 104 | 40.1 |
| a222oi_1 | !A1&A2&!B1&!B2&!C1&C2 | channel | 0.4128 | 1.535 | 73.1% | channel | 36.38 | 57.05 | 36.2% | 88.1 | 37.2 |
| a222oi_1 | !A1&A2&!B1&!B2&C1&!C2 | channel | 0.367 | 1.586 | 76.9% | channel | 34.41 | 59.06 | 41.7% | 93.8 | 37.2 |
| a222oi_1 | !A1&A2&!B1&!B2&C1&C2 | n-well | 5.415 | 7.944 | 31.8% | channel | 31.84 | 2482 | 98.7% | 5.88 | 312 |
| a222oi_1 | !A1&A2&!B1&B2&!C1&!C2 | channel | 0.4129 | 1.868 | 77.9% | channel | 36.38 | 65.91 | 44.8% | 88.1 | 35.3 |
| a222oi_1 | !A1&A2&!B1&B2&!C1&C2 | channel | 0.5937 | 2.39 | 75.2% | channel | 48.72 | 82.37 | 40.9% | 82.1 | 34.5 |
| a222oi_1 | !A1&A2&!B1&B2&C1&!C2 | channel | 0.5479 | 2.441 | 77.6% | channel | 46.75 | 84.38 | 44.6% | 85.3 | 34.6 |
| a222oi_1 | !A1&A2&!B1&B2&C1&C2 | n-well | 5.415 | 7.944 | 31.8% | channel | 31.84 | 2482 | 98.7% | 5.88 | 312 |
| a222oi_1 | !A1&A2&B1&!B2&!C1&!C2 | channel | 0.367 | 1.677 | 78.1% | channel | 34.41 | 61.34 | 43.9% | 93.8 | 36.6 |
| a222oi_1 | !A1&A2&B1&!B2&!C1&C2 | channel | 0.5479 | 2.198 | 75.1% | channel | 46.75 | 77.79 | 39.9% | 85.3 | 35.4 |
| a222oi_1 | !A1&A2&B1&!B2&C1&!C2 | channel | 0.5021 | 2.249 | 77.7% | channel | 44.79 | 79.8 | 43.9% | 89.2 | 35.5 |
| a222oi_1 | !A1&A2&B1&!B2&C1&C2 | n-well | 5.415 | 7.944 | 31.8% | channel | 31.84 | 2482 | 98.7% | 5.88 | 312 |
| a222oi_1 | !A1&A2&B1&B2&!C1&!C2 | n-well | 0.2431 | 2.439 | 90.0% | channel | 24.59 | 1082 | 97.7% | 101 | 444 |
| a222oi_1 | !A1&A2&B1&B2&!C1&C2 | n-well | 2.986 | 2.372 | 25.9% | channel | 27.1 | 1050 | 97.4% | 9.07 | 443 |
| a222oi_1 | !A1&A2&B1&B2&C1&!C2 | n-well | 2.986 | 2.372 | 25.9% | channel | 27.1 | 1050 | 97.4% | 9.07 | 443 |
| a222oi_1 | !A1&A2&B1&B2&C1&C2 | n-well | 5.403 | 0.2728 | 1880.5% | n-well | 15.7 | 227.2 | 93.1% | 2.91 | 833 |
| a222oi_1 | A1&!A2&!B1&!B2&!C1&!C2 | channel | 0.1865 | 0.6181 | 69.8% | channel | 22.76 | 30.96 | 26.5% | 122 | 50.1 |
| a222oi_1 | A1&!A2&!B1&!B2&!C1&C2 | channel | 0.3674 | 1.139 | 67.8% | channel | 35.1 | 47.41 | 26.0% | 95.5 | 41.6 |
| a222oi_1 | A1&!A2&!B1&!B2&C1&!C2 | channel | 0.3216 | 1.191 | 73.0% | channel | 33.13 | 49.43 | 33.0% | 103 | 41.5 |
| a222oi_1 | A1&!A2&!B1&!B2&C1&C2 | n-well | 5.415 | 7.944 | 31.8% | channel | 31.84 | 2482 | 98.7% | 5.88 | 312 |
| a222oi_1 | A1&!A2&!B1&B2&!C1&!C2 | channel | 0.3674 | 1.473 | 75.1% | channel | 35.1 | 56.28 | 37.6% | 95.5 | 38.2 |
| a222oi_1 | A1&!A2&!B1&B2&!C1&C2 | channel | 0.5482 | 1.995 | 72.5% | channel | 47.43 | 72.73 | 34.8% | 86.5 | 36.5 |
| a222oi_1 | A1&!A2&!B1&B2&C1&!C2 | channel | 0.5024 | 2.046 | 75.4% | channel | 45.47 | 74.74 | 39.2% | 90.5 | 36.5 |
| a222oi_1 | A1&!A2&!B1&B2&C1&C2 | n-well | 5.415 | 7.944 | 31.8% | channel | 31.84 | 2482 | 98.7% | 5.88 | 312 |
| a222oi_1 | A1&!A2&B1&!B2&!C1&!C2 | channel | 0.3216 | 1.282 | 74.9% | channel | 33.13 | 51.7 | 35.9% | 103 | 40.3 |
| a222oi_1 | A1&!A2&B1&!B2&!C1&C2 | channel | 0.5024 | 1.803 | 72.1% | channel | 45.47 | 68.16 | 33.3% | 90.5 | 37.8 |
| a222oi_1 | A1&!A2&B1&!B2&C1&!C2 | channel | 0.4566 | 1.854 | 75.4% | channel | 43.51 | 70.17 | 38.0% | 95.3 | 37.8 |
| a222oi_1 | A1&!A2&B1&!B2&C1&C2 | n-well | 5.415 | 7.944 | 31.8% | channel | 31.84 | 2482 | 98.7% | 5.88 | 312 |
| a222oi_1 | A1&!A2&B1&B2&!C1&!C2 | n-well | 0.2431 | 2.439 | 90.0% | channel | 24.59 | 1082 | 97.7% | 101 | 444 |
| a222oi_1 | A1&!A2&B1&B2&!C1&C2 | n-well | 2.986 | 2.372 | 25.9% | channel | 27.1 | 1050 | 97.4% | 9.07 | 443 |
| a222oi_1 | A1&!A2&B1&B2&C1&!C2 | n-well | 2.986 | 2.372 | 25.9% | channel | 27.1 | 1050 | 97.4% | 9.07 | 443 |
| a222oi_1 | A1&!A2&B1&B2&C1&C2 | n-well | 5.403 | 0.2728 | 1880.5% | n-well | 15.7 | 227.2 | 93.1% | 2.91 | 833 |
| a222oi_1 | A1&A2&!B1&!B2&!C1&!C2 | n-well | 0.1923 | 2.283 | 91.6% | n-well | 31.09 | 1030 | 97.0% | 162 | 451 |
| a222oi_1 | A1&A2&!B1&!B2&!C1&C2 | n-well | 2.959 | 2.264 | 30.7% | n-well | 33.78 | 1017 | 96.7% | 11.4 | 449 |
| a222oi_1 | A1&A2&!B1&!B2&C1&!C2 | n-well | 2.959 | 2.264 | 30.7% | n-well | 33.78 | 1017 | 96.7% | 11.4 | 449 |
| a222oi_1 | A1&A2&!B1&!B2&C1&C2 | n-well | 5.405 | 0.2735 | 1876.2% | n-well | 18.84 | 231.4 | 91.9% | 3.49 | 846 |
| a222oi_1 | A1&A2&!B1&B2&!C1&!C2 | n-well | 0.332 | 2.181 | 84.8% | n-well | 31.18 | 989.6 | 96.8% | 93.9 | 454 |
| a222oi_1 | A1&A2&!B1&B2&!C1&C2 | n-well | 3.077 | 2.174 | 41.5% | n-well | 33.88 | 985.1 | 96.6% | 11 | 453 |
| a222oi_1 | A1&A2&!B1&B2&C1&!C2 | n-well | 3.077 | 2.174 | 41.6% | n-well | 33.88 | 985.1 | 96.6% | 11 | 453 |
| a222oi_1 | A1&A2&!B1&B2&C1&C2 | n-well | 5.405 | 0.2735 | 1876.2% | n-well | 18.84 | 231.4 | 91.9% | 3.49 | 846 |
| a222oi_1 | A1&A2&B1&!B2&!C1&!C2 | n-well | 0.3324 | 2.258 | 85.3% | n-well | 31.18 | 1013 | 96.9% | 93.8 | 449 |
| a222oi_1 | A1&A2&B1&!B2&!C1&C2 | n-well | 3.077 | 2.243 | 37.2% | n-well | 33.88 | 1005 | 96.6% | 11 | 448 |
| a222oi_1 | A1&A2&B1&!B2&C1&!C2 | n-well | 3.077 | 2.243 | 37.2% | n-well | 33.88 | 1005 | 96.6% | 11 | 448 |
| a222oi_1 | A1&A2&B1&!B2&C1&C2 | n-well | 5.405 | 0.2733 | 1877.6% | n-well | 18.84 | 231.4 | 91.9% | 3.49 | 847 |
| a222oi_1 | A1&A2&B1&B2&!C1&!C2 | n-well | 0.2364 | 0.2621 | 9.8% | n-well | 14.83 | 212.4 | 93.0% | 62.7 | 810 |
| a222oi_1 | A1&A2&B1&B2&!C1&C2 | n-well | 2.98 | 0.2613 | 1040.5% | n-well | 17.6 | 211.5 | 91.7% | 5.91 | 809 |
| a222oi_1 | A1&A2&B1&B2&C1&!C2 | n-well | 2.98 | 0.2613 | 1040.6% | n-well | 17.6 | 211.5 | 91.7% | 5.91 | 809 |
| a222oi_1 | A1&A2&B1&B2&C1&C2 | n-well | 5.403 | 0.234 | 2208.8% | n-well | 15.12 | 124.8 | 87.9% | 2.8 | 533 |
| ebufn_4 | !A&!TE_B | n-well | 11.24 | 4.405 | 155.1% | channel | 88.74 | 1894 | 95.3% | 7.9 | 430 |
| ebufn_4 | !A&TE_B | n-well | 3.091 | 6.067 | 49.1% | channel | 52.8 | 1241 | 95.7% | 17.1 | 205 |
| ebufn_4 | A&!TE_B | n-well | 3.729 | 5.83 | 36.0% | channel | 97.48 | 1309 | 92.6% | 26.1 | 225 |
| ebufn_4 | A&TE_B | n-well | 5.467 | 7.453 | 26.6% | channel | 48.27 | 2356 | 98.0% | 8.83 | 316 |
| nor2_1 | !A&!B | channel | 0.4082 | 0.5535 | 26.3% | channel | 32.02 | 38.84 | 17.6% | 78.4 | 70.2 |
| nor2_1 | !A&B | n-well | 2.708 | 4.253 | 36.3% | channel | 15.92 | 1297 | 98.8% | 5.88 | 305 |
| nor2_1 | A&!B | n-well | 0.1214 | 2.769 | 95.6% | channel | 12.06 | 954.8 | 98.7% | 99.3 | 345 |
| nor2_1 | A&B | n-well | 2.701 | 0.3034 | 790.4% | n-well | 7.713 | 202.6 | 96.2% | 2.86 | 668 |
| dfxtp_1 | !CLK&!D&!Q | n-well | 16.47 | 8.052 | 104.6% | channel | 94.28 | 2550 | 96.3% | 5.72 | 317 |
| dfxtp_1 | !CLK&!D&Q | n-well | 12.4 | 8.397 | 47.7% | channel | 102.5 | 2417 | 95.8% | 8.27 | 288 |
| dfxtp_1 | !CLK&D&!Q | n-well | 18.12 | 9.23 | 96.3% | channel | 106.6 | 3280 | 96.7% | 5.88 | 355 |
| dfxtp_1 | !CLK&D&Q | n-well | 13.9 | 8.149 | 70.5% | channel | 94.51 | 2610 | 96.4% | 6.8 | 320 |
| dfxtp_1 | CLK&!D&!Q | n-well | 12.32 | 8.047 | 53.1% | channel | 91.49 | 2277 | 96.0% | 7.43 | 283 |
| dfxtp_1 | CLK&!D&Q | n-well | 10.08 | 8.468 | 19.0% | channel | 102.7 | 2577 | 96.0% | 10.2 | 304 |
| dfxtp_1 | CLK&D&!Q | n-well | 20.44 | 9.126 | 124.0% | channel | 106.2 | 3057 | 96.5% | 5.2 | 335 |
| dfxtp_1 | CLK&D&Q | n-well | 18.05 | 8.041 | 124.4% | channel | 97.19 | 2735 | 96.4% | 5.39 | 340 |
| sdfxtp_1 | !CLK&!D&!SCD&!SCE&!Q | n-well | 16.53 | 8.454 | 95.5% | channel | 104 | 2481 | 95.8% | 6.29 | 294 |
| sdfxtp_1 | !CLK&!D&!SCD&!SCE&Q | n-well | 12.46 | 9.081 | 37.2% | channel | 112.1 | 2455 | 95.4% | 9 | 270 |
| sdfxtp_1 | !CLK&!D&!SCD&SCE&!Q | n-well | 19.05 | 9.193 | 107.2% | channel | 111.2 | 3055 | 96.4% | 5.84 | 332 |
| sdfxtp_1 | !CLK&!D&!SCD&SCE&Q | n-well | 14.98 | 9.82 | 52.5% | channel | 119.3 | 3028 | 96.1% | 7.96 | 308 |
| sdfxtp_1 | !CLK&!D&SCD&!SCE&!Q | n-well | 16.58 | 8.94 | 85.5% | channel | 108.3 | 2496 | 95.7% | 6.53 | 279 |
| sdfxtp_1 | !CLK&!D&SCD&!SCE&Q | n-well | 12.51 | 9.567 | 30.8% | channel | 116.4 | 2470 | 95.3% | 9.3 | 258 |
| sdfxtp_1 | !CLK&!D&SCD&SCE&!Q | n-well | 16.92 | 10.92 | 54.9% | channel | 135 | 3992 | 96.6% | 7.98 | 366 |
| sdfxtp_1 | !CLK&!D&SCD&SCE&Q | n-well | 12.69 | 10.13 | 25.3% | channel | 122.8 | 3429 | 96.4% | 9.67 | 338 |
| sdfxtp_1 | !CLK&D&!SCD&!SCE&!Q | n-well | 19.29 | 9.776 | 97.3% | channel | 133.6 | 3356 | 96.0% | 6.93 | 343 |
| sdfxtp_1 | !CLK&D&!SCD&!SCE&Q | n-well | 15.06 | 8.99 | 67.5% | channel | 121.4 | 2794 | 95.7% | 8.06 | 311 |
| sdfxtp_1 | !CLK&D&!SCD&SCE&!Q | n-well | 19.08 | 9.565 | 99.5% | channel | 115.3 | 3067 | 96.2% | 6.04 | 321 |
| sdfxtp_1 | !CLK&D&!SCD&SCE&Q | n-well | 15.01 | 10.19 | 47.3% | channel | 123.4 | 3041 | 95.9% | 8.22 | 298 |
| sdfxtp_1 | !CLK&D&SCD&!SCE&!Q | n-well | 19.28 | 9.319 | 106.9% | channel | 126.4 | 3122 | 96.0% | 6.56 | 335 |
| sdfxtp_1 | !CLK&D&SCD&!SCE&Q | n-well | 15.05 | 8.533 | 76.4% | channel | 114.2 | 2559 | 95.5% | 7.58 | 300 |
| sdfxtp_1 | !CLK&D&SCD&SCE&!Q | n-well | 19.36 | 10.57 | 83.1% | channel | 130.7 | 3794 | 96.6% | 6.75 | 359 |
| sdfxtp_1 | !CLK&D&SCD&SCE&Q | n-well | 15.13 | 9.787 | 54.6% | channel | 118.5 | 3231 | 96.3% | 7.83 | 330 |
| sdfxtp_1 | CLK&!D&!SCD&!SCE&!Q | n-well | 12.38 | 8.548 | 44.8% | channel | 101.2 | 2268 | 95.5% | 8.18 | 265 |
| sdfxtp_1 | CLK&!D&!SCD&!SCE&Q | n-well | 10.14 | 9.312 | 8.9% | channel | 112.2 | 2770 | 95.9% | 11.1 | 297 |
| sdfxtp_1 | CLK&!D&!SCD&SCE&!Q | n-well | 14.89 | 9.287 | 60.4% | channel | 108.4 | 2842 | 96.2% | 7.27 | 306 |
| sdfxtp_1 | CLK&!D&!SCD&SCE&Q | n-well | 12.66 | 10.05 | 25.9% | channel | 119.4 | 3343 | 96.4% | 9.43 | 333 |
| sdfxtp_1 | CLK&!D&SCD&!SCE&!Q | n-well | 12.43 | 9.034 | 37.6% | channel | 105.5 | 2283 | 95.4% | 8.49 | 253 |
| sdfxtp_1 | CLK&!D&SCD&!SCE&Q | n-well | 10.19 | 9.798 | 4.0% | channel | 116.5 | 2785 | 95.8% | 11.4 | 284 |
| sdfxtp_1 | CLK&!D&SCD&SCE&!Q | n-well | 19.24 | 11.07 | 73.7% | channel | 134.6 | 3970 | 96.6% | 7 | 359 |
| sdfxtp_1 | CLK&!D&SCD&SCE&Q | n-well | 16.84 | 10.04 | 67.8% | channel | 125.4 | 3561 | 96.5% | 7.44 | 355 |
| sdfxtp_1 | CLK&D&!SCD&!SCE&!Q | n-well | 21.61 | 9.932 | 117.5% | channel | 133.2 | 3335 | 96.0% | 6.17 | 336 |
| sdfxtp_1 | CLK&D&!SCD&!SCE&Q | n-well | 19.21 | 8.895 | 116.0% | channel | 124 | 2926 | 95.8% | 6.45 | 329 |
| sdfxtp_1 | CLK&D&!SCD&SCE&!Q | n-well | 14.93 | 9.659 | 54.6% | channel | 112.4 | 2854 | 96.1% | 7.53 | 295 |
| sdfxtp_1 | CLK&D&!SCD&SCE&Q | n-well | 12.69 | 10.42 | 21.8% | channel | 123.5 | 3356 | 96.3% | 9.73 | 322 |
| sdfxtp_1 | CLK&D&SCD&!SCE&!Q | n-well | 21.6 | 9.475 | 127.9% | channel | 126 | 3100 | 95.9% | 5.83 | 327 |
| sdfxtp_1 | CLK&D&SCD&!SCE&Q | n-well | 19.21 | 8.438 | 127.6% | channel | 116.7 | 2691 | 95.7% | 6.08 | 319 |
| sdfxtp_1 | CLK&D&SCD&SCE&!Q | n-well | 21.68 | 10.73 | 102.0% | channel | 130.3 | 3772 | 96.5% | 6.01 | 352 |
| sdfxtp_1 | CLK&D&SCD&SCE&Q | n-well | 19.28 | 9.692 | 99.0% | channel | 121.1 | 3364 | 96.4% | 6.28 | 347 |
| buf_1 | !A | n-well | 2.75 | 1.181 | 132.9% | channel | 27.53 | 150.6 | 81.7% | 10 | 128 |
| buf_1 | A | n-well | 2.75 | 1.181 | 132.9% | channel | 27.53 | 150.6 | 81.7% | 10 | 128 |
| buf_2 | !A | n-well | 5.469 | 5.602 | 2.4% | channel | 34.07 | 1893 | 98.2% | 6.23 | 338 |
| buf_2 | A | n-well | 2.991 | 2.266 | 32.0% | channel | 46.64 | 713.1 | 93.5% | 15.6 | 315 |
| decap_8 | - | floor | -2.932e-05 | 3.24 | 100.0% | floor | -1.926e-05 | 4.223 | 100.0% | 0.657 | 1.3 |

By the mechanism at tt_025C_1v80:

| mechanism at tt_025C_1v80 | states | median error tt_025C_1v80 | median error tt_100C_1v80 | ours tt_100C_1v80 / tt_025C_1v80, least to greatest | kit tt_100C_1v80 / tt_025C_1v80, least to greatest |
|---|---|---|---|---|---|
| n-well | 106 | 54.6% | 96.4% | 2.8 to 162 | 128 to 847 |
| channel | 34 | 74.9% | 36.3% | 78.4 to 281 | 34.5 to 200 |
| floor | 1 | 100.0% | 100.0% | 0.657 to 0.657 | 1.3 to 1.3 |

