# Arc grids

Written by `urrail --config urrail.toml --arcs sample write at commit b5b2c64595dc`. For each arc and corner: the grid's rows and columns, the rows and columns that the refinement added, the largest load, the worst centre's miss over half of 5% or 2 ps after the refinement, and the transients of the grid's points.

## sky130_fd_sc_hd__buf_2

| corner | arc | grid | added | largest load (fF) | worst centre | transients |
|---|---|---|---|---|---|---|
| tt_085C_1v44 | X<A positive_unate | 9 x 7 | 2, 0 | 195.3 | 0.95 | 437 |
| tt_085C_1v62 | X<A positive_unate | 8 x 7 | 1, 0 | 253.2 | 0.93 | 366 |
| tt_085C_1v80 | X<A positive_unate | 10 x 8 | 3, 1 | 297.9 | 0.77 | 552 |
| tt_085C_1v98 | X<A positive_unate | 9 x 9 | 2, 2 | 335.6 | 0.91 | 537 |
| tt_025C_1v80 | X<A positive_unate | 10 x 7 | 3, 0 | 282.2 | 0.75 | 498 |

## sky130_fd_sc_hd__ebufn_4

| corner | arc | grid | added | largest load (fF) | worst centre | transients |
|---|---|---|---|---|---|---|
| tt_085C_1v44 | Z<A positive_unate | 8 x 7 | 1, 0 | 179.1 | 0.85 | 366 |
| tt_085C_1v44 | Z<TE_B negative_unate three_state_enable | 8 x 8 | 1, 1 | 179.1 | 0.81 | 379 |
| tt_085C_1v44 | Z<TE_B positive_unate three_state_disable | 10 x 7 | 3, 0 | 179.1 | 2.53 | 450 |
| tt_085C_1v62 | Z<A positive_unate | 8 x 7 | 1, 0 | 237.3 | 0.84 | 367 |
| tt_085C_1v62 | Z<TE_B negative_unate three_state_enable | 9 x 9 | 2, 2 | 237.3 | 0.80 | 475 |
| tt_085C_1v62 | Z<TE_B positive_unate three_state_disable | 10 x 7 | 3, 0 | 237.3 | 2.00 | 451 |
| tt_085C_1v80 | Z<A positive_unate | 8 x 7 | 1, 0 | 288.4 | 1.00 | 359 |
| tt_085C_1v80 | Z<TE_B negative_unate three_state_enable | 9 x 10 | 2, 3 | 288.4 | 0.91 | 525 |
| tt_085C_1v80 | Z<TE_B positive_unate three_state_disable | 10 x 7 | 3, 0 | 288.4 | 1.60 | 472 |
| tt_085C_1v98 | Z<A positive_unate | 8 x 7 | 1, 0 | 332 | 0.97 | 356 |
| tt_085C_1v98 | Z<TE_B negative_unate three_state_enable | 10 x 10 | 3, 3 | 332 | 1.68 | 583 |
| tt_085C_1v98 | Z<TE_B positive_unate three_state_disable | 10 x 10 | 3, 3 | 332 | 3.41 | 657 |
| tt_025C_1v80 | Z<A positive_unate | 8 x 7 | 1, 0 | 273.2 | 0.94 | 365 |
| tt_025C_1v80 | Z<TE_B negative_unate three_state_enable | 9 x 9 | 2, 2 | 273.2 | 0.76 | 484 |
| tt_025C_1v80 | Z<TE_B positive_unate three_state_disable | 10 x 7 | 3, 0 | 273.2 | 1.89 | 466 |

## sky130_fd_sc_hd__inv_1

| corner | arc | grid | added | largest load (fF) | worst centre | transients |
|---|---|---|---|---|---|---|
| tt_085C_1v44 | Y<A negative_unate | 10 x 10 | 3, 3 | 97.64 | 1.46 | 423 |
| tt_085C_1v62 | Y<A negative_unate | 10 x 10 | 3, 3 | 125.3 | 1.38 | 433 |
| tt_085C_1v80 | Y<A negative_unate | 10 x 10 | 3, 3 | 147.4 | 1.59 | 436 |
| tt_085C_1v98 | Y<A negative_unate | 10 x 10 | 3, 3 | 164.2 | 1.70 | 442 |
| tt_025C_1v80 | Y<A negative_unate | 10 x 10 | 3, 3 | 139.6 | 1.57 | 433 |

## sky130_fd_sc_hd__mux2i_2

| corner | arc | grid | added | largest load (fF) | worst centre | transients |
|---|---|---|---|---|---|---|
| tt_085C_1v44 | Y<A0 negative_unate | 10 x 8 | 3, 1 | 85.74 | 1.14 | 677 |
| tt_085C_1v44 | Y<A1 negative_unate | 10 x 8 | 3, 1 | 85.74 | 1.16 | 674 |
| tt_085C_1v44 | Y<S negative_unate | 8 x 7 | 1, 0 | 85.74 | 0.82 | 239 |
| tt_085C_1v44 | Y<S positive_unate | 7 x 7 | 0, 0 | 85.74 | 0.74 | 259 |
| tt_085C_1v62 | Y<A0 negative_unate | 10 x 9 | 3, 2 | 114.9 | 1.06 | 762 |
| tt_085C_1v62 | Y<A1 negative_unate | 10 x 9 | 3, 2 | 114.9 | 1.06 | 763 |
| tt_085C_1v62 | Y<S negative_unate | 9 x 9 | 2, 2 | 114.9 | 0.85 | 342 |
| tt_085C_1v62 | Y<S positive_unate | 7 x 7 | 0, 0 | 114.9 | 0.81 | 260 |
| tt_085C_1v80 | Y<A0 negative_unate | 10 x 9 | 3, 2 | 139.6 | 1.16 | 772 |
| tt_085C_1v80 | Y<A1 negative_unate | 10 x 9 | 3, 2 | 139.6 | 1.13 | 768 |
| tt_085C_1v80 | Y<S negative_unate | 9 x 9 | 2, 2 | 139.6 | 0.93 | 350 |
| tt_085C_1v80 | Y<S positive_unate | 7 x 7 | 0, 0 | 139.6 | 0.85 | 259 |
| tt_085C_1v98 | Y<A0 negative_unate | 10 x 10 | 3, 3 | 160.7 | 1.04 | 863 |
| tt_085C_1v98 | Y<A1 negative_unate | 10 x 10 | 3, 3 | 160.7 | 1.03 | 862 |
| tt_085C_1v98 | Y<S negative_unate | 10 x 10 | 3, 3 | 160.7 | 0.83 | 440 |
| tt_085C_1v98 | Y<S positive_unate | 7 x 7 | 0, 0 | 160.7 | 0.89 | 255 |
| tt_025C_1v80 | Y<A0 negative_unate | 10 x 10 | 3, 3 | 133.7 | 1.17 | 843 |
| tt_025C_1v80 | Y<A1 negative_unate | 10 x 10 | 3, 3 | 133.7 | 1.17 | 841 |
| tt_025C_1v80 | Y<S negative_unate | 9 x 9 | 2, 2 | 133.7 | 0.97 | 353 |
| tt_025C_1v80 | Y<S positive_unate | 7 x 7 | 0, 0 | 133.7 | 0.91 | 262 |

## sky130_fd_sc_hd__nand2_1

| corner | arc | grid | added | largest load (fF) | worst centre | transients |
|---|---|---|---|---|---|---|
| tt_085C_1v44 | Y<A negative_unate | 10 x 10 | 3, 3 | 96.59 | 1.51 | 424 |
| tt_085C_1v44 | Y<B negative_unate | 10 x 9 | 3, 2 | 96.59 | 1.13 | 392 |
| tt_085C_1v62 | Y<A negative_unate | 10 x 10 | 3, 3 | 123.9 | 1.24 | 428 |
| tt_085C_1v62 | Y<B negative_unate | 10 x 10 | 3, 3 | 123.9 | 1.07 | 428 |
| tt_085C_1v80 | Y<A negative_unate | 10 x 10 | 3, 3 | 145.8 | 1.14 | 426 |
| tt_085C_1v80 | Y<B negative_unate | 10 x 10 | 3, 3 | 145.8 | 1.08 | 426 |
| tt_085C_1v98 | Y<A negative_unate | 10 x 10 | 3, 3 | 162.4 | 1.45 | 446 |
| tt_085C_1v98 | Y<B negative_unate | 10 x 10 | 3, 3 | 162.4 | 1.25 | 440 |
| tt_025C_1v80 | Y<A negative_unate | 10 x 10 | 3, 3 | 138.1 | 1.44 | 432 |
| tt_025C_1v80 | Y<B negative_unate | 10 x 10 | 3, 3 | 138.1 | 1.18 | 429 |
