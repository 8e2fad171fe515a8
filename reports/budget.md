# Budget

Measured on the development machine (8 cores, 23 GiB), with ngspice-45 through libngspice. Rows marked "2 cores" ran under `taskset -c 0,1`, so the process saw two cores and the engine started two workers.

## Model loading

| Models | Load and run of one inv_2 circuit | Worker peak memory |
|---|---|---|
| continuous includes of the tt section | 0.26 s to 0.64 s | 54 MB to 63 MB |
| whole `.lib ... tt` section, first circuit | 10.8 s to 13.0 s | 110 MB to 120 MB |
| whole section, second circuit in the same process | 30.9 s | |

Both give the same inv_2 delays to the last bit (fall 1.807579928e-11 s, rise 3.422088290e-11 s). Command: `.venv/bin/python -m pytest -s tests/test_engine.py -k whole_section`, which prints both times.

## VCO sweep at tt_027C_1v80

From `build/datasheet/tt_027C_1v80/sweep.json` of the CI run below (commit f6936b0, 2 cores, no cache). Runs and seconds count the simulations of each point's settling loop, each one circuit in one worker. Step proofs are not counted, and a rerun that the cache served from a proof run counts neither.

| VCTRL (V) | Band | Max step | Runs | Seconds | Window doublings | Step halvings |
|---|---|---|---|---|---|---|
| 0.4 | -11 | 6.32 ns | 1 | 6.7 | 0 | 0 |
| 0.5 | -13 | 316 ps | 2 | 16.9 | 0 | 1 |
| 0.6 | -15 | 126 ps | 1 | 5.9 | 0 | 0 |
| 0.7 | -16 | 40 ps | 1 | 2.8 | 0 | 0 |
| 0.8 | -18 | 4 ps | 1 | 6.3 | 0 | 0 |
| 0.9 | -18 | 4 ps | 1 | 2.4 | 0 | 0 |
| 1.0 | -19 | 1.26 ps | 1 | 4.9 | 0 | 0 |
| 1.1 | -19 | 1.26 ps | 2 | 9.9 | 1 | 0 |
| 1.2 | -19 | 1.26 ps | 2 | 7.8 | 1 | 0 |
| 1.3 | -20 | 0.4 ps | 2 | 20.2 | 1 | 0 |
| 1.4 | -20 | 0.4 ps | 2 | 19.3 | 1 | 0 |
| 1.5 | -20 | 0.4 ps | 2 | 18.2 | 1 | 0 |
| 1.6 | -20 | 0.4 ps | 2 | 17.6 | 1 | 0 |

Bands -11 (0.4 V) and -13 (0.5 V) failed their first proof, by more than 0.2% on halving their step, and passed at half that step. The band -11 step therefore went from 12.6 ns to 6.32 ns. The 0.5 V point halved its own step once before that, on scatter. Above 1.0 V the period predicted from the bias current is up to 2.1 times too short, because frequency saturates while the bias current still rises. Those points start in a band with a finer step than they need and double their window once. The sweep is still correct, only slower.

Peak resident memory of a worker was 93 MB to 95 MB over the whole sweep, with each plot destroyed after its reduction.

## CI

A fresh clone of commit f6936b0 with an empty HOME, `bash .ci/run` under `taskset -c 0,1`, no cache:

| Step | Time on 2 cores |
|---|---|
| `make test`, with the virtual environment made from nothing (65 tests) | 72 s |
| `make datasheet`, the sweep of 13 points with its reference point, bias run and step proofs | 162 s |
| `signoff run signoff/vco.toml`, whole (lock and the three spec rows) | 20 s |
| total | 255 s |

CI must end within 60 minutes on two cores, so about 56 minutes are left for the parts still pending.
