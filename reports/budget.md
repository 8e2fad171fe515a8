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

## CI

A fresh clone of commit 399587b with an empty HOME, `bash .ci/run` with CI=true under `taskset -c 0,1`, while a cost run used cores 4 and 5 during `make test`:

| Step | Time on 2 cores |
|---|---|
| `make test`, with the virtual environment made from nothing (873 tests, 338 s in pytest) | 410 s |
| `make datasheet`, 54 points with the reference point, the bias runs, step proofs, the InSpice peer, fit and proof | 678 s |
| `urchin cells --netlist plain --corner tt_025C_1v80 --out build/liberty`, six cells, 3543 transients in 1680.7 core-seconds | 890 s |
| `urchin netlist` | 4 s |
| `signoff run signoff/cells_plain.toml`, whole | 54 s |
| of which the fault copies `buf_4_rise_fall` and `mux2_1_first_side_state` (check `arcs` in a patched copy, Liberty rewritten from the cache) | 41 s |
| `signoff run signoff/vco.toml`, whole | 61 s |
| of which the three spec rows | 31 s |
| of which the fault copy `bias_nmos_length` (spec row `frequency_unseen` in a patched copy) | 29 s |
| `urchin pending`, the accuracy rows of `signoff/pending` | 3 s |
| total | 2100 s |

The cell Liberty that CI built equals the committed one, and both cell faults and the VCO fault were caught. The run record of the clone's cell summary names commit 399587b without changes, although `make datasheet` had rewritten `reports/datasheet_tt_027C_1v80.md`, because outputs under `reports/`, `models/` and `liberty/` are not counted as changes to a run's sources.

The same six cells took 1279.0 core-seconds in the CI run at 7f800c3 and 1680.7 here, with the same 3543 transients. The first round of inv_8, one circuit, was then run at 02598ba and at 399587b side by side on cores 2,3 and 4,5, by `urchin cells --cell sky130_fd_sc_hd__inv_8 --no-cache --jobs 2`, and took 103.3 s and 105.6 s, so the difference lies in the machine on the day of the run and not in the code. The test step grew by the tests of this work, among them a wheel build (about 8 s) and slow second simulations of the capacitance and energy. CI must end within 60 minutes on two cores, so about 25 minutes are left for the parts still pending.
