# Release

Written by `urrail --config urrail.toml --signoff urrail release at commit b5b2c64595dc`. Each cell of the list, whether it is in the released files of every corner, and why a cell was left out.

| cell | released | reason |
|---|---|---|
| sky130_fd_sc_hd__mux2i_2 | yes |  |
| sky130_fd_sc_hd__fa_1 | no | a logic cell without timing groups, outside the arcs of this run, in a library that times its other cells |
| sky130_fd_sc_hd__inv_1 | yes |  |
| sky130_fd_sc_hd__nand2_1 | yes |  |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | no | misses a check of urrail verify (build/reports/misses.txt) |
| sky130_fd_sc_hd__a222oi_1 | no | misses a check of urrail verify (build/reports/misses.txt) |
| sky130_fd_sc_hd__ebufn_4 | no | timed path nand_b_mux_a1 at tt_085C_1v62 from a fall at its input misses by 10.01%, since OpenSTA reads sky130_fd_sc_hd__ebufn_4 at its own output capacitance more than its tables' load |
| sky130_fd_sc_hd__nor2_1 | no | misses a check of urrail verify (build/reports/misses.txt) |
| sky130_fd_sc_hd__dfxtp_1 | no | misses a check of urrail verify (build/reports/misses.txt) |
| sky130_fd_sc_hd__sdfxtp_1 | no | misses a check of urrail verify (build/reports/misses.txt) |
| sky130_fd_sc_hd__buf_1 | no | misses a check of urrail verify (build/reports/misses.txt) |
| sky130_fd_sc_hd__buf_2 | yes |  |
| sky130_fd_sc_hd__decap_8 | no | misses a check of urrail verify (build/reports/misses.txt) |
