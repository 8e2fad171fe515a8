# Cell Liberty from the plain netlists at tt_025C_1v80

Made by `urchin cells --netlist plain --corner tt_025C_1v80 --jobs 2 --no-cache` at commit 43299f380e54, with ngspice-45 and PDK files of digest 410b8e34b7cbbc7d.
The kit comparison is from `signoff run signoff/cells_plain.toml` (1.6c, PASS) on the Liberty of that run.

`urchin_ring_cells__plain__tt_025C_1v80.lib` holds 4 cells. No cell is left out.

## Grids and pin capacitance

| Cell | Kit grid | Written grid | Rounds | Transients | Core-seconds | Rise capacitance | Fall capacitance |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | 7 by 7 | 11 by 14 | 3 | 438 | 80.5 | A 4.113 fF | A 4.110 fF |
| sky130_fd_sc_hd__inv_8 | 7 by 7 | 11 by 16 | 4 | 502 | 303.9 | A 16.453 fF | A 16.438 fF |
| sky130_fd_sc_hd__buf_4 | 7 by 7 | 10 by 7 | 2 | 194 | 81.3 | A 2.057 fF | A 2.055 fF |
| sky130_fd_sc_hd__clkbuf_8 | 7 by 7 | 10 by 7 | 2 | 194 | 148.8 | A 3.417 fF | A 3.415 fF |

In all 1328 transients in 614.4 core-seconds, each transient one point with both input edges.

## Tables

The midpoint error is that of the written table's bilinear interpolation against ngspice at the axis midpoints of the last round, the one furthest past 5% and 2 ps. The kit error is that of the written table against the kit's table at the written grid points, as signoff reads both.

| Cell | Arc | Table | Grid | Midpoint error | at slew, load | Kit median | Kit worst | own and kit at that entry |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_2 | A-Y | cell_rise | 11 by 14 | -1.81% (-0.74 ps) | 0.0878035 ns, 0.0005 pF | 12.92% | +20.35% | 373.05 ps, 309.97 ps |
| sky130_fd_sc_hd__inv_2 | A-Y | cell_fall | 11 by 14 | -2.48% (-1.04 ps) | 0.0878035 ns, 0.00648794 pF | 4.49% | -834.67% | -50.40 ps, -5.39 ps |
| sky130_fd_sc_hd__inv_2 | A-Y | rise_transition | 11 by 14 | +2.34% (+1.06 ps) | 0.0878035 ns, 0.00648794 pF | 6.31% | +17.89% | 1744.17 ps, 1479.45 ps |
| sky130_fd_sc_hd__inv_2 | A-Y | fall_transition | 11 by 14 | +2.44% (+1.21 ps) | 0.0878035 ns, 0.0191577 pF | 2.42% | -27.17% | 3.56 ps, 4.89 ps |
| sky130_fd_sc_hd__inv_8 | A-Y | cell_rise | 11 by 16 | -1.87% (-1.15 ps) | 0.0878035 ns, 0.0145635 pF | 7.61% | -34.44% | 13.29 ps, 20.27 ps |
| sky130_fd_sc_hd__inv_8 | A-Y | cell_fall | 11 by 16 | -2.51% (-0.99 ps) | 0.0878035 ns, 0.0227538 pF | 8.53% | -551.71% | -16.88 ps, -2.59 ps |
| sky130_fd_sc_hd__inv_8 | A-Y | rise_transition | 11 by 16 | +2.41% (+1.01 ps) | 0.0878035 ns, 0.0227538 pF | 9.70% | -44.10% | 6.69 ps, 11.96 ps |
| sky130_fd_sc_hd__inv_8 | A-Y | fall_transition | 11 by 16 | +2.39% (+1.22 ps) | 0.0878035 ns, 0.081236 pF | 10.41% | -41.59% | 2.93 ps, 5.02 ps |
| sky130_fd_sc_hd__buf_4 | A-X | cell_rise | 10 by 7 | -1.19% (-2.15 ps) | 0.863057 ns, 0.0005 pF | 12.33% | -23.00% | 55.18 ps, 71.66 ps |
| sky130_fd_sc_hd__buf_4 | A-X | cell_fall | 10 by 7 | -1.11% (-1.59 ps) | 0.01 ns, 0.0353772 pF | 4.49% | -11.96% | 90.95 ps, 103.31 ps |
| sky130_fd_sc_hd__buf_4 | A-X | rise_transition | 10 by 7 | +2.36% (+2.80 ps) | 1.5 ns, 0.0353772 pF | 9.53% | -28.86% | 12.90 ps, 18.13 ps |
| sky130_fd_sc_hd__buf_4 | A-X | fall_transition | 10 by 7 | +1.81% (+2.81 ps) | 1.5 ns, 0.114047 pF | 9.19% | -18.55% | 17.47 ps, 21.44 ps |
| sky130_fd_sc_hd__clkbuf_8 | A-X | cell_rise | 10 by 7 | -1.38% (-4.53 ps) | 1.5 ns, 0.0479031 pF | 18.86% | -27.23% | 63.60 ps, 87.40 ps |
| sky130_fd_sc_hd__clkbuf_8 | A-X | cell_fall | 10 by 7 | -1.09% (-1.45 ps) | 0.01 ns, 0.0479031 pF | 9.46% | -19.97% | 82.61 ps, 103.22 ps |
| sky130_fd_sc_hd__clkbuf_8 | A-X | rise_transition | 10 by 7 | +2.19% (+5.14 ps) | 1.5 ns, 0.167355 pF | 21.57% | -37.81% | 13.74 ps, 22.09 ps |
| sky130_fd_sc_hd__clkbuf_8 | A-X | fall_transition | 10 by 7 | +2.41% (+4.01 ps) | 1.5 ns, 0.167355 pF | 17.15% | -31.16% | 14.54 ps, 21.13 ps |

The kit median over all 1880 entries is 9.33%, against signoff's bound of 25% for plain netlists.
