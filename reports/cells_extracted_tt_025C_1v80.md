# Cell Liberty from the extracted netlists at tt_025C_1v80

Made by `urchin cells --netlist extracted --corner tt_025C_1v80 --out build/liberty` at commit 452177cf9b01, with ngspice-45 and PDK files of digest 410b8e34b7cbbc7d.
The kit comparison is from `signoff run signoff/cells_extracted.toml` (1.6c, PASS) on the Liberty of that run.

`urchin_ring_cells__extracted__tt_025C_1v80.lib` holds 6 cells. No cell is left out.

## Grids and pin capacitance

| Cell | Kit grid | Written grid | Rounds | Transients | Holds doubled | Core-seconds | Rise capacitance | Fall capacitance |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand2_1 | 7 by 7 | 11 by 11 | 2 | 740 | 2 | 382.5 | A 2.483 fF, B 2.424 fF | A 2.482 fF, B 2.399 fF |
| sky130_fd_sc_hd__inv_2 | 7 by 7 | 11 by 13 | 3 | 424 | 0 | 108.6 | A 4.702 fF | A 4.697 fF |
| sky130_fd_sc_hd__inv_8 | 7 by 7 | 11 by 15 | 3 | 488 | 0 | 357.1 | A 19.152 fF | A 19.137 fF |
| sky130_fd_sc_hd__buf_4 | 7 by 7 | 9 by 7 | 2 | 191 | 8 | 70.7 | A 2.580 fF | A 2.578 fF |
| sky130_fd_sc_hd__clkbuf_8 | 7 by 7 | 9 by 7 | 2 | 189 | 6 | 125.5 | A 4.249 fF | A 4.245 fF |
| sky130_fd_sc_hd__mux2_1 | 7 by 7 | 9 by 7 | 2 | 1191 | 96 | 694.4 | A0 1.801 fF, A1 2.187 fF, S 4.118 fF | A0 1.796 fF, A1 2.181 fF, S 4.097 fF |

## Output limits

Every pin's max_transition is the kit header's default_max_transition. An output's max_capacitance is the largest load at which every transition table of the output stays within it at every slew up to it, by the table's own interpolation, and at most the grid's largest load.

| Cell | Output | max_capacitance | Set by |
|---|---|---|---|
| sky130_fd_sc_hd__nand2_1 | Y | 0.1373655 pF | B to Y rise_transition at 1.5 ns |
| sky130_fd_sc_hd__inv_2 | Y | 0.2805327 pF | A to Y rise_transition at 1.5 ns |
| sky130_fd_sc_hd__inv_8 | Y | 1.03547 pF | the grid's largest load |
| sky130_fd_sc_hd__buf_4 | X | 0.561228 pF | the grid's largest load |
| sky130_fd_sc_hd__clkbuf_8 | X | 0.909128 pF | the grid's largest load |
| sky130_fd_sc_hd__mux2_1 | X | 0.1411768 pF | A1 to X rise_transition at 1.5 ns |

In all 3223 transients in 1738.7 core-seconds. A transient is one point of one side state with both input edges, and a point run again with its hold doubled counts again.

## Tables

The midpoint error is that of the written table's bilinear interpolation against ngspice at the axis midpoints of the last round, the one furthest past 5% and 2 ps. The kit error is that of the written table against the kit's table at the written grid points, as signoff reads both.

| Cell | Arc | Table | Grid | Midpoint error | at slew, load | Kit median | Kit worst | own and kit at that entry |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand2_1 | A-Y | cell_rise | 11 by 11 | -0.91% (-8.42 ps) | 1.5 ns, 0.0338472 pF | 17.58% | +32.66% | 307.89 ps, 232.09 ps |
| sky130_fd_sc_hd__nand2_1 | A-Y | cell_fall | 11 by 11 | -2.38% (-27.82 ps) | 1.5 ns, 0.114961 pF | 6.18% | -43.40% | 18.80 ps, 33.21 ps |
| sky130_fd_sc_hd__nand2_1 | A-Y | rise_transition | 11 by 11 | +2.05% (+25.68 ps) | 1.5 ns, 0.114961 pF | 15.23% | +34.63% | 23.93 ps, 17.77 ps |
| sky130_fd_sc_hd__nand2_1 | A-Y | fall_transition | 11 by 11 | +2.16% (+19.07 ps) | 1.07537 ns, 0.114961 pF | 6.84% | +19.84% | 17.23 ps, 14.38 ps |
| sky130_fd_sc_hd__nand2_1 | B-Y | cell_rise | 11 by 11 | -0.84% (-7.87 ps) | 1.5 ns, 0.0338472 pF | 17.30% | +27.68% | 299.62 ps, 234.66 ps |
| sky130_fd_sc_hd__nand2_1 | B-Y | cell_fall | 11 by 11 | -2.08% (-1.31 ps) | 0.863057 ns, 0.0005 pF | 3.63% | -30.17% | 36.06 ps, 51.64 ps |
| sky130_fd_sc_hd__nand2_1 | B-Y | rise_transition | 11 by 11 | +1.98% (+25.02 ps) | 1.5 ns, 0.114961 pF | 17.77% | +30.83% | 31.65 ps, 24.19 ps |
| sky130_fd_sc_hd__nand2_1 | B-Y | fall_transition | 11 by 11 | +1.60% (+14.57 ps) | 1.5 ns, 0.114961 pF | 6.20% | +19.81% | 17.23 ps, 14.38 ps |
| sky130_fd_sc_hd__inv_2 | A-Y | cell_rise | 11 by 13 | -1.88% (-1.18 ps) | 0.0878035 ns, 0.002918 pF | 15.79% | +33.25% | 257.01 ps, 192.87 ps |
| sky130_fd_sc_hd__inv_2 | A-Y | cell_fall | 11 by 13 | -2.44% (-1.09 ps) | 0.0878035 ns, 0.00648794 pF | 2.07% | -457.87% | -30.08 ps, -5.39 ps |
| sky130_fd_sc_hd__inv_2 | A-Y | rise_transition | 11 by 13 | +2.49% (+1.00 ps) | 0.0878035 ns, 0.00435958 pF | 9.72% | +29.56% | 13.22 ps, 10.20 ps |
| sky130_fd_sc_hd__inv_2 | A-Y | fall_transition | 11 by 13 | +2.15% (+1.33 ps) | 0.0878035 ns, 0.0254424 pF | 2.68% | +8.24% | 30.19 ps, 27.89 ps |
| sky130_fd_sc_hd__inv_8 | A-Y | cell_rise | 11 by 15 | -1.90% (-1.18 ps) | 0.0878035 ns, 0.0104684 pF | 3.36% | -10.10% | 24.72 ps, 27.50 ps |
| sky130_fd_sc_hd__inv_8 | A-Y | cell_fall | 11 by 15 | -2.44% (-1.05 ps) | 0.0878035 ns, 0.0227538 pF | 7.23% | +462.60% | 12.20 ps, -3.36 ps |
| sky130_fd_sc_hd__inv_8 | A-Y | rise_transition | 11 by 15 | +2.37% (+1.08 ps) | 0.0878035 ns, 0.0227538 pF | 5.45% | -11.43% | 686.03 ps, 774.59 ps |
| sky130_fd_sc_hd__inv_8 | A-Y | fall_transition | 11 by 15 | +2.38% (+1.26 ps) | 0.0878035 ns, 0.081236 pF | 3.44% | -13.61% | 372.94 ps, 431.69 ps |
| sky130_fd_sc_hd__buf_4 | A-X | cell_rise | 9 by 7 | -2.12% (-2.86 ps) | 0.202393 ns, 0.0005 pF | 1.40% | -3.35% | 106.28 ps, 109.96 ps |
| sky130_fd_sc_hd__buf_4 | A-X | cell_fall | 9 by 7 | -1.07% (-1.78 ps) | 0.01 ns, 0.0353772 pF | 6.31% | +10.90% | 484.80 ps, 437.14 ps |
| sky130_fd_sc_hd__buf_4 | A-X | rise_transition | 9 by 7 | +2.05% (+2.43 ps) | 1.07537 ns, 0.0353772 pF | 1.24% | +7.99% | 45.09 ps, 41.76 ps |
| sky130_fd_sc_hd__buf_4 | A-X | fall_transition | 9 by 7 | +3.58% (+0.83 ps) | 0.202393 ns, 0.0005 pF | 4.80% | +15.36% | 23.04 ps, 19.98 ps |
| sky130_fd_sc_hd__clkbuf_8 | A-X | cell_rise | 9 by 7 | -2.42% (-4.96 ps) | 0.466527 ns, 0.0005 pF | 6.76% | -18.94% | 936.73 ps, 1155.61 ps |
| sky130_fd_sc_hd__clkbuf_8 | A-X | cell_fall | 9 by 7 | -1.87% (-5.54 ps) | 0.466527 ns, 0.0005 pF | 1.72% | -7.50% | 713.09 ps, 770.88 ps |
| sky130_fd_sc_hd__clkbuf_8 | A-X | rise_transition | 9 by 7 | +2.21% (+5.36 ps) | 1.5 ns, 0.167355 pF | 14.11% | -20.40% | 1205.30 ps, 1514.25 ps |
| sky130_fd_sc_hd__clkbuf_8 | A-X | fall_transition | 9 by 7 | +2.15% (+3.79 ps) | 1.5 ns, 0.167355 pF | 5.80% | -11.95% | 780.28 ps, 886.20 ps |
| sky130_fd_sc_hd__mux2_1 | A0-X | cell_rise | 9 by 7 | -1.79% (-2.85 ps) | 0.202393 ns, 0.0005 pF | 15.92% | +22.18% | 257.52 ps, 210.77 ps |
| sky130_fd_sc_hd__mux2_1 | A0-X | cell_fall | 9 by 7 | -0.78% (-2.87 ps) | 0.01 ns, 0.0169743 pF | 3.16% | +6.19% | 258.00 ps, 242.96 ps |
| sky130_fd_sc_hd__mux2_1 | A0-X | rise_transition | 9 by 7 | +1.40% (+2.91 ps) | 1.5 ns, 0.0169743 pF | 21.48% | +23.24% | 1833.63 ps, 1487.83 ps |
| sky130_fd_sc_hd__mux2_1 | A0-X | fall_transition | 9 by 7 | -1.53% (-1.74 ps) | 1.5 ns, 0.00640611 pF | 7.58% | +13.99% | 128.58 ps, 112.79 ps |
| sky130_fd_sc_hd__mux2_1 | A1-X | cell_rise | 9 by 7 | -1.80% (-2.91 ps) | 0.202393 ns, 0.0005 pF | 15.54% | +22.07% | 1385.04 ps, 1134.59 ps |
| sky130_fd_sc_hd__mux2_1 | A1-X | cell_fall | 9 by 7 | -0.76% (-2.88 ps) | 0.01 ns, 0.0169743 pF | 2.36% | +4.92% | 269.92 ps, 257.27 ps |
| sky130_fd_sc_hd__mux2_1 | A1-X | rise_transition | 9 by 7 | +1.40% (+2.90 ps) | 1.5 ns, 0.0169743 pF | 20.73% | +23.17% | 276.19 ps, 224.25 ps |
| sky130_fd_sc_hd__mux2_1 | A1-X | fall_transition | 9 by 7 | -1.49% (-1.70 ps) | 1.5 ns, 0.00640611 pF | 6.73% | +13.63% | 116.27 ps, 102.33 ps |
| sky130_fd_sc_hd__mux2_1 | S-X positive_unate | cell_rise | 9 by 7 | -1.11% (-1.74 ps) | 0.202393 ns, 0.0005 pF | 11.44% | +22.05% | 1389.05 ps, 1138.07 ps |
| sky130_fd_sc_hd__mux2_1 | S-X positive_unate | cell_fall | 9 by 7 | -0.72% (-2.82 ps) | 0.01 ns, 0.0169743 pF | 1.70% | +5.21% | 282.54 ps, 268.55 ps |
| sky130_fd_sc_hd__mux2_1 | S-X positive_unate | rise_transition | 9 by 7 | +0.90% (+1.81 ps) | 1.5 ns, 0.0169743 pF | 22.47% | +23.36% | 116.98 ps, 94.83 ps |
| sky130_fd_sc_hd__mux2_1 | S-X positive_unate | fall_transition | 9 by 7 | -0.83% (-0.64 ps) | 0.282311 ns, 0.00640611 pF | 3.88% | +9.99% | 44.76 ps, 40.70 ps |
| sky130_fd_sc_hd__mux2_1 | S-X negative_unate | cell_rise | 9 by 7 | -0.77% (-2.00 ps) | 0.202393 ns, 0.0005 pF | 11.44% | +22.05% | 1389.05 ps, 1138.07 ps |
| sky130_fd_sc_hd__mux2_1 | S-X negative_unate | cell_fall | 9 by 7 | -0.74% (-2.86 ps) | 0.01 ns, 0.0169743 pF | 1.70% | +5.21% | 282.54 ps, 268.55 ps |
| sky130_fd_sc_hd__mux2_1 | S-X negative_unate | rise_transition | 9 by 7 | +0.36% (+0.32 ps) | 1.07537 ns, 0.00640611 pF | 22.47% | +23.36% | 116.98 ps, 94.83 ps |
| sky130_fd_sc_hd__mux2_1 | S-X negative_unate | fall_transition | 9 by 7 | -0.84% (-0.65 ps) | 1.5 ns, 0.00640611 pF | 3.88% | +9.99% | 44.76 ps, 40.70 ps |

The S-X positive_unate and S-X negative_unate rows of sky130_fd_sc_hd__mux2_1 share one kit median and kit worst, because signoff's kit comparison names each of them S-X.
The kit median over all 3712 entries is 6.78%, against signoff's bound of 10% for extracted netlists.

## Side states

An arc with more than one side state is simulated in each, and every entry of its tables is the largest of the states' values at that point, the first state winning a tie. The table counts the entries that each state gave.

| Cell | Arc | Side state | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__mux2_1 | A0-X | A1=0, S=0 | 21 of 63 | 0 of 63 | 18 of 63 | 52 of 63 |
| sky130_fd_sc_hd__mux2_1 | A0-X | A1=1, S=0 | 42 of 63 | 63 of 63 | 45 of 63 | 11 of 63 |
| sky130_fd_sc_hd__mux2_1 | A1-X | A0=0, S=1 | 23 of 63 | 0 of 63 | 18 of 63 | 52 of 63 |
| sky130_fd_sc_hd__mux2_1 | A1-X | A0=1, S=1 | 40 of 63 | 63 of 63 | 45 of 63 | 11 of 63 |

## Leakage and internal power

Leakage is that of every input state in ngspice, and the cell's figure is the mean of its states. The energy of an output is rise_power plus fall_power at the first point of the written grid, the smallest slew and load, for each related pin. signoff's status and text are quoted for the states and outputs it judged, and its cells are empty for the others.

### sky130_fd_sc_hd__nand2_1

| State | Leakage | signoff | signoff's text |
|---|---|---|---|
| !A&!B | 0.01774 pW | pass | Liberty gives 0.01774 pW; all sources in ngspice give 3.334 pW at the configured gmin and 0.02114 pW at 1e-15 |
| !A&B | 0.2049 pW |  |  |
| A&!B | 0.1572 pW | pass | Liberty gives 0.1572 pW; all sources in ngspice give 8.457 pW at the configured gmin and 0.1656 pW at 1e-15 |
| A&B | 5.414 pW | pass | Liberty gives 5.414 pW; all sources in ngspice give 11.89 pW at the configured gmin and 5.42 pW at 1e-15 |
| mean | 1.448 pW | pass | the cell's figure is 1.448 pW, and its states' are 0.01774 to 5.414 pW |

| Output | rise_power + fall_power at 0.01 ns, 0.0005 pF | signoff | signoff's text |
|---|---|---|---|
| Y | A 7.793 fJ, B 10.42 fJ | pass | rise_power plus fall_power from B, when 1, is 10.42 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 10.51 fJ beyond leakage and the load's CV2 |

### sky130_fd_sc_hd__inv_2

| State | Leakage | signoff | signoff's text |
|---|---|---|---|
| !A | 0.4084 pW | pass | Liberty gives 0.4084 pW; all sources in ngspice give 6.888 pW at the configured gmin and 0.4149 pW at 1e-15 |
| A | 5.414 pW | pass | Liberty gives 5.414 pW; all sources in ngspice give 11.89 pW at the configured gmin and 5.42 pW at 1e-15 |
| mean | 2.911 pW | pass | the cell's figure is 2.911 pW, and its states' are 0.4084 to 5.414 pW |

| Output | rise_power + fall_power at 0.01 ns, 0.0005 pF | signoff | signoff's text |
|---|---|---|---|
| Y | A 9.128 fJ | pass | rise_power plus fall_power from A, when 1, is 9.128 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 9.102 fJ beyond leakage and the load's CV2 |

### sky130_fd_sc_hd__inv_8

| State | Leakage | signoff | signoff's text |
|---|---|---|---|
| !A | 1.632 pW | pass | Liberty gives 1.632 pW; all sources in ngspice give 27.55 pW at the configured gmin and 1.658 pW at 1e-15 |
| A | 21.65 pW | pass | Liberty gives 21.65 pW; all sources in ngspice give 47.57 pW at the configured gmin and 21.68 pW at 1e-15 |
| mean | 11.64 pW | pass | the cell's figure is 11.64 pW, and its states' are 1.632 to 21.65 pW |

| Output | rise_power + fall_power at 0.01 ns, 0.0005 pF | signoff | signoff's text |
|---|---|---|---|
| Y | A 37.43 fJ | pass | rise_power plus fall_power from A, when 1, is 37.43 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 37.37 fJ beyond leakage and the load's CV2 |

### sky130_fd_sc_hd__buf_4

| State | Leakage | signoff | signoff's text |
|---|---|---|---|
| !A | 11.03 pW | pass | Liberty gives 11.03 pW; all sources in ngspice give 27.23 pW at the configured gmin and 11.05 pW at 1e-15 |
| A | 3.524 pW | pass | Liberty gives 3.524 pW; all sources in ngspice give 19.72 pW at the configured gmin and 3.541 pW at 1e-15 |
| mean | 7.278 pW | pass | the cell's figure is 7.278 pW, and its states' are 3.524 to 11.03 pW |

| Output | rise_power + fall_power at 0.01 ns, 0.0005 pF | signoff | signoff's text |
|---|---|---|---|
| X | A 52.2 fJ | pass | rise_power plus fall_power from A, when 1, is 52.2 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 52.13 fJ beyond leakage and the load's CV2 |

### sky130_fd_sc_hd__clkbuf_8

| State | Leakage | signoff | signoff's text |
|---|---|---|---|
| !A | 21.76 pW | pass | Liberty gives 21.76 pW; all sources in ngspice give 54.16 pW at the configured gmin and 21.8 pW at 1e-15 |
| A | 5.851 pW | pass | Liberty gives 5.851 pW; all sources in ngspice give 38.25 pW at the configured gmin and 5.883 pW at 1e-15 |
| mean | 13.81 pW | pass | the cell's figure is 13.81 pW, and its states' are 5.851 to 21.76 pW |

| Output | rise_power + fall_power at 0.01 ns, 0.0005 pF | signoff | signoff's text |
|---|---|---|---|
| X | A 89.84 fJ | pass | rise_power plus fall_power from A, when 1, is 89.84 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 89.71 fJ beyond leakage and the load's CV2 |

### sky130_fd_sc_hd__mux2_1

| State | Leakage | signoff | signoff's text |
|---|---|---|---|
| !A0&!A1&!S | 2.823 pW | pass | Liberty gives 2.823 pW; all sources in ngspice give 15.82 pW at the configured gmin and 2.836 pW at 1e-15 |
| !A0&!A1&S | 6.82 pW |  |  |
| !A0&A1&!S | 2.86 pW |  |  |
| !A0&A1&S | 8.458 pW |  |  |
| A0&!A1&!S | 4.461 pW | pass | Liberty gives 4.461 pW; all sources in ngspice give 22.02 pW at the configured gmin and 4.477 pW at 1e-15 |
| A0&!A1&S | 6.857 pW |  |  |
| A0&A1&!S | 8.362 pW |  |  |
| A0&A1&S | 12.36 pW | pass | Liberty gives 12.36 pW; all sources in ngspice give 25.32 pW at the configured gmin and 12.37 pW at 1e-15 |
| mean | 6.625 pW | pass | the cell's figure is 6.625 pW, and its states' are 2.823 to 12.36 pW |

| Output | rise_power + fall_power at 0.01 ns, 0.0005 pF | signoff | signoff's text |
|---|---|---|---|
| X | A0 23.53 fJ, A1 24.01 fJ, S 46.55 fJ | pass | rise_power plus fall_power from A0, when 1, is 23.53 fJ at slew 10 ps, load 0.5 fF; in ngspice the supplies give 22.38 fJ beyond leakage and the load's CV2 |


## Extracted against plain

The plain figures are from a run of their own. Made by `urchin cells --netlist plain --corner tt_025C_1v80 --out build/liberty` at commit 452177cf9b01, with ngspice-45 and PDK files of digest 410b8e34b7cbbc7d. Their kit comparison is from `signoff run signoff/cells_plain.toml` (1.6c, PASS).

The extracted netlists came closer to the kit, with a median error of 6.78% against 10.36% for the plain netlists, 3.58 points less. The extracted netlists are closer in 21 of the 36 tables compared for both, the plain netlists in 15, and none tie. The plain netlists are closer in sky130_fd_sc_hd__buf_4 A-X cell_fall (6.31% extracted, 4.50% plain), sky130_fd_sc_hd__inv_2 A-Y cell_rise (15.79% extracted, 12.92% plain), sky130_fd_sc_hd__inv_2 A-Y rise_transition (9.72% extracted, 6.31% plain), sky130_fd_sc_hd__inv_2 A-Y fall_transition (2.68% extracted, 2.40% plain), sky130_fd_sc_hd__mux2_1 A0-X cell_rise (15.92% extracted, 14.65% plain), sky130_fd_sc_hd__mux2_1 A0-X rise_transition (21.48% extracted, 18.70% plain), sky130_fd_sc_hd__mux2_1 A1-X rise_transition (20.73% extracted, 18.84% plain), sky130_fd_sc_hd__mux2_1 S-X rise_transition (22.47% extracted, 18.83% plain), sky130_fd_sc_hd__nand2_1 A-Y cell_rise (17.58% extracted, 10.25% plain), sky130_fd_sc_hd__nand2_1 A-Y cell_fall (6.18% extracted, 5.35% plain), sky130_fd_sc_hd__nand2_1 A-Y rise_transition (15.23% extracted, 8.57% plain), sky130_fd_sc_hd__nand2_1 A-Y fall_transition (6.84% extracted, 4.33% plain), sky130_fd_sc_hd__nand2_1 B-Y cell_rise (17.30% extracted, 10.09% plain), sky130_fd_sc_hd__nand2_1 B-Y rise_transition (17.77% extracted, 7.67% plain), sky130_fd_sc_hd__nand2_1 B-Y fall_transition (6.20% extracted, 4.53% plain). Taken over all its entries, the plain netlists are closer for sky130_fd_sc_hd__inv_2 (6.36% extracted, 5.84% plain), sky130_fd_sc_hd__nand2_1 (8.52% extracted, 6.74% plain).

The median signed error over all entries is +4.98% for the extracted netlists and -5.93% for the plain netlists. A positive error is a table value above the kit's.

| Netlist | Kit median | signoff's bound | Entries |
|---|---|---|---|
| extracted | 6.78% | 10% | 3712 |
| plain | 10.36% | 25% | 4136 |

A table or cell is closer to the kit from the netlist of the smaller median absolute error. Medians that print alike, to 0.01%, tie.

| Cell | Extracted median | Plain median | Closer |
|---|---|---|---|
| sky130_fd_sc_hd__buf_4 | 2.40% | 8.35% | extracted |
| sky130_fd_sc_hd__clkbuf_8 | 5.22% | 18.47% | extracted |
| sky130_fd_sc_hd__inv_2 | 6.36% | 5.84% | plain |
| sky130_fd_sc_hd__inv_8 | 5.13% | 8.79% | extracted |
| sky130_fd_sc_hd__mux2_1 | 8.72% | 17.98% | extracted |
| sky130_fd_sc_hd__nand2_1 | 8.52% | 6.74% | plain |

| Cell | Arc | Table | Extracted median | Extracted worst | Plain median | Plain worst | Closer |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_4 | A-X | cell_rise | 1.40% | -3.35% | 12.33% | -22.98% | extracted |
| sky130_fd_sc_hd__buf_4 | A-X | cell_fall | 6.31% | +10.90% | 4.50% | -11.87% | plain |
| sky130_fd_sc_hd__buf_4 | A-X | rise_transition | 1.24% | +7.99% | 9.48% | -28.81% | extracted |
| sky130_fd_sc_hd__buf_4 | A-X | fall_transition | 4.80% | +15.36% | 9.16% | -18.55% | extracted |
| sky130_fd_sc_hd__clkbuf_8 | A-X | cell_rise | 6.76% | -18.94% | 18.85% | -27.21% | extracted |
| sky130_fd_sc_hd__clkbuf_8 | A-X | cell_fall | 1.72% | -7.50% | 9.47% | -18.98% | extracted |
| sky130_fd_sc_hd__clkbuf_8 | A-X | rise_transition | 14.11% | -20.40% | 21.56% | -37.76% | extracted |
| sky130_fd_sc_hd__clkbuf_8 | A-X | fall_transition | 5.80% | -11.95% | 17.12% | -31.13% | extracted |
| sky130_fd_sc_hd__inv_2 | A-Y | cell_rise | 15.79% | +33.25% | 12.92% | +20.35% | plain |
| sky130_fd_sc_hd__inv_2 | A-Y | cell_fall | 2.07% | -457.87% | 4.50% | -835.06% | extracted |
| sky130_fd_sc_hd__inv_2 | A-Y | rise_transition | 9.72% | +29.56% | 6.31% | +17.90% | plain |
| sky130_fd_sc_hd__inv_2 | A-Y | fall_transition | 2.68% | +8.24% | 2.40% | -27.10% | plain |
| sky130_fd_sc_hd__inv_8 | A-Y | cell_rise | 3.36% | -10.10% | 7.61% | -34.44% | extracted |
| sky130_fd_sc_hd__inv_8 | A-Y | cell_fall | 7.23% | +462.60% | 8.53% | -551.71% | extracted |
| sky130_fd_sc_hd__inv_8 | A-Y | rise_transition | 5.45% | -11.43% | 9.70% | -44.10% | extracted |
| sky130_fd_sc_hd__inv_8 | A-Y | fall_transition | 3.44% | -13.61% | 10.41% | -41.59% | extracted |
| sky130_fd_sc_hd__mux2_1 | A0-X | cell_rise | 15.92% | +22.18% | 14.65% | -24.81% | plain |
| sky130_fd_sc_hd__mux2_1 | A0-X | cell_fall | 3.16% | +6.19% | 16.97% | -28.54% | extracted |
| sky130_fd_sc_hd__mux2_1 | A0-X | rise_transition | 21.48% | +23.24% | 18.70% | -28.88% | plain |
| sky130_fd_sc_hd__mux2_1 | A0-X | fall_transition | 7.58% | +13.99% | 9.46% | -34.03% | extracted |
| sky130_fd_sc_hd__mux2_1 | A1-X | cell_rise | 15.54% | +22.07% | 15.63% | -27.20% | extracted |
| sky130_fd_sc_hd__mux2_1 | A1-X | cell_fall | 2.36% | +4.92% | 18.02% | -31.97% | extracted |
| sky130_fd_sc_hd__mux2_1 | A1-X | rise_transition | 20.73% | +23.17% | 18.84% | -30.11% | plain |
| sky130_fd_sc_hd__mux2_1 | A1-X | fall_transition | 6.73% | +13.63% | 10.17% | -35.19% | extracted |
| sky130_fd_sc_hd__mux2_1 | S-X | cell_rise | 11.44% | +22.05% | 15.56% | -31.11% | extracted |
| sky130_fd_sc_hd__mux2_1 | S-X | cell_fall | 1.70% | +5.21% | 23.96% | -45.34% | extracted |
| sky130_fd_sc_hd__mux2_1 | S-X | rise_transition | 22.47% | +23.36% | 18.83% | -30.87% | plain |
| sky130_fd_sc_hd__mux2_1 | S-X | fall_transition | 3.88% | +9.99% | 21.44% | -34.85% | extracted |
| sky130_fd_sc_hd__nand2_1 | A-Y | cell_rise | 17.58% | +32.66% | 10.25% | +19.08% | plain |
| sky130_fd_sc_hd__nand2_1 | A-Y | cell_fall | 6.18% | -43.40% | 5.35% | -182.47% | plain |
| sky130_fd_sc_hd__nand2_1 | A-Y | rise_transition | 15.23% | +34.63% | 8.57% | -21.45% | plain |
| sky130_fd_sc_hd__nand2_1 | A-Y | fall_transition | 6.84% | +19.84% | 4.33% | -27.90% | plain |
| sky130_fd_sc_hd__nand2_1 | B-Y | cell_rise | 17.30% | +27.68% | 10.09% | +19.50% | plain |
| sky130_fd_sc_hd__nand2_1 | B-Y | cell_fall | 3.63% | -30.17% | 6.35% | -119.33% | extracted |
| sky130_fd_sc_hd__nand2_1 | B-Y | rise_transition | 17.77% | +30.83% | 7.67% | +20.19% | plain |
| sky130_fd_sc_hd__nand2_1 | B-Y | fall_transition | 6.20% | +19.81% | 4.53% | -27.86% | plain |

## Extracted capacitance

Each capacitor of an extracted netlist counts on both its nets, and one to ground on its other net only, so the net totals of a cell add up to more than its capacitors. Magic's substrate is joined to VNB. Junction areas (ad, as, pd and ps) give the drain and source junctions their capacitance.

| Cell | Capacitors | Their sum | Devices with ad, as, pd and ps | Plain capacitors | Plain devices with them |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand2_1 | 24 | 1.974 fF | 4 of 4 | 0 | 0 of 4 |
| sky130_fd_sc_hd__inv_2 | 15 | 1.852 fF | 4 of 4 | 0 | 0 of 4 |
| sky130_fd_sc_hd__inv_8 | 15 | 5.404 fF | 16 of 16 | 0 | 0 of 16 |
| sky130_fd_sc_hd__buf_4 | 21 | 3.498 fF | 10 of 10 | 0 | 0 of 10 |
| sky130_fd_sc_hd__clkbuf_8 | 21 | 6.615 fF | 20 of 20 | 0 | 0 of 20 |
| sky130_fd_sc_hd__mux2_1 | 57 | 5.896 fF | 12 of 12 | 0 | 0 of 12 |

| Cell | Net | Capacitance |
|---|---|---|
| sky130_fd_sc_hd__nand2_1 | `A` | 0.342 fF |
| sky130_fd_sc_hd__nand2_1 | `B` | 0.357 fF |
| sky130_fd_sc_hd__nand2_1 | `VGND` | 0.473 fF |
| sky130_fd_sc_hd__nand2_1 | `VNB` | 1.089 fF |
| sky130_fd_sc_hd__nand2_1 | `VPB` | 0.482 fF |
| sky130_fd_sc_hd__nand2_1 | `VPWR` | 0.639 fF |
| sky130_fd_sc_hd__nand2_1 | `Y` | 0.555 fF |
| sky130_fd_sc_hd__nand2_1 | `a_113_47#` | 0.011 fF |
| sky130_fd_sc_hd__inv_2 | `A` | 0.499 fF |
| sky130_fd_sc_hd__inv_2 | `VGND` | 0.536 fF |
| sky130_fd_sc_hd__inv_2 | `VNB` | 1.073 fF |
| sky130_fd_sc_hd__inv_2 | `VPB` | 0.483 fF |
| sky130_fd_sc_hd__inv_2 | `VPWR` | 0.620 fF |
| sky130_fd_sc_hd__inv_2 | `Y` | 0.493 fF |
| sky130_fd_sc_hd__inv_8 | `A` | 1.872 fF |
| sky130_fd_sc_hd__inv_8 | `VGND` | 1.302 fF |
| sky130_fd_sc_hd__inv_8 | `VNB` | 2.433 fF |
| sky130_fd_sc_hd__inv_8 | `VPB` | 1.288 fF |
| sky130_fd_sc_hd__inv_8 | `VPWR` | 1.567 fF |
| sky130_fd_sc_hd__inv_8 | `Y` | 2.346 fF |
| sky130_fd_sc_hd__buf_4 | `A` | 0.354 fF |
| sky130_fd_sc_hd__buf_4 | `VGND` | 0.876 fF |
| sky130_fd_sc_hd__buf_4 | `VNB` | 1.746 fF |
| sky130_fd_sc_hd__buf_4 | `VPB` | 0.884 fF |
| sky130_fd_sc_hd__buf_4 | `VPWR` | 1.046 fF |
| sky130_fd_sc_hd__buf_4 | `X` | 0.844 fF |
| sky130_fd_sc_hd__buf_4 | `a_27_47#` | 1.247 fF |
| sky130_fd_sc_hd__clkbuf_8 | `A` | 0.640 fF |
| sky130_fd_sc_hd__clkbuf_8 | `VGND` | 1.539 fF |
| sky130_fd_sc_hd__clkbuf_8 | `VNB` | 3.066 fF |
| sky130_fd_sc_hd__clkbuf_8 | `VPB` | 1.548 fF |
| sky130_fd_sc_hd__clkbuf_8 | `VPWR` | 1.930 fF |
| sky130_fd_sc_hd__clkbuf_8 | `X` | 2.053 fF |
| sky130_fd_sc_hd__clkbuf_8 | `a_110_47#` | 2.456 fF |
| sky130_fd_sc_hd__mux2_1 | `A0` | 0.657 fF |
| sky130_fd_sc_hd__mux2_1 | `A1` | 0.911 fF |
| sky130_fd_sc_hd__mux2_1 | `S` | 1.466 fF |
| sky130_fd_sc_hd__mux2_1 | `VGND` | 1.100 fF |
| sky130_fd_sc_hd__mux2_1 | `VNB` | 2.578 fF |
| sky130_fd_sc_hd__mux2_1 | `VPB` | 1.502 fF |
| sky130_fd_sc_hd__mux2_1 | `VPWR` | 1.298 fF |
| sky130_fd_sc_hd__mux2_1 | `X` | 0.378 fF |
| sky130_fd_sc_hd__mux2_1 | `a_218_374#` | 0.014 fF |
| sky130_fd_sc_hd__mux2_1 | `a_218_47#` | 0.013 fF |
| sky130_fd_sc_hd__mux2_1 | `a_439_47#` | 0.012 fF |
| sky130_fd_sc_hd__mux2_1 | `a_505_21#` | 0.836 fF |
| sky130_fd_sc_hd__mux2_1 | `a_535_374#` | 0.005 fF |
| sky130_fd_sc_hd__mux2_1 | `a_76_199#` | 1.024 fF |

## sky130_fd_sc_hd__inv_2 at the second simulation's point

The delays of sky130_fd_sc_hd__inv_2 from A to Y at 0.0531329 ns and 0.00435958 pF, as `urchin_ring_cells__extracted__tt_025C_1v80.lib` and `urchin_ring_cells__plain__tt_025C_1v80.lib` give them. `tests/test_second_cells.py` simulates this kit grid point again by hand from both netlists.

| Table | Extracted | Plain | Extracted less plain |
|---|---|---|---|
| cell_rise | 53.59 ps | 49.89 ps | +3.70 ps (+7.41%) |
| cell_fall | 31.81 ps | 29.30 ps | +2.50 ps (+8.54%) |
