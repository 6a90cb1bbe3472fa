# Internal energy

Written by `urrail --config urrail.toml --arcs sample --signoff urrail verify at commit 8c7b1931bffe`. Each internal_power table of each candidate file at the centre of its middle grid cell, off the grid in both axes, against the mean over the group's edges of direct transients of the arc bench's definition on a fresh extraction, integrated by verification's own code: each supply's level times its current over the window, less its power at the operating point over the window, less C_load V^2 on an output rise. Bound: 5% or 1 fJ, whichever is larger. A ratio is the error over the bound. The hand calculation drives the first combinational output rise into 10 times the output's own capacitance (from an AC sweep on the output at 100 MHz with the driver on) and holds the supplies' energy, less the operating point's power, to C_load V^2 plus the written energy within 5%, and the sum of every source's charge to 1% of the largest.

## sky130_fd_sc_hd__mux2i_2

| corner | group | table | transition (ps) | load (fF) | written (fJ) | direct (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| tt_085C_1v44 | Y<A0 negative_unate | rise_power VPWR | 162.4 | 10.99 | 14.529 | 14.52 | 0.01 |
| tt_085C_1v44 | Y<A0 negative_unate | fall_power VPWR | 162.4 | 10.99 | 2.6772 | 2.6935 | 0.02 |
| tt_085C_1v44 | Y<A1 negative_unate | rise_power VPWR | 162.4 | 10.99 | 14.595 | 14.585 | 0.01 |
| tt_085C_1v44 | Y<A1 negative_unate | fall_power VPWR | 162.4 | 10.99 | 2.8444 | 2.861 | 0.02 |
| tt_085C_1v44 | Y<S negative_unate | rise_power VPWR | 202.4 | 4.663 | 19.465 | 19.42 | 0.04 |
| tt_085C_1v44 | Y<S negative_unate | fall_power VPWR | 202.4 | 4.663 | 14.359 | 14.33 | 0.03 |
| tt_085C_1v44 | A0 alone | rise_power VPWR | 167.7 | 0.5 | -2.8907 | -2.8869 | 0.00 |
| tt_085C_1v44 | A0 alone | fall_power VPWR | 167.7 | 0.5 | 4.2328 | 4.2561 | 0.02 |
| tt_085C_1v44 | A1 alone | rise_power VPWR | 167.7 | 0.5 | -2.8108 | -2.7947 | 0.02 |
| tt_085C_1v44 | A1 alone | fall_power VPWR | 167.7 | 0.5 | 4.368 | 4.3895 | 0.02 |
| tt_085C_1v44 | S alone | rise_power VPWR | 167.7 | 0.5 | -0.1256 | -0.20133 | 0.08 |
| tt_085C_1v44 | S alone | fall_power VPWR | 167.7 | 0.5 | 12.919 | 12.833 | 0.09 |
| tt_085C_1v62 | Y<A0 negative_unate | rise_power VPWR | 202.4 | 13.17 | 18.702 | 18.638 | 0.06 |
| tt_085C_1v62 | Y<A0 negative_unate | fall_power VPWR | 202.4 | 13.17 | 3.202 | 3.1898 | 0.01 |
| tt_085C_1v62 | Y<A1 negative_unate | rise_power VPWR | 202.4 | 13.17 | 18.775 | 18.711 | 0.06 |
| tt_085C_1v62 | Y<A1 negative_unate | fall_power VPWR | 202.4 | 13.17 | 3.3891 | 3.377 | 0.01 |
| tt_085C_1v62 | Y<S negative_unate | rise_power VPWR | 202.4 | 13.17 | 25.308 | 25.264 | 0.04 |
| tt_085C_1v62 | Y<S negative_unate | fall_power VPWR | 202.4 | 13.17 | 18.532 | 18.492 | 0.04 |
| tt_085C_1v62 | A0 alone | rise_power VPWR | 167.7 | 0.5 | -3.6712 | -3.6642 | 0.01 |
| tt_085C_1v62 | A0 alone | fall_power VPWR | 167.7 | 0.5 | 5.5009 | 5.5219 | 0.02 |
| tt_085C_1v62 | A1 alone | rise_power VPWR | 167.7 | 0.5 | -3.5587 | -3.534 | 0.02 |
| tt_085C_1v62 | A1 alone | fall_power VPWR | 167.7 | 0.5 | 5.676 | 5.6961 | 0.02 |
| tt_085C_1v62 | S alone | rise_power VPWR | 167.7 | 0.5 | -0.29437 | -0.4189 | 0.12 |
| tt_085C_1v62 | S alone | fall_power VPWR | 167.7 | 0.5 | 16.711 | 16.58 | 0.13 |
| tt_085C_1v80 | Y<A0 negative_unate | rise_power VPWR | 242.4 | 14.86 | 23.571 | 23.541 | 0.03 |
| tt_085C_1v80 | Y<A0 negative_unate | fall_power VPWR | 242.4 | 14.86 | 3.8846 | 3.8963 | 0.01 |
| tt_085C_1v80 | Y<A1 negative_unate | rise_power VPWR | 242.4 | 14.86 | 23.65 | 23.621 | 0.02 |
| tt_085C_1v80 | Y<A1 negative_unate | fall_power VPWR | 242.4 | 14.86 | 4.086 | 4.0979 | 0.01 |
| tt_085C_1v80 | Y<S negative_unate | rise_power VPWR | 202.4 | 14.86 | 31.96 | 31.895 | 0.04 |
| tt_085C_1v80 | Y<S negative_unate | fall_power VPWR | 202.4 | 14.86 | 23.27 | 23.213 | 0.05 |
| tt_085C_1v80 | A0 alone | rise_power VPWR | 167.7 | 0.5 | -4.5416 | -4.5428 | 0.00 |
| tt_085C_1v80 | A0 alone | fall_power VPWR | 167.7 | 0.5 | 6.9309 | 6.9561 | 0.03 |
| tt_085C_1v80 | A1 alone | rise_power VPWR | 167.7 | 0.5 | -4.3934 | -4.3678 | 0.03 |
| tt_085C_1v80 | A1 alone | fall_power VPWR | 167.7 | 0.5 | 7.1575 | 7.1797 | 0.02 |
| tt_085C_1v80 | S alone | rise_power VPWR | 167.7 | 0.5 | -0.36306 | -0.55526 | 0.19 |
| tt_085C_1v80 | S alone | fall_power VPWR | 167.7 | 0.5 | 21.14 | 20.957 | 0.17 |
| tt_085C_1v98 | Y<A0 negative_unate | rise_power VPWR | 242.4 | 19.84 | 29.581 | 29.538 | 0.03 |
| tt_085C_1v98 | Y<A0 negative_unate | fall_power VPWR | 242.4 | 19.84 | 5.2261 | 5.206 | 0.02 |
| tt_085C_1v98 | Y<A1 negative_unate | rise_power VPWR | 242.4 | 19.84 | 29.669 | 29.629 | 0.03 |
| tt_085C_1v98 | Y<A1 negative_unate | fall_power VPWR | 242.4 | 19.84 | 5.4474 | 5.4265 | 0.02 |
| tt_085C_1v98 | Y<S negative_unate | rise_power VPWR | 242.4 | 19.84 | 40.002 | 39.957 | 0.02 |
| tt_085C_1v98 | Y<S negative_unate | fall_power VPWR | 242.4 | 19.84 | 29.201 | 29.172 | 0.02 |
| tt_085C_1v98 | A0 alone | rise_power VPWR | 167.7 | 0.5 | -5.5095 | -5.5196 | 0.01 |
| tt_085C_1v98 | A0 alone | fall_power VPWR | 167.7 | 0.5 | 8.5219 | 8.5479 | 0.03 |
| tt_085C_1v98 | A1 alone | rise_power VPWR | 167.7 | 0.5 | -5.3175 | -5.293 | 0.02 |
| tt_085C_1v98 | A1 alone | fall_power VPWR | 167.7 | 0.5 | 8.802 | 8.8284 | 0.03 |
| tt_085C_1v98 | S alone | rise_power VPWR | 167.7 | 0.5 | -0.16066 | -0.45504 | 0.29 |
| tt_085C_1v98 | S alone | fall_power VPWR | 167.7 | 0.5 | 26.397 | 26.132 | 0.20 |

| corner | hand calculation | transition (ps) | own C (fF) | load (fF) | supply (fJ) | C_load V^2 (fJ) | written (fJ) | error | charge sum | ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_085C_1v80 | Y<A0 negative_unate under !A1&!S | 282.3 | 12.2 | 122 | 418.44 | 395.14 | 24.686 | -0.33% | 8.74e-13 | 0.07 |

## sky130_fd_sc_hd__inv_1

| corner | group | table | transition (ps) | load (fF) | written (fJ) | direct (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| tt_085C_1v44 | Y<A negative_unate | rise_power VPWR | 242.4 | 9.448 | 4.2801 | 4.2788 | 0.00 |
| tt_085C_1v44 | Y<A negative_unate | fall_power VPWR | 242.4 | 9.448 | -0.41811 | -0.41585 | 0.00 |
| tt_085C_1v62 | Y<A negative_unate | rise_power VPWR | 242.4 | 6.723 | 5.4499 | 5.4439 | 0.01 |
| tt_085C_1v62 | Y<A negative_unate | fall_power VPWR | 242.4 | 6.723 | -0.72145 | -0.72539 | 0.00 |
| tt_085C_1v80 | Y<A negative_unate | rise_power VPWR | 242.4 | 7.269 | 7.0034 | 6.9907 | 0.01 |
| tt_085C_1v80 | Y<A negative_unate | fall_power VPWR | 242.4 | 7.269 | -0.8407 | -0.85007 | 0.01 |
| tt_085C_1v98 | Y<A negative_unate | rise_power VPWR | 242.4 | 7.658 | 9.1256 | 9.104 | 0.02 |
| tt_085C_1v98 | Y<A negative_unate | fall_power VPWR | 242.4 | 7.658 | -0.65212 | -0.67166 | 0.02 |

| corner | hand calculation | transition (ps) | own C (fF) | load (fF) | supply (fJ) | C_load V^2 (fJ) | written (fJ) | error | charge sum | ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_085C_1v80 | Y<A negative_unate under no side input | 282.3 | 1.694 | 16.94 | 61.919 | 54.883 | 7.0597 | -0.04% | 2.78e-14 | 0.01 |

## sky130_fd_sc_hd__nand2_1

| corner | group | table | transition (ps) | load (fF) | written (fJ) | direct (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| tt_085C_1v44 | Y<A negative_unate | rise_power VPWR | 242.4 | 9.389 | 4.7734 | 4.7724 | 0.00 |
| tt_085C_1v44 | Y<A negative_unate | fall_power VPWR | 242.4 | 9.389 | -0.021625 | -0.017649 | 0.00 |
| tt_085C_1v44 | Y<B negative_unate | rise_power VPWR | 242.4 | 9.389 | 6.3391 | 6.3316 | 0.01 |
| tt_085C_1v44 | Y<B negative_unate | fall_power VPWR | 242.4 | 9.389 | 0.042295 | 0.045733 | 0.00 |
| tt_085C_1v44 | A alone | rise_power VPWR | 167.7 | 0.5 | -2.2221 | -2.1993 | 0.02 |
| tt_085C_1v44 | A alone | fall_power VPWR | 167.7 | 0.5 | 2.7237 | 2.7211 | 0.00 |
| tt_085C_1v44 | B alone | rise_power VPWR | 167.7 | 0.5 | -2.3148 | -2.3125 | 0.00 |
| tt_085C_1v44 | B alone | fall_power VPWR | 167.7 | 0.5 | 2.3174 | 2.3154 | 0.00 |
| tt_085C_1v62 | Y<A negative_unate | rise_power VPWR | 202.4 | 10.84 | 6.1894 | 6.1589 | 0.03 |
| tt_085C_1v62 | Y<A negative_unate | fall_power VPWR | 202.4 | 10.84 | -0.09213 | -0.10748 | 0.02 |
| tt_085C_1v62 | Y<B negative_unate | rise_power VPWR | 202.4 | 10.84 | 8.2574 | 8.2392 | 0.02 |
| tt_085C_1v62 | Y<B negative_unate | fall_power VPWR | 202.4 | 10.84 | -0.033962 | -0.044434 | 0.01 |
| tt_085C_1v62 | A alone | rise_power VPWR | 167.7 | 0.5 | -2.8505 | -2.8249 | 0.03 |
| tt_085C_1v62 | A alone | fall_power VPWR | 167.7 | 0.5 | 3.5511 | 3.5448 | 0.01 |
| tt_085C_1v62 | B alone | rise_power VPWR | 167.7 | 0.5 | -3.0335 | -3.0301 | 0.00 |
| tt_085C_1v62 | B alone | fall_power VPWR | 167.7 | 0.5 | 3.037 | 3.0315 | 0.01 |
| tt_085C_1v80 | Y<A negative_unate | rise_power VPWR | 242.4 | 11.9 | 7.7644 | 7.7524 | 0.01 |
| tt_085C_1v80 | Y<A negative_unate | fall_power VPWR | 242.4 | 11.9 | -0.22112 | -0.22367 | 0.00 |
| tt_085C_1v80 | Y<B negative_unate | rise_power VPWR | 242.4 | 11.9 | 10.466 | 10.454 | 0.01 |
| tt_085C_1v80 | Y<B negative_unate | fall_power VPWR | 242.4 | 11.9 | -0.21499 | -0.21378 | 0.00 |
| tt_085C_1v80 | A alone | rise_power VPWR | 167.7 | 0.5 | -3.5651 | -3.5362 | 0.03 |
| tt_085C_1v80 | A alone | fall_power VPWR | 167.7 | 0.5 | 4.4896 | 4.4817 | 0.01 |
| tt_085C_1v80 | B alone | rise_power VPWR | 167.7 | 0.5 | -3.8505 | -3.8464 | 0.00 |
| tt_085C_1v80 | B alone | fall_power VPWR | 167.7 | 0.5 | 3.855 | 3.8481 | 0.01 |
| tt_085C_1v98 | Y<A negative_unate | rise_power VPWR | 242.4 | 7.618 | 9.882 | 9.8557 | 0.03 |
| tt_085C_1v98 | Y<A negative_unate | fall_power VPWR | 242.4 | 7.618 | -0.13366 | -0.15025 | 0.02 |
| tt_085C_1v98 | Y<B negative_unate | rise_power VPWR | 242.4 | 7.618 | 13.27 | 13.247 | 0.02 |
| tt_085C_1v98 | Y<B negative_unate | fall_power VPWR | 242.4 | 7.618 | -0.29665 | -0.30994 | 0.01 |
| tt_085C_1v98 | A alone | rise_power VPWR | 167.7 | 0.5 | -4.3646 | -4.3328 | 0.03 |
| tt_085C_1v98 | A alone | fall_power VPWR | 167.7 | 0.5 | 5.5391 | 5.5294 | 0.01 |
| tt_085C_1v98 | B alone | rise_power VPWR | 167.7 | 0.5 | -4.7658 | -4.7607 | 0.01 |
| tt_085C_1v98 | B alone | fall_power VPWR | 167.7 | 0.5 | 4.7713 | 4.7628 | 0.01 |

| corner | hand calculation | transition (ps) | own C (fF) | load (fF) | supply (fJ) | C_load V^2 (fJ) | written (fJ) | error | charge sum | ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_085C_1v80 | Y<A negative_unate under B | 282.3 | 2.626 | 26.26 | 92.987 | 85.068 | 7.9415 | -0.02% | 4.25e-13 | 0.00 |

## sky130_fd_sc_hd__ebufn_4

| corner | group | table | transition (ps) | load (fF) | written (fJ) | direct (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| tt_085C_1v44 | Z<A positive_unate | rise_power VPWR | 202.4 | 6.507 | 15.618 | 15.588 | 0.03 |
| tt_085C_1v44 | Z<A positive_unate | fall_power VPWR | 202.4 | 6.507 | 21.145 | 21.164 | 0.02 |
| tt_085C_1v44 | Z<TE_B negative_unate three_state_enable | rise_power VPWR | 202.4 | 13.4 | 30.295 | 30.264 | 0.02 |
| tt_085C_1v44 | Z<TE_B negative_unate three_state_enable | fall_power VPWR | 202.4 | 13.4 | 31.69 | 31.673 | 0.01 |
| tt_085C_1v44 | A alone | rise_power VPWR | 167.7 | 0.5 | 6.7165 | 6.7498 | 0.03 |
| tt_085C_1v44 | A alone | fall_power VPWR | 167.7 | 0.5 | 11.929 | 11.905 | 0.02 |
| tt_085C_1v62 | Z<A positive_unate | rise_power VPWR | 202.4 | 7.397 | 19.818 | 19.761 | 0.06 |
| tt_085C_1v62 | Z<A positive_unate | fall_power VPWR | 202.4 | 7.397 | 27.196 | 27.189 | 0.01 |
| tt_085C_1v62 | Z<TE_B negative_unate three_state_enable | rise_power VPWR | 202.4 | 15.78 | 39.709 | 39.685 | 0.01 |
| tt_085C_1v62 | Z<TE_B negative_unate three_state_enable | fall_power VPWR | 202.4 | 15.78 | 41.149 | 41.159 | 0.01 |
| tt_085C_1v62 | A alone | rise_power VPWR | 167.7 | 0.5 | 8.5237 | 8.5256 | 0.00 |
| tt_085C_1v62 | A alone | fall_power VPWR | 167.7 | 0.5 | 15.329 | 15.296 | 0.03 |
| tt_085C_1v80 | Z<A positive_unate | rise_power VPWR | 202.4 | 8.085 | 24.817 | 24.723 | 0.08 |
| tt_085C_1v80 | Z<A positive_unate | fall_power VPWR | 202.4 | 8.085 | 34.43 | 34.314 | 0.07 |
| tt_085C_1v80 | Z<TE_B negative_unate three_state_enable | rise_power VPWR | 202.4 | 17.67 | 50.627 | 50.586 | 0.02 |
| tt_085C_1v80 | Z<TE_B negative_unate three_state_enable | fall_power VPWR | 202.4 | 17.67 | 52.065 | 52.029 | 0.01 |
| tt_085C_1v80 | A alone | rise_power VPWR | 167.7 | 0.5 | 10.641 | 10.577 | 0.06 |
| tt_085C_1v80 | A alone | fall_power VPWR | 167.7 | 0.5 | 19.292 | 19.218 | 0.07 |
| tt_085C_1v98 | Z<A positive_unate | rise_power VPWR | 202.4 | 8.623 | 30.948 | 30.794 | 0.10 |
| tt_085C_1v98 | Z<A positive_unate | fall_power VPWR | 202.4 | 8.623 | 43.338 | 43.1 | 0.11 |
| tt_085C_1v98 | Z<TE_B negative_unate three_state_enable | rise_power VPWR | 242.4 | 19.18 | 63.522 | 63.508 | 0.00 |
| tt_085C_1v98 | Z<TE_B negative_unate three_state_enable | fall_power VPWR | 242.4 | 19.18 | 64.899 | 64.902 | 0.00 |
| tt_085C_1v98 | A alone | rise_power VPWR | 167.7 | 0.5 | 13.192 | 13.031 | 0.16 |
| tt_085C_1v98 | A alone | fall_power VPWR | 167.7 | 0.5 | 24.017 | 23.848 | 0.14 |

| corner | hand calculation | transition (ps) | own C (fF) | load (fF) | supply (fJ) | C_load V^2 (fJ) | written (fJ) | error | charge sum | ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_085C_1v80 | Z<A positive_unate under !TE_B | 282.3 | 9.82 | 98.2 | 345.78 | 318.18 | 27.65 | -0.02% | 8.91e-13 | 0.00 |

## sky130_fd_sc_hd__buf_2

| corner | group | table | transition (ps) | load (fF) | written (fJ) | direct (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| tt_085C_1v44 | X<A positive_unate | rise_power VPWR | 202.4 | 6.768 | 7.2619 | 7.2468 | 0.02 |
| tt_085C_1v44 | X<A positive_unate | fall_power VPWR | 202.4 | 6.768 | 11.029 | 11.051 | 0.02 |
| tt_085C_1v62 | X<A positive_unate | rise_power VPWR | 202.4 | 7.619 | 9.1887 | 9.1577 | 0.03 |
| tt_085C_1v62 | X<A positive_unate | fall_power VPWR | 202.4 | 7.619 | 14.096 | 14.09 | 0.01 |
| tt_085C_1v80 | X<A positive_unate | rise_power VPWR | 242.4 | 10.21 | 11.526 | 11.519 | 0.01 |
| tt_085C_1v80 | X<A positive_unate | fall_power VPWR | 242.4 | 10.21 | 17.808 | 17.801 | 0.01 |
| tt_085C_1v98 | X<A positive_unate | rise_power VPWR | 202.4 | 10.81 | 14.511 | 14.416 | 0.09 |
| tt_085C_1v98 | X<A positive_unate | fall_power VPWR | 202.4 | 10.81 | 22.33 | 22.239 | 0.08 |

| corner | hand calculation | transition (ps) | own C (fF) | load (fF) | supply (fJ) | C_load V^2 (fJ) | written (fJ) | error | charge sum | ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_085C_1v80 | X<A positive_unate under no side input | 282.3 | 2.494 | 24.94 | 92.692 | 80.806 | 11.857 | +0.03% | 2.63e-13 | 0.01 |
