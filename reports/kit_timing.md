# Kit timing

Written by `urrail --config urrail.toml --signoff urrail release at commit b5b2c64595dc` from signoff's `build/signoff/compare/models/reference.tt_025C_1v80.csv`. Each cell's median relative error of its delays and transitions against the kit's tables at tt_025C_1v80, over every entry that signoff compared, and by table. A cell over 10.00% is left out of every released corner, and `release.md` gives each cell's release with every other reason.

| cell | entries | median | cell_rise | cell_fall | rise_transition | fall_transition | within |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_2 | 280 | 7.25% | 3.27% | 9.03% | 9.57% | 3.95% | yes |
| sky130_fd_sc_hd__ebufn_4 | 276 | 8.50% | 6.63% | 8.36% | 13.00% | 8.55% | yes |
| sky130_fd_sc_hd__inv_1 | 400 | 9.35% | 25.82% | 3.77% | 12.61% | 3.44% | yes |
| sky130_fd_sc_hd__mux2i_2 | 1176 | 9.32% | 11.52% | 5.13% | 16.63% | 8.35% | yes |
| sky130_fd_sc_hd__nand2_1 | 800 | 8.44% | 17.56% | 5.11% | 14.48% | 6.47% | yes |

The kit indexes the tables of sky130_fd_sc_hd__ebufn_4's Z by the total load, from 5.7039 fF with Z's own 5.204 fF in it, where ours hold the load outside the cell, so sky130_fd_sc_hd__ebufn_4's median carries that offset, which can only raise it.
