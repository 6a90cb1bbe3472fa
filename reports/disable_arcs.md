# Three-state disable arcs

Written by `urrail --config urrail.toml --arcs sample --signoff urrail verify at commit b5b2c64595dc`. Each disable arc's cell_rise and cell_fall at the middle grid point and at the centre of the grid cell below it, against direct runs of the arc bench's definition on a fresh extraction. Bound: 5% or 2 ps, whichever is larger. A ratio is the error over the bound.

## sky130_fd_sc_hd__ebufn_4

| corner | arc | table | point | transition (ps) | load (fF) | written (ps) | direct (ps) | ratio |
|---|---|---|---|---|---|---|---|---|
| tt_085C_1v44 | Z<TE_B positive_unate three_state_disable | cell_rise | grid | 122.5 | 9.462 | 124.9 | 124.8 | 0.01 |
| tt_085C_1v44 | Z<TE_B positive_unate three_state_disable | rise_transition | grid | 122.5 | 9.462 | 51.52 | 51.36 | 0.06 |
| tt_085C_1v44 | Z<TE_B positive_unate three_state_disable | cell_rise | centre | 105.1 | 6.507 | 117 | 116.9 | 0.01 |
| tt_085C_1v44 | Z<TE_B positive_unate three_state_disable | rise_transition | centre | 105.1 | 6.507 | 47.62 | 47.25 | 0.16 |
| tt_085C_1v44 | Z<TE_B positive_unate three_state_disable | cell_fall | grid | 122.5 | 9.462 | 43.78 | 43.76 | 0.01 |
| tt_085C_1v44 | Z<TE_B positive_unate three_state_disable | fall_transition | grid | 122.5 | 9.462 | 82.57 | 82.57 | 0.00 |
| tt_085C_1v44 | Z<TE_B positive_unate three_state_disable | cell_fall | centre | 105.1 | 6.507 | 43.46 | 43.68 | 0.10 |
| tt_085C_1v44 | Z<TE_B positive_unate three_state_disable | fall_transition | centre | 105.1 | 6.507 | 71 | 71.07 | 0.02 |
| tt_085C_1v62 | Z<TE_B positive_unate three_state_disable | cell_rise | grid | 122.5 | 10.89 | 109 | 109 | 0.01 |
| tt_085C_1v62 | Z<TE_B positive_unate three_state_disable | rise_transition | grid | 122.5 | 10.89 | 47.3 | 47.16 | 0.06 |
| tt_085C_1v62 | Z<TE_B positive_unate three_state_disable | cell_rise | centre | 87.8 | 7.397 | 94.91 | 94.82 | 0.02 |
| tt_085C_1v62 | Z<TE_B positive_unate three_state_disable | rise_transition | centre | 87.8 | 7.397 | 39.44 | 38.03 | 0.71 |
| tt_085C_1v62 | Z<TE_B positive_unate three_state_disable | cell_fall | grid | 122.5 | 10.89 | 38.04 | 38.11 | 0.03 |
| tt_085C_1v62 | Z<TE_B positive_unate three_state_disable | fall_transition | grid | 122.5 | 10.89 | 76.59 | 76.68 | 0.02 |
| tt_085C_1v62 | Z<TE_B positive_unate three_state_disable | cell_fall | centre | 87.8 | 7.397 | 36.66 | 37.6 | 0.47 |
| tt_085C_1v62 | Z<TE_B positive_unate three_state_disable | fall_transition | centre | 87.8 | 7.397 | 55.18 | 54.74 | 0.16 |
| tt_085C_1v80 | Z<TE_B positive_unate three_state_disable | cell_rise | grid | 122.5 | 12.01 | 95.27 | 95.28 | 0.00 |
| tt_085C_1v80 | Z<TE_B positive_unate three_state_disable | rise_transition | grid | 122.5 | 12.01 | 42.16 | 42.16 | 0.00 |
| tt_085C_1v80 | Z<TE_B positive_unate three_state_disable | cell_rise | centre | 87.8 | 8.085 | 83.84 | 85.17 | 0.31 |
| tt_085C_1v80 | Z<TE_B positive_unate three_state_disable | rise_transition | centre | 87.8 | 8.085 | 34.44 | 34.86 | 0.21 |
| tt_085C_1v80 | Z<TE_B positive_unate three_state_disable | cell_fall | grid | 122.5 | 12.01 | 36.5 | 36.58 | 0.04 |
| tt_085C_1v80 | Z<TE_B positive_unate three_state_disable | fall_transition | grid | 122.5 | 12.01 | 72.36 | 72.48 | 0.03 |
| tt_085C_1v80 | Z<TE_B positive_unate three_state_disable | cell_fall | centre | 87.8 | 8.085 | 34.55 | 35.37 | 0.41 |
| tt_085C_1v80 | Z<TE_B positive_unate three_state_disable | fall_transition | centre | 87.8 | 8.085 | 51.84 | 51.44 | 0.16 |
| tt_085C_1v98 | Z<TE_B positive_unate three_state_disable | cell_rise | grid | 282.3 | 38.05 | 107.5 | 107.5 | 0.00 |
| tt_085C_1v98 | Z<TE_B positive_unate three_state_disable | rise_transition | grid | 282.3 | 38.05 | 63.99 | 63.97 | 0.01 |
| tt_085C_1v98 | Z<TE_B positive_unate three_state_disable | cell_rise | centre | 202.4 | 25.47 | 96.43 | 98.82 | 0.48 |
| tt_085C_1v98 | Z<TE_B positive_unate three_state_disable | rise_transition | centre | 202.4 | 25.47 | 51.3 | 52.46 | 0.44 |
| tt_085C_1v98 | Z<TE_B positive_unate three_state_disable | cell_fall | grid | 282.3 | 38.05 | 51.38 | 51.23 | 0.06 |
| tt_085C_1v98 | Z<TE_B positive_unate three_state_disable | fall_transition | grid | 282.3 | 38.05 | 170.2 | 170 | 0.02 |
| tt_085C_1v98 | Z<TE_B positive_unate three_state_disable | cell_fall | centre | 202.4 | 25.47 | 44.37 | 43.6 | 0.36 |
| tt_085C_1v98 | Z<TE_B positive_unate three_state_disable | fall_transition | centre | 202.4 | 25.47 | 119.5 | 118.1 | 0.22 |
