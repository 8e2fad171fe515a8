# urchin-ring

urchin-ring characterises `urchin_vco`, a five-stage current-starved ring oscillator on sky130A, and the kit cells around it. The datasheet's figures come from the project's own ngspice runs through libngspice, and the table under Sources of figures names the runs behind every other figure in the repository. The datasheet is measured over control voltage and supply at the nominal corner (process tt, 27 C, VPWR 1.8 V), with a fitted model of frequency and supply current that is proved at control voltages it never saw. Liberty, Verilog and SDF for the macro and the six kit cells are planned, and `signoff/pending` lists every part that is not built yet.

## Set-up and use

On a fresh machine these two commands do all set-up. Each creates `.venv`, installs the package and runs:

```
make datasheet    # the datasheet at tt_027C_1v80, into build/datasheet/ and reports/
make test         # the test suite
```

`make datasheet JOBS=2` limits the worker processes. The command exits non-zero when a point fails, or when the fit or the committed model `models/vco_fit__tt_027C_1v80.json` misses a direct run at an unseen control voltage by more than 5% in frequency or the larger of 2% and 2 uA in supply current. Only `.venv/bin/urchin datasheet --write-model` rewrites the committed model, so a change to the netlist shows up as a miss until the model is written again. Results are cached in `build/cache/results.sqlite`, keyed by the deck text, the digests of the files it includes, the ngspice version and the reduction, so a second run only simulates what changed. Every hit is compared with the job's temperature and supply, as a fresh run is.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with libngspice | every simulation, loaded with ctypes from `/usr/local/lib` |
| sky130A in `$PDK_ROOT` (default `/opt/pdk`) | device models (`libs.tech/combined`) and kit cell netlists |
| Python 3.11 with numpy, scipy, jinja2, matplotlib | the package, from PyPI |
| InSpice 1.6.3.3, from PyPI | the peer simulation of the datasheet, through its own ngspice binding (`NgSpiceShared`) on the same libngspice |
| `signoff` | the project's sign-off, configured in `signoff/*.toml` |

`signoff` must be installed on the machine. CI runs `signoff run` on every configuration in `signoff/`, which also plants each configuration's faults in a copy of the project and requires each to fail its named item. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which also lists every part not yet built.

The peer runs frequency and supply current at VCTRL 0.5 V, 0.9 V and 1.5 V through InSpice, one circuit per spawned process, and `urchin datasheet` exits non-zero when either figure differs from the engine's by more than 1%. InSpice 1.6.3.3 does not import on Python 3.11, because one f-string in `InSpice/Spice/NgSpice/Shared.py` nests quotes of the same kind, which only Python 3.12 accepts. Every InSpice release on PyPI (1.6.2 to 1.6.3.3) has that line. When the import fails with a SyntaxError in that module's own file, and the expression `kwargs['after']` occurs exactly once in it, `urchin_ring/peer.py` compiles the module from its source with those inner quotes changed and every other line as it is. Any other syntax error is raised as it is. The same peer for the kit cells is not built yet.

## Layout

| Path | Contents |
|---|---|
| `urchin_ring/` | engine, cache, kit reader, measurements, the sweeps, the fit and its proof, reports, command line |
| `models/` | the fitted model of frequency and supply current (`vco_fit__CORNER.json`), written by `urchin datasheet --write-model` |
| `decks/` | SPICE deck templates (jinja2) |
| `netlist/urchin_vco.spice` | the macro netlist, device sizes as `.param` values |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `benches/` | `signoff` benches and their post scripts |
| `reports/` | short committed reports, each naming the run that made it |
| `doc/` | the method and the design review table |
| `tests/` | tests, with `cases/` (inputs written here), `fixtures/` (files written by other tools, each with its source in `fixtures/README.md`) and `faults/` (planted faults, each a patch that a `[[fault]]` entry applies to a copy) |

## Sources of figures

| Figures | Made by |
|---|---|
| `reports/datasheet_*.md`, `models/` and `build/datasheet/` | `urchin datasheet`, libngspice in the project's engine |
| `reports/budget.md` | the command or CI run named in each section |
| `doc/planned.rst` and the S1 to S5 cases of `doc/design_review.rst` | batch `ngspice -b` of the decks in `tests/cases/review/`, run by `tests/cases/review/cases.py` |
| R1 to R10 of `doc/design_review.rst` | the trial runs of the first architecture review, not repeated here (R8's bias currents are those of S3) |
| `signoff` spec rows | `signoff`'s own batch ngspice runs of the benches in `benches/` |
| frequency moves of the planted fault in `doc/method.rst` | the engine's runs of the clean and the patched netlist in `tests/test_faults.py` |
| Peer simulation in `reports/datasheet_*.md` | InSpice's `NgSpiceShared` binding, one circuit per process, beside the engine's run of the same point |
| second simulations in the tests | batch ngspice of the hand-written deck `tests/cases/second/vco_0v9.sp` (`tests/test_second.py`, frequency, bias current and power at 0.9 V), batch ngspice (`tests/test_vco.py`, supply current), the engine (`tests/test_engine.py`, whole tt section against continuous includes, and `tests/test_datasheet.py`, the committed model's Kvco at 0.9 V against the slope between direct runs at 0.875 V and 0.925 V) |
