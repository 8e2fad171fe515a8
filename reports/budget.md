# Budget

Measured on the development machine (8 cores, 23 GiB), with ngspice-45 through libngspice. Rows marked "2 cores" ran under `taskset -c 0,1`, so the process saw two cores and the engine started two workers.

## Model loading

| Models | Load and run of one inv_2 circuit | Worker peak memory |
|---|---|---|
| continuous includes of the tt section | 0.38 s to 0.59 s | 66 MB |
| whole `.lib ... tt` section | 8.98 s to 12.87 s | 119 MB |

Both give the same inv_2 delays to the last printed digit (fall 1.807579928e-11 s, rise 3.42208829e-11 s). Command: `.venv/bin/python -m pytest -s tests/test_engine.py -k whole_section`, which prints the time, worker memory and both delays of each model set. The range covers four runs at commit 4448b0b, one of them while CI ran on two other cores. Each model set runs in its own worker, so a second circuit in the same process is not measured here.

## VCO sweep at tt_027C_1v80

From `build/datasheet/tt_027C_1v80/sweep.json` of the CI run below (commit 080e879, 2 cores, no cache). Runs and seconds count the simulations of each point's settling loop, each one circuit in one worker. Step proofs are not counted, and a rerun that the cache served from a proof run counts neither.

| VCTRL (V) | Band | Max step | Runs | Seconds | Window doublings | Step halvings |
|---|---|---|---|---|---|---|
| 0.4 | -11 | 6.32 ns | 1 | 4.7 | 0 | 0 |
| 0.5 | -13 | 316 ps | 2 | 11.0 | 0 | 1 |
| 0.6 | -15 | 126 ps | 1 | 5.6 | 0 | 0 |
| 0.7 | -16 | 40 ps | 1 | 2.0 | 0 | 0 |
| 0.8 | -18 | 4 ps | 1 | 3.6 | 0 | 0 |
| 0.9 | -18 | 4 ps | 1 | 2.8 | 0 | 0 |
| 1.0 | -19 | 1.26 ps | 1 | 2.6 | 0 | 0 |
| 1.1 | -19 | 1.26 ps | 2 | 6.5 | 1 | 0 |
| 1.2 | -19 | 1.26 ps | 2 | 5.0 | 1 | 0 |
| 1.3 | -20 | 0.4 ps | 2 | 13.3 | 1 | 0 |
| 1.4 | -20 | 0.4 ps | 2 | 12.6 | 1 | 0 |
| 1.5 | -20 | 0.4 ps | 2 | 10.9 | 1 | 0 |
| 1.6 | -20 | 0.4 ps | 2 | 10.3 | 1 | 0 |

Each band is proved at the coarsest step that any of its points used. Bands -11 (0.4 V) and -13 (0.5 V) failed their first proof, moving frequency by 0.368% and 0.231% on halving, and passed at half that step (0.144% and 0.027%). The band -11 step therefore went from 12.6 ns to 6.32 ns. The 0.5 V point halved its own step once before that, on scatter. Above 1.0 V the period predicted from the bias current is up to 2.1 times too short (measured period over `predicted_period_s` in the same file, 2.11 at 1.6 V), because frequency saturates while the bias current still rises. Those points start in a band with a finer step than they need and double their window once. The sweep is still correct, only slower.

The sweep report of the same run gives a peak resident memory of 94 MB to 95 MB for the workers, with each plot destroyed after its reduction.

## CI

A fresh clone of commit 080e879 with an empty HOME, `bash .ci/run` with CI=true under `taskset -c 0,1`, no cache:

| Step | Time on 2 cores |
|---|---|
| `make test`, with the virtual environment made from nothing (126 tests) | 72 s |
| `make datasheet`, the sweep of 13 points with its reference point, bias run and step proofs | 119 s |
| `signoff run signoff/vco.toml`, whole (lock and the three spec rows) | 17 s |
| total | 208 s |

CI must end within 60 minutes on two cores, so about 56 minutes are left for the parts still pending.
