Written by `urrail --config urrail.toml verify at commit de648b1a31bc`.

# Leakage against the kit's tables

Each state's leakage is the sum of our `leakage_power` groups over every pg_pin, against the kit's single value for that `when`. The relative error is |ours - kit| / kit.

## tt_025C_1v80

Gate G is 50.0% on each cell's median and on the library figure.

| cell | states | median error | least | greatest | gate |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__mux2i_2 | 8 | 44.7% | 6.4% | 183.0% | pass |
| sky130_fd_sc_hd__fa_1 | 8 | 28.5% | 1.5% | 700.2% | pass |
| sky130_fd_sc_hd__inv_1 | 2 | 39.4% | 4.6% | 74.1% | pass |
| sky130_fd_sc_hd__nand2_1 | 4 | 30.1% | 26.7% | 39.8% | pass |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 2 | 132.9% | 132.9% | 132.9% | miss |

Library figure (median of the cells' medians, each cell once): 39.4%, pass. Median pooled over every state: 41.8%.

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

| cell | states | median error | least | greatest |
|---|---|---|---|---|
| sky130_fd_sc_hd__mux2i_2 | 8 | 95.0% | 32.2% | 97.4% |
| sky130_fd_sc_hd__fa_1 | 8 | 97.2% | 94.1% | 98.3% |
| sky130_fd_sc_hd__inv_1 | 2 | 53.1% | 6.9% | 99.3% |
| sky130_fd_sc_hd__nand2_1 | 4 | 16.6% | 15.5% | 98.9% |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 2 | 81.7% | 81.7% | 81.7% |

Library figure (median of the cells' medians, each cell once): 81.7%. Median pooled over every state: 96.6%.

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

