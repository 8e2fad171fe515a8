# Budget

Measured on the development machine (8 cores, 23 GiB), with ngspice-45 through libngspice. Rows marked "2 cores" ran under `taskset -c 0,1`, so the process saw two cores and the engine started two workers.

## Model loading

| Models | Load and run of one inv_2 circuit | Worker peak memory |
|---|---|---|
| continuous includes of the tt section | 0.38 s to 0.59 s | 66 MB |
| whole `.lib ... tt` section | 8.98 s to 12.87 s | 119 MB |

Both give the same inv_2 delays to the last printed digit (fall 1.807579928e-11 s, rise 3.42208829e-11 s). Command: `.venv/bin/python -m pytest -s tests/test_engine.py -k whole_section`, which prints the time, worker memory and both delays of each model set. The range covers four runs at commit 4448b0b, one of them while CI ran on two other cores. Each model set runs in its own worker, so a second circuit in the same process is not measured here.

## Datasheet at tt_027C_1v80

From `build/datasheet/tt_027C_1v80/datasheet.json` of the CI run at commit 6abeafe (2 cores, no cache). Runs and seconds count the simulations of each point's settling loop, each one circuit in one worker. Step proofs are not counted, and the supply point at 1.8 V is the control point at 0.9 V, counted once.

| Group | Points | Runs | Core-seconds |
|---|---|---|---|
| control sweep, 0.4 V to 1.6 V | 13 | 21 | 128.8 |
| unseen points, 0.45 V to 1.55 V | 12 | 18 | 124.3 |
| probes, 0.425 V to 1.575 V | 24 | 35 | 194.5 |
| supply sweep, 1.5 V to 2.0 V at 0.9 V | 5 | 5 | 14.7 |

Over all 54 points the windows were doubled 22 times and the steps halved twice. Of the 17 step proofs, bands -12 (0.475 V) and -11 (0.425 V) failed at first and passed at half the step. Above 1.0 V the period predicted from the bias current is up to 2.1 times too short (measured period over `predicted_period_s`, 2.11 at 1.6 V in the sweep at 080e879), because frequency saturates while the bias current still rises. Those points start with a finer step than they need and double their window once, which makes the sweep slower but not less accurate. Peak resident memory of the workers was 171 MB to 174 MB.

## Peer

The InSpice peer of the CI run below took 16.3 core-seconds for its three points (0.5 V 6.7 s, 0.9 V 1.9 s, 1.5 V 7.7 s), each one circuit in its own spawned process with the continuous includes.

## CI

A fresh clone of commit a38dc79 with an empty HOME, `bash .ci/run` with CI=true under `taskset -c 0,1`, no cache:

| Step | Time on 2 cores |
|---|---|
| `make test`, with the virtual environment made from nothing (367 tests) | 141 s |
| `make datasheet`, 54 points with the reference point, the bias runs, step proofs, the InSpice peer, fit and proof | 292 s |
| `signoff run signoff/vco.toml`, whole | 55 s |
| of which the three spec rows | 29 s |
| of which the fault copy `bias_nmos_length` (spec row `frequency_unseen` in a patched copy) | 26 s |
| total | 490 s |

CI must end within 60 minutes on two cores, so about 52 minutes are left for the parts still pending.
