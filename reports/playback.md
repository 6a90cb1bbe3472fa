# Rail playback

Written by `urrail --config urrail.toml verify at commit 54a6c810f283`. Each pg arc's decap, ESR and g_leak, interpolated from the rail table at one third and two thirds into every knot interval, played back in ngspice as a shunt conductance beside a series R and C, against the mean admittance of every state of a fresh extraction with resistance. Bound: 5% on Y at every frequency of the band, and on C and ESR against the full netlist's pointwise values at the band's centre. A ratio is the worst of the three errors over the bound.

## sky130_fd_sc_hd__mux2i_2

| mode | arc | V | Y error | at MHz | C table (fF) | C direct (fF) | ESR table (ohm) | ESR direct (ohm) | ratio |
|---|---|---|---|---|---|---|---|---|---|
| powered | VPWR | 1.5 | 0.26% | 300 | 13.43 | 13.44 | 1526.9 | 1526.7 | 0.05 |
| powered | VPWR | 1.56 | 0.24% | 300 | 13.43 | 13.44 | 1467.3 | 1466.5 | 0.05 |
| powered | VPWR | 1.65 | 0.22% | 300 | 13.42 | 13.43 | 1388.1 | 1394.6 | 0.09 |
| powered | VPWR | 1.68 | 0.21% | 300 | 13.42 | 13.43 | 1368.4 | 1374.6 | 0.09 |
| powered | VPWR | 1.74 | 0.20% | 300 | 13.42 | 13.42 | 1333.4 | 1339.4 | 0.09 |
| powered | VPWR | 1.77 | 0.19% | 300 | 13.41 | 13.42 | 1318.2 | 1324 | 0.09 |
| powered | VPWR | 1.83 | 0.19% | 300 | 13.41 | 13.41 | 1291.3 | 1296.9 | 0.09 |
| powered | VPWR | 1.86 | 0.18% | 300 | 13.4 | 13.41 | 1279.6 | 1285 | 0.08 |
| powered | VPWR | 1.905 | 0.18% | 300 | 13.4 | 13.4 | 1263.1 | 1269.1 | 0.09 |
| powered | VPWR | 1.92 | 0.17% | 300 | 13.39 | 13.4 | 1258.3 | 1264.2 | 0.09 |
| powered | VPWR | 1.95 | 0.17% | 300 | 13.39 | 13.4 | 1249.3 | 1255.1 | 0.09 |
| powered | VPWR | 1.965 | 0.17% | 300 | 13.39 | 13.39 | 1245.1 | 1250.9 | 0.09 |

## sky130_fd_sc_hd__fa_1

| mode | arc | V | Y error | at MHz | C table (fF) | C direct (fF) | ESR table (ohm) | ESR direct (ohm) | ratio |
|---|---|---|---|---|---|---|---|---|---|
| powered | VPWR | 1.5 | 1.19% | 300 | 14.18 | 14.21 | 2671.1 | 2738.3 | 0.49 |
| powered | VPWR | 1.56 | 1.07% | 300 | 14.18 | 14.21 | 2540 | 2594.3 | 0.42 |
| powered | VPWR | 1.65 | 0.94% | 300 | 14.18 | 14.21 | 2364.7 | 2422.3 | 0.48 |
| powered | VPWR | 1.68 | 0.90% | 300 | 14.18 | 14.21 | 2320.5 | 2374.5 | 0.46 |
| powered | VPWR | 1.74 | 0.84% | 300 | 14.18 | 14.2 | 2242.1 | 2290.7 | 0.42 |
| powered | VPWR | 1.77 | 0.82% | 300 | 14.18 | 14.2 | 2207.8 | 2254.3 | 0.41 |
| powered | VPWR | 1.83 | 0.77% | 300 | 14.18 | 14.2 | 2147.1 | 2188.4 | 0.38 |
| powered | VPWR | 1.86 | 0.75% | 300 | 14.18 | 14.19 | 2120.7 | 2161.5 | 0.38 |
| powered | VPWR | 1.92 | 0.72% | 300 | 14.17 | 14.19 | 2074 | 2111 | 0.35 |
| powered | VPWR | 1.95 | 0.70% | 300 | 14.17 | 14.19 | 2053.7 | 2089.5 | 0.34 |

## sky130_fd_sc_hd__inv_1

| mode | arc | V | Y error | at MHz | C table (fF) | C direct (fF) | ESR table (ohm) | ESR direct (ohm) | ratio |
|---|---|---|---|---|---|---|---|---|---|
| powered | VPWR | 1.5 | 0.01% | 10 | 2.2 | 2.2 | 1380.6 | 1367.6 | 0.19 |
| powered | VPWR | 1.56 | 0.01% | 10 | 2.198 | 2.198 | 1313.2 | 1301.1 | 0.19 |
| powered | VPWR | 1.68 | 0.01% | 300 | 2.194 | 2.194 | 1206.8 | 1199.9 | 0.12 |
| powered | VPWR | 1.74 | 0.01% | 300 | 2.192 | 2.192 | 1167.9 | 1161.3 | 0.11 |
| powered | VPWR | 1.86 | 0.01% | 300 | 2.188 | 2.188 | 1106.2 | 1102 | 0.07 |
| powered | VPWR | 1.92 | 0.01% | 300 | 2.186 | 2.186 | 1083.4 | 1079.5 | 0.07 |

## sky130_fd_sc_hd__nand2_1

| mode | arc | V | Y error | at MHz | C table (fF) | C direct (fF) | ESR table (ohm) | ESR direct (ohm) | ratio |
|---|---|---|---|---|---|---|---|---|---|
| powered | VPWR | 1.5 | 0.01% | 10 | 3.418 | 3.418 | 1101 | 1091.4 | 0.18 |
| powered | VPWR | 1.56 | 0.01% | 10 | 3.417 | 3.418 | 1046.2 | 1037.5 | 0.17 |
| powered | VPWR | 1.68 | 0.01% | 10 | 3.416 | 3.416 | 959.93 | 955.45 | 0.09 |
| powered | VPWR | 1.74 | 0.01% | 10 | 3.415 | 3.415 | 928.36 | 924.26 | 0.09 |
| powered | VPWR | 1.83 | 0.01% | 300 | 3.414 | 3.414 | 886.29 | 886.72 | 0.01 |
| powered | VPWR | 1.86 | 0.01% | 300 | 3.413 | 3.413 | 875.79 | 876.27 | 0.01 |
| powered | VPWR | 1.92 | 0.01% | 300 | 3.412 | 3.412 | 857.28 | 857.99 | 0.02 |
| powered | VPWR | 1.95 | 0.01% | 300 | 3.411 | 3.411 | 849.28 | 850.04 | 0.02 |

## sky130_fd_sc_hd__lpflow_clkbufkapwr_1

| mode | arc | V | Y error | at MHz | C table (fF) | C direct (fF) | ESR table (ohm) | ESR direct (ohm) | ratio |
|---|---|---|---|---|---|---|---|---|---|
| powered | KAPWR | 1.5 | 0.03% | 300 | 3.563 | 3.563 | 2638.2 | 2614.3 | 0.18 |
| powered | KAPWR | 1.56 | 0.03% | 300 | 3.56 | 3.561 | 2508.4 | 2486.1 | 0.18 |
| powered | KAPWR | 1.68 | 0.03% | 300 | 3.555 | 3.555 | 2303 | 2290.1 | 0.11 |
| powered | KAPWR | 1.74 | 0.02% | 300 | 3.552 | 3.552 | 2227.3 | 2215.2 | 0.11 |
| powered | KAPWR | 1.86 | 0.02% | 300 | 3.546 | 3.547 | 2107 | 2099.4 | 0.07 |
| powered | KAPWR | 1.92 | 0.02% | 300 | 3.544 | 3.544 | 2062.4 | 2055.1 | 0.07 |
| powered | VPWR | 1.5 | 0.00% | 300 | 0.4486 | 0.4486 | 53.755 | 53.274 | 0.18 |
| powered | VPWR | 1.56 | 0.00% | 300 | 0.4486 | 0.4486 | 51.079 | 50.631 | 0.18 |
| powered | VPWR | 1.68 | 0.00% | 300 | 0.4486 | 0.4486 | 46.833 | 46.577 | 0.11 |
| powered | VPWR | 1.74 | 0.00% | 300 | 0.4486 | 0.4486 | 45.262 | 45.02 | 0.11 |
| powered | VPWR | 1.86 | 0.00% | 300 | 0.4486 | 0.4486 | 42.749 | 42.599 | 0.07 |
| powered | VPWR | 1.92 | 0.00% | 300 | 0.4486 | 0.4486 | 41.807 | 41.664 | 0.07 |
| primary_off | KAPWR | 1.5 | 0.03% | 300 | 3.563 | 3.563 | 2638.2 | 2614.3 | 0.18 |
| primary_off | KAPWR | 1.56 | 0.03% | 300 | 3.56 | 3.561 | 2508.4 | 2486.1 | 0.18 |
| primary_off | KAPWR | 1.68 | 0.03% | 300 | 3.555 | 3.555 | 2303 | 2290.1 | 0.11 |
| primary_off | KAPWR | 1.74 | 0.02% | 300 | 3.552 | 3.552 | 2227.3 | 2215.2 | 0.11 |
| primary_off | KAPWR | 1.86 | 0.02% | 300 | 3.546 | 3.547 | 2107 | 2099.4 | 0.07 |
| primary_off | KAPWR | 1.92 | 0.02% | 300 | 3.544 | 3.544 | 2062.4 | 2055.1 | 0.07 |

## sky130_fd_sc_hd__a222oi_1

| mode | arc | V | Y error | at MHz | C table (fF) | C direct (fF) | ESR table (ohm) | ESR direct (ohm) | ratio |
|---|---|---|---|---|---|---|---|---|---|
| powered | VPWR | 1.5 | 0.48% | 300 | 8.059 | 8.067 | 2673.3 | 2690.8 | 0.13 |
| powered | VPWR | 1.56 | 0.43% | 300 | 8.057 | 8.064 | 2543.1 | 2556 | 0.10 |
| powered | VPWR | 1.68 | 0.37% | 300 | 8.052 | 8.058 | 2337.1 | 2351 | 0.12 |
| powered | VPWR | 1.74 | 0.34% | 300 | 8.049 | 8.054 | 2261.4 | 2273.3 | 0.10 |
| powered | VPWR | 1.83 | 0.31% | 300 | 8.044 | 8.048 | 2160.4 | 2180.1 | 0.18 |
| powered | VPWR | 1.86 | 0.30% | 300 | 8.042 | 8.046 | 2135.3 | 2154.2 | 0.18 |
| powered | VPWR | 1.92 | 0.29% | 300 | 8.037 | 8.041 | 2091.2 | 2109.3 | 0.17 |
| powered | VPWR | 1.95 | 0.29% | 300 | 8.035 | 8.039 | 2072.2 | 2089.9 | 0.17 |

## sky130_fd_sc_hd__ebufn_4

| mode | arc | V | Y error | at MHz | C table (fF) | C direct (fF) | ESR table (ohm) | ESR direct (ohm) | ratio |
|---|---|---|---|---|---|---|---|---|---|
| powered | VPWR | 1.5 | 0.15% | 300 | 16.77 | 16.77 | 1414.9 | 1406.3 | 0.12 |
| powered | VPWR | 1.56 | 0.14% | 300 | 16.77 | 16.78 | 1356 | 1347.9 | 0.12 |
| powered | VPWR | 1.65 | 0.13% | 300 | 16.77 | 16.78 | 1277.6 | 1277.8 | 0.03 |
| powered | VPWR | 1.68 | 0.13% | 300 | 16.77 | 16.77 | 1257.9 | 1258.1 | 0.03 |
| powered | VPWR | 1.74 | 0.12% | 300 | 16.76 | 16.77 | 1222.9 | 1223.3 | 0.02 |
| powered | VPWR | 1.77 | 0.12% | 300 | 16.76 | 16.76 | 1207.5 | 1207.9 | 0.02 |
| powered | VPWR | 1.83 | 0.11% | 300 | 16.75 | 16.76 | 1180.2 | 1180.7 | 0.02 |
| powered | VPWR | 1.86 | 0.11% | 300 | 16.75 | 16.75 | 1168.2 | 1168.6 | 0.02 |
| powered | VPWR | 1.92 | 0.10% | 300 | 16.74 | 16.74 | 1146.9 | 1147.5 | 0.02 |
| powered | VPWR | 1.95 | 0.10% | 300 | 16.74 | 16.74 | 1137.7 | 1138.2 | 0.02 |

## sky130_fd_sc_hd__nor2_1

| mode | arc | V | Y error | at MHz | C table (fF) | C direct (fF) | ESR table (ohm) | ESR direct (ohm) | ratio |
|---|---|---|---|---|---|---|---|---|---|
| powered | VPWR | 1.5 | 0.04% | 300 | 2.98 | 2.981 | 2120.4 | 2101.7 | 0.18 |
| powered | VPWR | 1.56 | 0.04% | 300 | 2.978 | 2.978 | 2008.9 | 1991.1 | 0.18 |
| powered | VPWR | 1.68 | 0.03% | 300 | 2.973 | 2.973 | 1833.3 | 1823.2 | 0.11 |
| powered | VPWR | 1.74 | 0.03% | 300 | 2.97 | 2.97 | 1769.3 | 1759.7 | 0.11 |
| powered | VPWR | 1.86 | 0.03% | 300 | 2.964 | 2.964 | 1668.4 | 1662.7 | 0.07 |
| powered | VPWR | 1.92 | 0.03% | 300 | 2.961 | 2.961 | 1631.5 | 1626.4 | 0.06 |

## sky130_fd_sc_hd__decap_8

| mode | arc | V | Y error | at MHz | C table (fF) | C direct (fF) | ESR table (ohm) | ESR direct (ohm) | ratio |
|---|---|---|---|---|---|---|---|---|---|
| powered | VPWR | 1.5 | 1.23% | 300 | 33.93 | 34.04 | 2984.9 | 2962.4 | 0.25 |
| powered | VPWR | 1.56 | 1.02% | 300 | 34.12 | 34.22 | 2753.2 | 2729.2 | 0.20 |
| powered | VPWR | 1.68 | 0.76% | 300 | 34.42 | 34.49 | 2382.1 | 2371.6 | 0.15 |
| powered | VPWR | 1.74 | 0.66% | 300 | 34.54 | 34.59 | 2242.7 | 2231.7 | 0.13 |
| powered | VPWR | 1.86 | 0.53% | 300 | 34.73 | 34.77 | 2011 | 2005.5 | 0.11 |
| powered | VPWR | 1.92 | 0.48% | 300 | 34.81 | 34.85 | 1918.5 | 1912.8 | 0.10 |
