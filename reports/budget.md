# Budget

Measured on the development machine (8 cores, 23 GiB), with ngspice-45 through libngspice. Rows marked "2 cores" ran under `taskset -c 0,1`, so the process saw two cores and the engine started two workers.

## Model loading

| Models | Load and run of one inv_2 circuit | Worker peak memory |
|---|---|---|
| continuous includes of the tt section | 0.38 s to 0.59 s | 66 MB |
| whole `.lib ... tt` section | 8.98 s to 12.87 s | 119 MB |

Both give the same inv_2 delays to the last printed digit (fall 1.807579928e-11 s, rise 3.42208829e-11 s). Command: `.venv/bin/python -m pytest -s tests/test_engine.py -k whole_section`, which prints the time, worker memory and both delays of each model set. The range covers four runs at commit 4448b0b, one of them while CI ran on two other cores. Each model set runs in its own worker, so a second circuit in the same process is not measured here.

## Datasheet at tt_027C_1v80

From `build/datasheet/tt_027C_1v80/datasheet.json` of the CI run at commit b3d876d (2 cores, cache emptied first). Runs and seconds count the simulations of each point's settling loop, each one circuit in one worker, and leave out runs that the same command served from its own cache. The supply point at 1.8 V is the control point at 0.9 V, counted once.

| Group | Points | Runs | Core-seconds |
|---|---|---|---|
| control sweep, 0.4 V to 1.6 V | 13 | 20 | 134.3 |
| unseen points, 0.45 V to 1.55 V | 12 | 18 | 131.6 |
| probes, 0.425 V to 1.575 V | 24 | 35 | 220.5 |
| supply sweep, 1.5 V to 2.0 V at 0.9 V | 5 | 5 | 12.5 |

Over all 54 points the windows were doubled 22 times and the steps halved twice. Above 1.0 V the period predicted from the bias current is up to 2.1 times too short (measured period over `predicted_period_s`, 2.11 at 1.6 V in the sweep at 080e879), because frequency saturates while the bias current still rises. Those points start with a finer step than they need and double their window once, which makes the sweep slower but not less accurate. Peak resident memory of the workers was 171 MB to 174 MB.

## Step proofs

Every band is proved at its fastest and its slowest point, and a proof run settles with window doublings as a point does. The same CI run made 41 proofs in 39 runs and 677.8 core-seconds.

| Proofs | Count | Runs | Core-seconds |
|---|---|---|---|
| band of one point (the supply sweep) | 5 | 5 | 24.2 |
| fastest point of a band | 18 | 18 | 218.4 |
| slowest point of a band | 18 | 16 | 435.2 |
| first round, all bands | 25 | 23 | 202.5 |
| later rounds at half the step, bands -11 to -14 | 16 | 16 | 475.3 |

The slowest-point proofs are the runs that this rule adds, 16 runs and 435.2 core-seconds. They failed bands -14 (0.55 V, 0.271% at 400 ps) and -13 (0.5 V, scatter at 1.26 ns), which the fastest point had passed, so those bands and band -12 were halved until both points held, and their points were settled again at the finer steps. No proof run needed a window doubling. Proving every point instead would have taken one half-step run of each of the 54 points in the first round, estimated at 626.5 core-seconds from twice each point's mean run time, against 202.5 core-seconds for the first round of the fastest and slowest points.

## Peer

The InSpice peer of the same CI run took 33.3 core-seconds for its three points (0.5 V 18.7 s, 0.9 V 2.7 s, 1.5 V 12.0 s), each one circuit in its own spawned process with the continuous includes. 0.5 V now runs at its proven step of 316 ps, half the step of the run at a38dc79.

## Cell Liberty at tt_025C_1v80

One 7 by 7 table of inv_2 (49 points, both edges a point) was run once through the engine, as one circuit in one worker, and once as 49 batch `ngspice -b` decks with the whole `.lib ... tt` section, two at a time, by `taskset -c 4,5 .venv/bin/python -m urchin_ring.cells.cost --cell sky130_fd_sc_hd__inv_2 --jobs 2 --out build/cost` at commit 399587b, while CI ran on cores 0 and 1 (load average 2.9 at the end). The figures are those of `build/cost/cost.json`.

Every point settled in its first hold in both runs. The delays and transitions were equal at every point to the seven digits that batch ngspice prints. The supply charges differed by at most 3.4e-6 of their value, in the last printed digit (fall_charge at 0.01 ns and 0.0380118 pF, -1.472385 fC in the engine and -1.47239 fC alone), which is 0.00068 of the 0.5% allowed.

| Method | Wall time | Time per point |
|---|---|---|
| engine, one circuit, continuous includes | 13.1 s | 0.27 s |
| 49 batch decks, whole tt section, two at a time | 249.1 s (489.8 deck-seconds) | 10.0 s a deck |
| ratio | 19.1 | |

`taskset -c 0,1 .venv/bin/urchin cells --netlist plain --corner tt_025C_1v80 --jobs 2 --no-cache` at commit 4f372f0 took 735 s for the six cells, while tests ran on four other cores. A transient is one point of one side state with both input edges, and its reruns with a doubled hold are counted again.

| Cell | Written grid | Transients | Holds doubled | Core-seconds |
|---|---|---|---|---|
| nand2_1 | 12 by 13 | 888 | 0 | 138.3 |
| inv_2 | 11 by 14 | 438 | 0 | 66.2 |
| inv_8 | 11 by 16 | 502 | 0 | 265.7 |
| buf_4 | 10 by 7 | 216 | 22 | 83.3 |
| clkbuf_8 | 10 by 7 | 211 | 17 | 181.0 |
| mux2_1 | 9 by 7 | 1288 | 247 | 666.5 |
| all six | | 3543 | 286 | 1400.9 |

mux2_1 costs most, because its six circuits a round (A0 and A1 in two side states each, and the two select groups) each hold twelve devices. Each batch starts its circuits longest first, by steps at the maximum step times devices, so the two workers end a round close together. An earlier run of the same six cells before commit 4f372f0 (`--jobs 6`), whose windows did not yet require the supply charge to settle, refined mux2_1 to 15 by 11 in 1552 core-seconds. Why the shorter windows needed more refinement was not examined.

## Cell Liberty with the step proof

`taskset -c 2,3 .venv/bin/urchin cells --netlist plain --corner tt_025C_1v80 --jobs 2 --no-cache` and the same command with `--netlist extracted` on cores 4 and 5, run at the same time on the tree that became the commit adding the step proof, while tests ran on other cores. Proof transients count as transients, and a point run again for its step counts again. The figures are those of `build/cells/NETLIST/tt_025C_1v80/cells.json`.

| Cell | Plain grid | Steps an edge | Transients | Holds doubled | Steps halved | Core-seconds | Extracted grid | Steps an edge | Transients | Holds doubled | Core-seconds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | 12 by 13 | 25 | 924 | 0 | 0 | 216.6 | 11 by 11 | 50 | 740 | 2 | 372.7 |
| inv_2 | 11 by 14 | 12.5 | 447 | 0 | 0 | 58.6 | 11 by 13 | 25 | 424 | 0 | 108.5 |
| inv_8 | 11 by 16 | 25 | 520 | 0 | 0 | 361.4 | 11 by 15 | 25 | 488 | 0 | 339.1 |
| buf_4 | 10 by 7 | 12.5 | 209 | 6 | 0 | 63.3 | 9 by 7 | 12.5 | 191 | 8 | 77.5 |
| clkbuf_8 | 10 by 7 | 12.5 | 207 | 4 | 0 | 107.6 | 9 by 7 | 12.5 | 189 | 6 | 123.4 |
| mux2_1 | 9 by 7 | 12.5 | 1147 | 49 | 3 | 434.0 | 9 by 7 | 12.5 | 1191 | 96 | 688.1 |
| all six | | | 3454 | 59 | 3 | 1241.6 | | | 3223 | 112 | 1709.4 |

The plain run took 666 s and the extracted run 900 s. Of the plain run's core-seconds the proofs took 156, the doubled holds 42 and the rounds 1035. Two earlier trials of the plain cells on the same cores show what each part gave. In the first, without the least hold, and with a proof point whose edge spanned fewer than 10 steps failing the proof instead of running again at half its step, they took 1779 core-seconds, of which mux2_1 took 1012 at 25 steps, 266 of them in 295 doubled holds. The second added the least hold and took 1476 core-seconds, of which mux2_1 took 804, still at 25 steps, with 73 doubled holds. No extracted cell was refined further than its plain one, and the extracted nand2_1 costs most, because its falling supply charge needed 50 steps an edge.

## Macro Liberty

From `build/macro/CORNER/macro.json` of the CI run at commit 8777998 (2 cores, empty cache). A transient is one EN to OUT point, and its rerun with a doubled window is counted again. Core-seconds count the EN to OUT circuits alone; the VCTRL step and EN charge runs are listed apart.

| Corner | Grid | Transients | Window doublings | EN to OUT core-seconds | VCTRL step | EN charge |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 7 by 6 | 120 | 1 | 136.7 | 18.5 s | 9.4 s |
| tt_025C_1v80 | 7 by 6 | 120 | 1 | 169.3 | 22.3 s | 7.6 s |

The six runs of the swing limit (the kit loads at the smallest transition and five halvings) are among the transients. Each corner's `urchin macro-check` adds five direct runs at half the step, the AC analysis and the constant-current EN run.

## Verilog model and SDF

`urchin verilog` runs 13 first-edge circuits, one a setting, at the band steps of the sweep. `urchin playback` runs 13 more at half those steps, each to eight OUT edges in a window of five settled periods, and then compiles and plays 26 Icarus runs, one with `-gspecify` and the setting's SDF and one plain at each setting. `urchin sdf-read` runs OpenSTA once for each of the 13 SDF files. In the CI run at 0d8769d they took 14 s, 30 s and 3 s. The planted fault `verilog_edge_race` rebuilds the model in `signoff`'s copy and plays it back there, and the first-edge runs of both come from the cache that CI's own steps filled, so the fault costs the Icarus runs and the command's start. The four fault copies of `signoff/vco.toml` took 56.5 s together in that run.

## Mapping and cell peer

`urchin cells-peer` runs one point of each of the six cells through the engine and through InSpice, one spawned process a circuit. On cores 4 to 7 with `--jobs 2 --no-cache`, the plain netlists took 31.9 s and the extracted ones 30.0 s, of which the six engine runs took about 4 s and the six InSpice processes, two at a time, about 22 s, most of it starting each process and importing InSpice. `urchin map` runs Yosys three times a Liberty (mapping, count check and equivalence), 0.40 s to 0.69 s in all for the plain Liberty and 0.49 s to 0.55 s for the extracted one. In the CI run at 70ef5ba on two cores, `urchin cells-peer` for both netlists took 61 s and `urchin map` 4 s.

## CI

A fresh clone of commit 452177c with an empty HOME, `bash .ci/run` with CI=true under `taskset -c 0,1`:

| Step | Time on 2 cores |
|---|---|
| `make test`, with the virtual environment made from nothing (1377 tests, 490 s in pytest) | 560 s |
| `make datasheet`, 54 points with the reference point, the bias runs, step proofs, the EN to OUT point, the InSpice peer, fit and proof | 642 s |
| `urchin cells --netlist plain --corner tt_025C_1v80 --out build/liberty`, six cells with their step proofs (1003.4 core-seconds) | 548 s |
| `urchin extract`, six cells with Netgen | 5 s |
| `urchin cells --netlist extracted --corner tt_025C_1v80 --out build/liberty` (1738.7 core-seconds) | 932 s |
| `urchin macro --corner tt_027C_1v80 --out build/liberty` | 129 s |
| `urchin macro --corner tt_025C_1v80 --out build/liberty` | 122 s |
| `urchin macro-check`, tt_027C_1v80 and tt_025C_1v80 | 34 s and 28 s |
| `urchin verilog --corner tt_027C_1v80 --out build/models` | 23 s |
| `urchin playback --corner tt_027C_1v80` | 40 s |
| `urchin sdf-read --corner tt_027C_1v80` | 4 s |
| `urchin netlist` | 3 s |
| `signoff run signoff/cells_extracted.toml`, whole | 12 s |
| `signoff run signoff/cells_plain.toml`, whole, of which the two fault copies 43 s | 55 s |
| `signoff run signoff/vco.toml`, whole, of which the three fault copies 76 s | 114 s |
| `urchin pending` | 4 s |
| total | 3255 s |

All three configurations ended SIGNOFF PASS, the committed Liberty, model and SDF files equal the ones that CI built, and every fault was caught. The plain cells took 548 s against 959 s in the run at dd27a96, before the step proof and the least hold, and the extracted cells, which needed finer steps for nand2_1 (50 steps an edge), inv_2 and inv_8 (25), took 932 s. The test suite grew by 175 tests and 90 s, most of it Magic extractions and the report's tests. The same steps, grids and proof results came out of this run as out of the runs in the section above, and the core-seconds of the plain cells were lower (1003.4 against 1241.6), because nothing else ran on its two cores. The landing runs of the project reported 1667 s for commit 39048d8, against 2812 s for the same commit under `taskset -c 0,1` on the development machine, so these figures are an upper bound on the landing run's time. About 5 minutes are left of 60 on the development machine.

A fresh clone of commit 70ef5ba, which adds the mapping and the cell peer, passed the same way in 3559 s: `make test` 590 s (1574 tests, 515 s in pytest), `make datasheet` 744 s, the plain cells 726 s, `urchin extract` 6 s, the extracted cells 838 s, `urchin cells-peer` 61 s, `urchin map` 4 s, the macro corners 133 s and 145 s, their checks 35 s and 32 s, `urchin verilog` 29 s, playback 38 s, `urchin sdf-read` 5 s, `urchin netlist` 4 s, `signoff run` 13 s, 58 s and 95 s, and `urchin pending` 3 s. The datasheet and the plain cells ran 102 s and 178 s longer than at 452177c with the same work and the same results, so the same run varies by about 10% on this machine, and less than a minute of 60 is left here. The timed paths and the corners need a cheaper step first: the charge limit of the step proof holds nand2_1, inv_2 and inv_8 to 25 or 50 steps an edge, and the extracted cells alone take 838 s to 932 s.

A fresh clone of commit 0d8769d, which adds the playback of eight edges with and without specify timing, the repaired model and its planted fault, passed the same way in 1773 s, with all three configurations SIGNOFF PASS and all four faults of `signoff/vco.toml` caught. Steps that this change does not touch took about half their time at 452177c (the datasheet 313 s against 642 s, the extracted cells 506 s against 932 s), so the two totals do not measure the change; its own steps are `urchin playback` and the fault copy above.

| Step | Time on 2 cores |
|---|---|
| `make test` (1797 passed, 3 listed misses, 211 s in pytest) | 238 s |
| `make datasheet` | 313 s |
| `urchin cells --netlist plain` | 329 s |
| `urchin extract` | 3 s |
| `urchin cells --netlist extracted` | 506 s |
| `urchin cells-peer`, both netlists | 37 s |
| `urchin map` | 3 s |
| `urchin macro`, tt_027C_1v80 and tt_025C_1v80 | 68 s and 71 s |
| `urchin macro-check`, both corners | 18 s and 17 s |
| `urchin verilog` | 14 s |
| `urchin playback` | 30 s |
| `urchin sdf-read` | 3 s |
| `urchin netlist` | 2 s |
| `signoff run`, cells_extracted, cells_plain and vco | 8 s, 32 s and 78 s |
| `urchin pending` | 2 s |
| total | 1773 s |
