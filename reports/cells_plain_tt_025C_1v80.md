# Cell Liberty from the plain netlists at tt_025C_1v80

Made by `urchin cells --netlist plain --corner tt_025C_1v80 --out build/liberty` at commit 452177cf9b01, with ngspice-45 and PDK files of digest 410b8e34b7cbbc7d.
The kit comparison is from `signoff run signoff/cells_plain.toml` (1.6c, PASS) on the Liberty of that run.

`urchin_ring_cells__plain__tt_025C_1v80.lib` holds 6 cells. No cell is left out.

## Grids and pin capacitance

| Cell | Kit grid | Written grid | Rounds | Transients | Holds doubled | Core-seconds | Rise capacitance | Fall capacitance |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand2_1 | 7 by 7 | 12 by 13 | 3 | 924 | 0 | 158.6 | A 2.056 fF, B 2.022 fF | A 2.056 fF, B 1.996 fF |
| sky130_fd_sc_hd__inv_2 | 7 by 7 | 11 by 14 | 3 | 447 | 0 | 44.1 | A 4.113 fF | A 4.110 fF |
| sky130_fd_sc_hd__inv_8 | 7 by 7 | 11 by 16 | 4 | 520 | 0 | 269.9 | A 16.453 fF | A 16.438 fF |
| sky130_fd_sc_hd__buf_4 | 7 by 7 | 10 by 7 | 2 | 209 | 6 | 56.3 | A 2.057 fF | A 2.055 fF |
| sky130_fd_sc_hd__clkbuf_8 | 7 by 7 | 10 by 7 | 2 | 207 | 4 | 89.6 | A 3.417 fF | A 3.415 fF |
| sky130_fd_sc_hd__mux2_1 | 7 by 7 | 9 by 7 | 2 | 1147 | 49 | 384.9 | A0 1.091 fF, A1 1.091 fF, S 2.142 fF | A0 1.089 fF, A1 1.089 fF, S 2.125 fF |

## Output limits

Every pin's max_transition is the kit header's default_max_transition. An output's max_capacitance is the largest load at which every transition table of the output stays within it at every slew up to it, by the table's own interpolation, and at most the grid's largest load.

| Cell | Output | max_capacitance | Set by |
|---|---|---|---|
| sky130_fd_sc_hd__nand2_1 | Y | 0.1384293 pF | B to Y rise_transition at 1.5 ns |
| sky130_fd_sc_hd__inv_2 | Y | 0.2813834 pF | A to Y rise_transition at 1.5 ns |
| sky130_fd_sc_hd__inv_8 | Y | 1.03547 pF | the grid's largest load |
| sky130_fd_sc_hd__buf_4 | X | 0.561228 pF | the grid's largest load |
| sky130_fd_sc_hd__clkbuf_8 | X | 0.909128 pF | the grid's largest load |
| sky130_fd_sc_hd__mux2_1 | X | 0.1420975 pF | A0 to X rise_transition at 1.5 ns |

In all 3454 transients in 1003.4 core-seconds. A transient is one point of one side state with both input edges, and a point run again with its hold doubled counts again.

## Tables

The midpoint error is that of the written table's bilinear interpolation against ngspice at the axis midpoints of the last round, the one furthest past 5% and 2 ps. The kit error is that of the written table against the kit's table at the written grid points, as signoff reads both.

| Cell | Arc | Table | Grid | Midpoint error | at slew, load | Kit median | Kit worst | own and kit at that entry |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand2_1 | A-Y | cell_rise | 12 by 13 | -1.69% (-0.54 ps) | 0.0380918 ns, 0.0005 pF | 10.25% | +19.08% | 1298.40 ps, 1090.40 ps |
| sky130_fd_sc_hd__nand2_1 | A-Y | cell_fall | 12 by 13 | -2.46% (-28.58 ps) | 1.5 ns, 0.114961 pF | 5.35% | -182.47% | -27.39 ps, 33.21 ps |
| sky130_fd_sc_hd__nand2_1 | A-Y | rise_transition | 12 by 13 | +2.09% (+26.09 ps) | 1.5 ns, 0.114961 pF | 8.57% | -21.45% | 13.96 ps, 17.77 ps |
| sky130_fd_sc_hd__nand2_1 | A-Y | fall_transition | 12 by 13 | +2.20% (+19.30 ps) | 1.07537 ns, 0.114961 pF | 4.33% | -27.90% | 10.36 ps, 14.38 ps |
| sky130_fd_sc_hd__nand2_1 | B-Y | cell_rise | 12 by 13 | -0.90% (-8.30 ps) | 1.5 ns, 0.0338472 pF | 10.09% | +19.50% | 1253.08 ps, 1048.62 ps |
| sky130_fd_sc_hd__nand2_1 | B-Y | cell_fall | 12 by 13 | -1.73% (-2.38 ps) | 1.5 ns, 0.00488191 pF | 6.35% | -119.33% | -9.98 ps, 51.64 ps |
| sky130_fd_sc_hd__nand2_1 | B-Y | rise_transition | 12 by 13 | +2.03% (+25.49 ps) | 1.5 ns, 0.114961 pF | 7.67% | +20.19% | 1764.00 ps, 1467.71 ps |
| sky130_fd_sc_hd__nand2_1 | B-Y | fall_transition | 12 by 13 | +1.61% (+14.58 ps) | 1.5 ns, 0.114961 pF | 4.53% | -27.86% | 10.38 ps, 14.38 ps |
| sky130_fd_sc_hd__inv_2 | A-Y | cell_rise | 11 by 14 | -1.81% (-0.74 ps) | 0.0878035 ns, 0.0005 pF | 12.92% | +20.35% | 373.05 ps, 309.97 ps |
| sky130_fd_sc_hd__inv_2 | A-Y | cell_fall | 11 by 14 | -2.48% (-1.04 ps) | 0.0878035 ns, 0.00648794 pF | 4.50% | -835.06% | -50.42 ps, -5.39 ps |
| sky130_fd_sc_hd__inv_2 | A-Y | rise_transition | 11 by 14 | +2.34% (+1.06 ps) | 0.0878035 ns, 0.00648794 pF | 6.31% | +17.90% | 1744.22 ps, 1479.45 ps |
| sky130_fd_sc_hd__inv_2 | A-Y | fall_transition | 11 by 14 | +2.43% (+1.20 ps) | 0.0878035 ns, 0.0191577 pF | 2.40% | -27.10% | 3.57 ps, 4.89 ps |
| sky130_fd_sc_hd__inv_8 | A-Y | cell_rise | 11 by 16 | -1.87% (-1.15 ps) | 0.0878035 ns, 0.0145635 pF | 7.61% | -34.44% | 13.29 ps, 20.27 ps |
| sky130_fd_sc_hd__inv_8 | A-Y | cell_fall | 11 by 16 | -2.51% (-0.99 ps) | 0.0878035 ns, 0.0227538 pF | 8.53% | -551.71% | -16.88 ps, -2.59 ps |
| sky130_fd_sc_hd__inv_8 | A-Y | rise_transition | 11 by 16 | +2.41% (+1.01 ps) | 0.0878035 ns, 0.0227538 pF | 9.70% | -44.10% | 6.69 ps, 11.96 ps |
| sky130_fd_sc_hd__inv_8 | A-Y | fall_transition | 11 by 16 | +2.39% (+1.22 ps) | 0.0878035 ns, 0.081236 pF | 10.41% | -41.59% | 2.93 ps, 5.02 ps |
| sky130_fd_sc_hd__buf_4 | A-X | cell_rise | 10 by 7 | -1.19% (-2.15 ps) | 0.863057 ns, 0.0005 pF | 12.33% | -22.98% | 55.19 ps, 71.66 ps |
| sky130_fd_sc_hd__buf_4 | A-X | cell_fall | 10 by 7 | -1.11% (-1.59 ps) | 0.01 ns, 0.0353772 pF | 4.50% | -11.87% | 91.04 ps, 103.31 ps |
| sky130_fd_sc_hd__buf_4 | A-X | rise_transition | 10 by 7 | +2.35% (+2.64 ps) | 1.07537 ns, 0.0353772 pF | 9.48% | -28.81% | 12.91 ps, 18.13 ps |
| sky130_fd_sc_hd__buf_4 | A-X | fall_transition | 10 by 7 | +1.80% (+2.64 ps) | 1.07537 ns, 0.114047 pF | 9.16% | -18.55% | 17.47 ps, 21.44 ps |
| sky130_fd_sc_hd__clkbuf_8 | A-X | cell_rise | 10 by 7 | -1.38% (-4.53 ps) | 1.5 ns, 0.0479031 pF | 18.85% | -27.21% | 63.61 ps, 87.40 ps |
| sky130_fd_sc_hd__clkbuf_8 | A-X | cell_fall | 10 by 7 | -1.09% (-1.45 ps) | 0.01 ns, 0.0479031 pF | 9.47% | -18.98% | 83.63 ps, 103.22 ps |
| sky130_fd_sc_hd__clkbuf_8 | A-X | rise_transition | 10 by 7 | +2.20% (+5.15 ps) | 1.5 ns, 0.167355 pF | 21.56% | -37.76% | 13.75 ps, 22.09 ps |
| sky130_fd_sc_hd__clkbuf_8 | A-X | fall_transition | 10 by 7 | +2.42% (+4.02 ps) | 1.5 ns, 0.167355 pF | 17.12% | -31.13% | 14.55 ps, 21.13 ps |
| sky130_fd_sc_hd__mux2_1 | A0-X | cell_rise | 9 by 7 | -2.00% (-2.34 ps) | 0.202393 ns, 0.0005 pF | 14.65% | -24.81% | 62.05 ps, 82.53 ps |
| sky130_fd_sc_hd__mux2_1 | A0-X | cell_fall | 9 by 7 | -0.76% (-2.05 ps) | 0.01 ns, 0.0169743 pF | 16.97% | -28.54% | 173.63 ps, 242.96 ps |
| sky130_fd_sc_hd__mux2_1 | A0-X | rise_transition | 9 by 7 | +1.57% (+3.05 ps) | 1.5 ns, 0.0169743 pF | 18.70% | -28.88% | 18.84 ps, 26.49 ps |
| sky130_fd_sc_hd__mux2_1 | A0-X | fall_transition | 9 by 7 | -2.15% (-2.09 ps) | 1.5 ns, 0.00640611 pF | 9.46% | -34.03% | 27.14 ps, 41.14 ps |
| sky130_fd_sc_hd__mux2_1 | A1-X | cell_rise | 9 by 7 | -1.99% (-2.33 ps) | 0.202393 ns, 0.0005 pF | 15.63% | -27.20% | 62.24 ps, 85.50 ps |
| sky130_fd_sc_hd__mux2_1 | A1-X | cell_fall | 9 by 7 | -0.76% (-2.05 ps) | 0.01 ns, 0.0169743 pF | 18.02% | -31.97% | 173.55 ps, 255.10 ps |
| sky130_fd_sc_hd__mux2_1 | A1-X | rise_transition | 9 by 7 | +1.57% (+3.05 ps) | 1.5 ns, 0.0169743 pF | 18.84% | -30.11% | 18.84 ps, 26.96 ps |
| sky130_fd_sc_hd__mux2_1 | A1-X | fall_transition | 9 by 7 | -2.15% (-2.09 ps) | 1.5 ns, 0.00640611 pF | 10.17% | -35.19% | 27.19 ps, 41.95 ps |
| sky130_fd_sc_hd__mux2_1 | S-X positive_unate | cell_rise | 9 by 7 | -1.64% (-1.85 ps) | 0.202393 ns, 0.0005 pF | 15.56% | -31.11% | 107.50 ps, 156.05 ps |
| sky130_fd_sc_hd__mux2_1 | S-X positive_unate | cell_fall | 9 by 7 | -0.76% (-2.08 ps) | 0.01 ns, 0.0169743 pF | 23.96% | -45.34% | 200.35 ps, 366.54 ps |
| sky130_fd_sc_hd__mux2_1 | S-X positive_unate | rise_transition | 9 by 7 | +1.10% (+0.93 ps) | 1.07537 ns, 0.00640611 pF | 18.83% | -30.87% | 16.90 ps, 24.44 ps |
| sky130_fd_sc_hd__mux2_1 | S-X positive_unate | fall_transition | 9 by 7 | -0.92% (-0.53 ps) | 1.5 ns, 0.00241766 pF | 21.44% | -34.85% | 27.12 ps, 41.63 ps |
| sky130_fd_sc_hd__mux2_1 | S-X negative_unate | cell_rise | 9 by 7 | -1.24% (-2.33 ps) | 0.202393 ns, 0.0005 pF | 15.56% | -31.11% | 107.50 ps, 156.05 ps |
| sky130_fd_sc_hd__mux2_1 | S-X negative_unate | cell_fall | 9 by 7 | -0.71% (-2.04 ps) | 0.01 ns, 0.0169743 pF | 23.96% | -45.34% | 200.35 ps, 366.54 ps |
| sky130_fd_sc_hd__mux2_1 | S-X negative_unate | rise_transition | 9 by 7 | +0.41% (+0.32 ps) | 1.5 ns, 0.00640611 pF | 18.83% | -30.87% | 16.90 ps, 24.44 ps |
| sky130_fd_sc_hd__mux2_1 | S-X negative_unate | fall_transition | 9 by 7 | -0.87% (-0.34 ps) | 1.5 ns, 0.00241766 pF | 21.44% | -34.85% | 27.12 ps, 41.63 ps |

The S-X positive_unate and S-X negative_unate rows of sky130_fd_sc_hd__mux2_1 share one kit median and kit worst, because signoff's kit comparison names each of them S-X.
The kit median over all 4136 entries is 10.36%, against signoff's bound of 25% for plain netlists.

## Side states

An arc with more than one side state is simulated in each, and every entry of its tables is the largest of the states' values at that point, the first state winning a tie. The table counts the entries that each state gave.

| Cell | Arc | Side state | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__mux2_1 | A0-X | A1=0, S=0 | 25 of 63 | 0 of 63 | 22 of 63 | 54 of 63 |
| sky130_fd_sc_hd__mux2_1 | A0-X | A1=1, S=0 | 38 of 63 | 63 of 63 | 41 of 63 | 9 of 63 |
| sky130_fd_sc_hd__mux2_1 | A1-X | A0=0, S=1 | 25 of 63 | 0 of 63 | 22 of 63 | 54 of 63 |
| sky130_fd_sc_hd__mux2_1 | A1-X | A0=1, S=1 | 38 of 63 | 63 of 63 | 41 of 63 | 9 of 63 |

## Leakage and internal power

Leakage is that of every input state in ngspice, and the cell's figure is the mean of its states. The energy of an output is rise_power plus fall_power at the first point of the written grid, the smallest slew and load, for each related pin. signoff's status and text are quoted for the states and outputs it judged, and its cells are empty for the others.

### sky130_fd_sc_hd__nand2_1

| State | Leakage | signoff | signoff's text |
|---|---|---|---|
| !A&!B | 0.05868 pW | pass | Liberty gives 0.05868 pW; all sources in ngspice give 3.359 pW at the configured gmin and 0.062 pW at 1e-15 |
| !A&B | 0.2217 pW |  |  |
| A&!B | 0.2084 pW | pass | Liberty gives 0.2084 pW; all sources in ngspice give 8.508 pW at the configured gmin and 0.2167 pW at 1e-15 |
| A&B | 5.449 pW | pass | Liberty gives 5.449 pW; all sources in ngspice give 11.93 pW at the configured gmin and 5.456 pW at 1e-15 |
| mean | 1.485 pW | pass | the cell's figure is 1.485 pW, and its states' are 0.05868 to 5.449 pW |

| Output | rise_power + fall_power at 0.01 ns, 0.0005 pF | signoff | signoff's text |
|---|---|---|---|
| Y | A 4.044 fJ, B 6.603 fJ | pass | rise_power plus fall_power from B, when 1, is 6.603 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 6.675 fJ beyond leakage and the load's CV2 |

### sky130_fd_sc_hd__inv_2

| State | Leakage | signoff | signoff's text |
|---|---|---|---|
| !A | 0.4435 pW | pass | Liberty gives 0.4435 pW; all sources in ngspice give 6.923 pW at the configured gmin and 0.4499 pW at 1e-15 |
| A | 5.449 pW | pass | Liberty gives 5.449 pW; all sources in ngspice give 11.93 pW at the configured gmin and 5.456 pW at 1e-15 |
| mean | 2.946 pW | pass | the cell's figure is 2.946 pW, and its states' are 0.4435 to 5.449 pW |

| Output | rise_power + fall_power at 0.01 ns, 0.0005 pF | signoff | signoff's text |
|---|---|---|---|
| Y | A 5.488 fJ | pass | rise_power plus fall_power from A, when 1, is 5.488 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 5.468 fJ beyond leakage and the load's CV2 |

### sky130_fd_sc_hd__inv_8

| State | Leakage | signoff | signoff's text |
|---|---|---|---|
| !A | 1.773 pW | pass | Liberty gives 1.773 pW; all sources in ngspice give 27.69 pW at the configured gmin and 1.799 pW at 1e-15 |
| A | 21.8 pW | pass | Liberty gives 21.8 pW; all sources in ngspice give 47.72 pW at the configured gmin and 21.82 pW at 1e-15 |
| mean | 11.78 pW | pass | the cell's figure is 11.78 pW, and its states' are 1.773 to 21.8 pW |

| Output | rise_power + fall_power at 0.01 ns, 0.0005 pF | signoff | signoff's text |
|---|---|---|---|
| Y | A 20.63 fJ | pass | rise_power plus fall_power from A, when 1, is 20.63 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 20.55 fJ beyond leakage and the load's CV2 |

### sky130_fd_sc_hd__buf_4

| State | Leakage | signoff | signoff's text |
|---|---|---|---|
| !A | 11.12 pW | pass | Liberty gives 11.12 pW; all sources in ngspice give 27.32 pW at the configured gmin and 11.14 pW at 1e-15 |
| A | 3.611 pW | pass | Liberty gives 3.611 pW; all sources in ngspice give 19.81 pW at the configured gmin and 3.628 pW at 1e-15 |
| mean | 7.365 pW | pass | the cell's figure is 7.365 pW, and its states' are 3.611 to 11.12 pW |

| Output | rise_power + fall_power at 0.01 ns, 0.0005 pF | signoff | signoff's text |
|---|---|---|---|
| X | A 39.58 fJ | pass | rise_power plus fall_power from A, when 1, is 39.58 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 39.5 fJ beyond leakage and the load's CV2 |

### sky130_fd_sc_hd__clkbuf_8

| State | Leakage | signoff | signoff's text |
|---|---|---|---|
| !A | 21.94 pW | pass | Liberty gives 21.94 pW; all sources in ngspice give 54.34 pW at the configured gmin and 21.97 pW at 1e-15 |
| A | 6.027 pW | pass | Liberty gives 6.027 pW; all sources in ngspice give 38.43 pW at the configured gmin and 6.06 pW at 1e-15 |
| mean | 13.98 pW | pass | the cell's figure is 13.98 pW, and its states' are 6.027 to 21.94 pW |

| Output | rise_power + fall_power at 0.01 ns, 0.0005 pF | signoff | signoff's text |
|---|---|---|---|
| X | A 65.5 fJ | pass | rise_power plus fall_power from A, when 1, is 65.5 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 65.39 fJ beyond leakage and the load's CV2 |

### sky130_fd_sc_hd__mux2_1

| State | Leakage | signoff | signoff's text |
|---|---|---|---|
| !A0&!A1&!S | 2.908 pW | pass | Liberty gives 2.908 pW; all sources in ngspice give 15.89 pW at the configured gmin and 2.922 pW at 1e-15 |
| !A0&!A1&S | 6.906 pW |  |  |
| !A0&A1&!S | 2.963 pW |  |  |
| !A0&A1&S | 8.555 pW |  |  |
| A0&!A1&!S | 4.558 pW | pass | Liberty gives 4.558 pW; all sources in ngspice give 22.13 pW at the configured gmin and 4.575 pW at 1e-15 |
| A0&!A1&S | 6.96 pW |  |  |
| A0&A1&!S | 8.433 pW |  |  |
| A0&A1&S | 12.43 pW | pass | Liberty gives 12.43 pW; all sources in ngspice give 25.39 pW at the configured gmin and 12.44 pW at 1e-15 |
| mean | 6.714 pW | pass | the cell's figure is 6.714 pW, and its states' are 2.908 to 12.43 pW |

| Output | rise_power + fall_power at 0.01 ns, 0.0005 pF | signoff | signoff's text |
|---|---|---|---|
| X | A0 14.38 fJ, A1 14.32 fJ, S 25.9 fJ | pass | rise_power plus fall_power from A0, when 1, is 14.38 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 13.56 fJ beyond leakage and the load's CV2 |
