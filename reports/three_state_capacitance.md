# Three-state output capacitance

Written by `urrail --config urrail.toml --arcs sample --signoff urrail verify at commit b5b2c64595dc`. The written capacitance of each three-state output in each candidate file, against the charge over swing of a step on that output with the driver off, in a transient on a fresh extraction at that file's own temperature and voltage. A source on the output ramps it from one rail to the other in 2 ns, rising and falling, in every state that turns the output off, and its charge from the ramp's start to 1 ns after its end is divided by the swing. The transient figure is the mean over those states and both directions, as the written figure is the mean of an AC sweep over the same states and both rails. Bound: 10% of the transient figure. A ratio is the error over the bound. Each state's figure is given rising / falling.

## sky130_fd_sc_hd__ebufn_4

| corner | cell | pin | written (fF) | transient (fF) | error | ratio | states (fF) |
|---|---|---|---|---|---|---|---|
| tt_085C_1v44 | sky130_fd_sc_hd__ebufn_4 | Z | 9.001 | 9.059 | -0.63% | 0.06 | !A&TE_B: 8.107 / 8.948, A&TE_B: 10.11 / 9.071 |
| tt_085C_1v62 | sky130_fd_sc_hd__ebufn_4 | Z | 9.072 | 9.24 | -1.82% | 0.18 | !A&TE_B: 8.291 / 9.017, A&TE_B: 10.27 / 9.379 |
| tt_085C_1v80 | sky130_fd_sc_hd__ebufn_4 | Z | 9.057 | 9.377 | -3.41% | 0.34 | !A&TE_B: 8.431 / 9.067, A&TE_B: 10.4 / 9.616 |
| tt_085C_1v98 | sky130_fd_sc_hd__ebufn_4 | Z | 9.004 | 9.482 | -5.05% | 0.50 | !A&TE_B: 8.538 / 9.102, A&TE_B: 10.49 / 9.802 |
