# urchin-ring

urchin-ring characterises `urchin_vco`, a five-stage current-starved ring oscillator on sky130A, and the kit cells around it. The datasheet's figures come from the project's own ngspice runs through libngspice, and the table under Sources of figures names the runs behind every other figure in the repository. The datasheet is measured over control voltage and supply at the nominal corner (process tt, 27 C, VPWR 1.8 V), with a fitted model of frequency and supply current that is proved at control voltages it never saw. The six kit cells nand2_1, inv_2, inv_8, buf_4, clkbuf_8 and mux2_1 are characterised at tt_025C_1v80 twice, from the kit's SPICE netlists into `liberty/urchin_ring_cells__plain__tt_025C_1v80.lib` and from netlists that Magic extracts from the kit's layouts into `liberty/urchin_ring_cells__extracted__tt_025C_1v80.lib`, with timing, pin capacitance, leakage and internal power. The macro's own Liberty, with its pins and both EN to OUT timing groups at VCTRL 0.9 V, is written at tt_027C_1v80 and tt_025C_1v80 into `liberty/urchin_vco__CORNER.lib`. A behavioural Verilog model with its SDF at every VCTRL setting of the sweep plays back in Icarus against ngspice. A small enable-and-select design maps onto both cell Liberty files in Yosys and is proved equivalent to its source. The timed paths are planned, and `signoff/pending` lists every part that is not built yet.

## Set-up and use

On a fresh machine these two commands do all set-up. Each creates `.venv`, installs the package and runs:

```
make datasheet    # the datasheet at tt_027C_1v80, into build/datasheet/ and reports/
make test         # the test suite
```

`make datasheet JOBS=2` limits the worker processes. Every `urchin` command finds the project root from the working directory, as git finds its work tree, so it runs from the checkout or any folder below it, and stops with a message elsewhere. The command exits non-zero when a point fails, or when the fit or the committed model `models/vco_fit__tt_027C_1v80.json` misses a direct run at an unseen control voltage by more than 5% in frequency or the larger of 2% and 2 uA in supply current. Only `.venv/bin/urchin datasheet --write-model` rewrites the committed model, so a change to the netlist shows up as a miss until the model is written again. Results are cached in `build/cache/results.sqlite`, keyed by the deck text, the digests of the files it includes, the ngspice version and the reduction, so a second run only simulates what changed. Every hit is compared with the job's temperature and supply, as a fresh run is.

The cell Liberty is written by

```
.venv/bin/urchin cells --netlist plain --corner tt_025C_1v80
.venv/bin/urchin cells-report --netlist plain --corner tt_025C_1v80
.venv/bin/urchin extract
.venv/bin/urchin cells --netlist extracted --corner tt_025C_1v80
.venv/bin/urchin cells-report --netlist extracted --corner tt_025C_1v80
```

`urchin cells` characterises every cell of `cells/sky130_fd_sc_hd.toml` on a grid refined from the kit's, with the same cache, and rewrites the Liberty under `liberty/` (`--out DIR` writes it elsewhere). A run of some cells (`--cell`), or one in which a cell failed, never replaces the committed file and writes under `build/cells/` instead. It exits non-zero when a run fails, or when a cell left out for a table that misses its bound has no row in `signoff/pending`. `urchin cells-report` writes `reports/cells_NETLIST_tt_025C_1v80.md` from the characterisation and from the kit comparison of the last `signoff run signoff/cells_NETLIST.toml`. `urchin extract` runs Magic on the kit's layout of each cell with C-only parasitics, puts the ports in the kit subcircuit's order, compares the devices with the kit's netlist in Netgen and writes `build/extracted/CELL.spice`, which `--netlist extracted` and `signoff/cells_extracted.toml` simulate (`doc/cells.rst`).

The macro Liberty is written and checked by

```
.venv/bin/urchin macro --corner tt_027C_1v80
.venv/bin/urchin macro-check --corner tt_027C_1v80
```

The first characterises both OUT edges after EN rises against EN transition and OUT load, and the capacitance of EN and VCTRL, and rewrites `liberty/urchin_vco__tt_027C_1v80.lib` (`--out DIR` writes elsewhere, and a run in which anything failed writes under `build/macro/`). The second compares the committed file's tables with direct runs on and off its grid at 5% or 2 ps, its senses with a fresh run, and its pin capacitances with a second measurement within a factor of 1.35, and exits non-zero on any miss (`doc/macro.rst`).

The Verilog model and its SDF are written and checked by

```
.venv/bin/urchin verilog --corner tt_027C_1v80
.venv/bin/urchin playback --corner tt_027C_1v80
.venv/bin/urchin sdf-read --corner tt_027C_1v80
```

The first runs the first three OUT edges after EN rises at every VCTRL setting of the sweep and rewrites `models/urchin_vco.v` and `models/urchin_vco__tt_027C_1v80__VCTRL.sdf`. The second plays the first eight OUT edges of the committed model back in Icarus, with `-gspecify` and each SDF and again as a plain functional simulation, against fresh ngspice runs within 5% or 2 ps and against the model's own table, and the third has OpenSTA read every SDF with the macro Liberty and fails unless both arcs are annotated (`doc/verilog.rst`).

The enable-and-select design is mapped and proved by

```
.venv/bin/urchin map
```

It maps `synth/enable_select.v` with Yosys onto every cell Liberty under `liberty/`, of which the plain and extracted files at tt_025C_1v80 must exist, asserts the count of each of the six cells and the macro instance `u_vco`, and proves the mapped netlist equivalent to the source with a logic stand-in for the macro. It prints the cells used and how often, and exits non-zero on any failure. A Liberty that lacks one of the six cells is not mapped but listed as `urchin:mapping_NETLIST:CELL/CORNER`, which must stand in `signoff/pending` (`doc/mapping.rst`).

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with libngspice | every simulation, loaded with ctypes from `/usr/local/lib` |
| sky130A in `$PDK_ROOT` (default `/opt/pdk`) | device models (`libs.tech/combined`) and kit cell netlists |
| Python 3.11 with numpy, scipy, jinja2, matplotlib, liberty-parser 0.0.29 | the package, from PyPI; liberty-parser reads the kit's Liberty header and cell groups |
| InSpice 1.6.3.3, from PyPI | the peer simulation of the datasheet and of the kit cells, through its own ngspice binding (`NgSpiceShared`) on the same libngspice |
| Icarus Verilog 13 (`iverilog`, `vvp`) | playback of the Verilog model with its SDF; `.ci/run` installs the Debian package when it is missing |
| OpenSTA (`sta`) | the read check of every SDF |
| Yosys 0.69 (`yosys`) | the mapping of the enable-and-select design and its equivalence proof |
| Magic 8.3 with the kit's `sky130A.magicrc`, Netgen | extraction of the kit cells and their comparison with the kit's netlists; `.ci/run` installs the Debian packages when they are missing |
| `signoff` | the project's sign-off, configured in `signoff/*.toml` |

`signoff` must be installed on the machine. CI runs `signoff run` on every configuration in `signoff/`, which also plants each configuration's faults in a copy of the project and requires each to fail its named item. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which also lists every part not yet built. An accuracy check (a configuration's `reference`, `arcs` or `spec` rows) must pass and may never stand there, so CI also runs `.venv/bin/urchin pending`, which fails on such a row. `signoff` runs a stand-in bench for the macro, so CI rebuilds the macro Liberty at both corners and runs `urchin macro-check` on the committed files, and a miss fails CI.

The peer runs frequency and supply current at VCTRL 0.5 V, 0.9 V and 1.5 V through InSpice, one circuit per spawned process, and `urchin datasheet` exits non-zero when either figure differs from the engine's by more than 1%. InSpice 1.6.3.3 does not import on Python 3.11, because one f-string in `InSpice/Spice/NgSpice/Shared.py` nests quotes of the same kind, which only Python 3.12 accepts. Every InSpice release on PyPI (1.6.2 to 1.6.3.3) has that line. When the import fails with a SyntaxError in that module's own file, and the expression `kwargs['after']` occurs exactly once in it, `urchin_ring/vco/peer.py` compiles the module from its source with those inner quotes changed and every other line as it is. Any other syntax error is raised as it is. `urchin cells-peer --netlist plain` (or `extracted`) runs one delay and one transition of every kit cell through InSpice in the same way, at the middle point of the kit's grid, and exits non-zero when either differs from the engine's by more than 1% (`doc/cells.rst`).

## Layout

| Path | Contents |
|---|---|
| `urchin_ring/` | the command line (`cli.py`), the project root (`paths.py`) and the pending list (`pending.py`) |
| `urchin_ring/simulation/` | engine, result cache, deck rendering, kit paths and model sets, corners, measurements, the macro netlist, run records |
| `urchin_ring/vco/` | the sweep, the fit and its proof, the datasheet, the InSpice peer, the datasheet report, the macro's EN to OUT runs (`enable.py`), pin capacitances (`pins.py`), Liberty (`macro.py`) and own check (`macro_check.py`), the Verilog model and SDF (`verilog.py`, templates in `templates/`), their playback (`playback.py`) and the OpenSTA read check (`sdf_read.py`) |
| `urchin_ring/cells/` | the cell table, arc and capacitance decks, grid refinement, the characterisation run with its step proof, leakage and internal power, the cell groups of the Liberty, the library command, its report, the cost comparison, the extraction (`extract.py`) and the InSpice peer of the cells (`peer.py`) |
| `urchin_ring/synth/` | the Yosys mapping, its cell-count check and the equivalence proof (`mapping.py`) |
| `extract/` | the Magic script that extracts one kit cell |
| `urchin_ring/liberty/` | the kit Liberty reader and its scanner, the Liberty writer and its templates |
| `cells/sky130_fd_sc_hd.toml` | the cell table: pins, functions and arcs of every characterised kit cell |
| `liberty/` | the written Liberty, generated by `urchin cells` and `urchin macro` |
| `models/` | the fitted model of frequency and supply current (`vco_fit__CORNER.json`), written by `urchin datasheet --write-model`, and the Verilog model and SDF, written by `urchin verilog` |
| `sta/` | the OpenSTA read script of the SDF and its one-instance netlist |
| `synth/` | the enable-and-select design, the macro's logic stand-in and the Yosys script templates |
| `decks/` | SPICE deck templates (jinja2) |
| `netlist/urchin_vco.spice` | the macro netlist, device sizes as `.param` values |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `benches/` | `signoff` benches and their post scripts |
| `reports/` | short committed reports, each naming the run that made it |
| `doc/` | the method, the cell Liberty (`doc/cells.rst`), the macro Liberty (`doc/macro.rst`), the Verilog model and SDF (`doc/verilog.rst`), the mapping (`doc/mapping.rst`) and the design review table |
| `tests/` | tests, with `cases/` (inputs written here), `fixtures/` (files written by other tools, each with its source in `fixtures/README.md`) and `faults/` (planted faults, each a patch that a `[[fault]]` entry applies to a copy) |

## Sources of figures

| Figures | Made by |
|---|---|
| `reports/datasheet_*.md`, `models/` and `build/datasheet/` | `urchin datasheet`, libngspice in the project's engine |
| `liberty/urchin_ring_cells__plain__*.lib` and the grids, capacitances, side states, leakage and energies of `reports/cells_plain_*.md` | `urchin cells`, libngspice in the project's engine, one circuit an arc |
| the InSpice peer table of `doc/cells.rst` | `urchin cells-peer`, libngspice in the project's engine and through InSpice's `NgSpiceShared` |
| `liberty/urchin_vco__*.lib` and the figures of `doc/macro.rst` | `urchin macro` and `urchin macro-check`, libngspice in the project's engine |
| `models/urchin_vco.v`, `models/*.sdf` and the figures of `doc/verilog.rst` | `urchin verilog`, `urchin playback` and `urchin sdf-read`, libngspice in the project's engine, Icarus and OpenSTA |
| cell counts, proofs and Yosys times in `doc/mapping.rst` | `urchin map`, Yosys |
| kit errors in `reports/cells_plain_*.md` | `signoff`'s kit comparison (`build/signoff/cells_plain/models/reference.CORNER.csv`), read by `urchin cells-report` |
| `reports/budget.md` | the command or CI run named in each section |
| `doc/planned.rst` and the S1 to S5 cases of `doc/design_review.rst` | batch `ngspice -b` of the decks in `tests/cases/review/`, run by `tests/cases/review/cases.py` |
| R1 to R10 of `doc/design_review.rst` | the trial runs of the first architecture review, not repeated here (R8's bias currents are those of S3) |
| `signoff` spec rows | `signoff`'s own batch ngspice runs of the benches in `benches/` |
| frequency moves of the planted fault in `doc/method.rst` | the engine's runs of the clean and the patched netlist in `tests/test_faults.py` |
| Peer simulation in `reports/datasheet_*.md` | InSpice's `NgSpiceShared` binding, one circuit per process, beside the engine's run of the same point |
| second simulations in the tests | batch ngspice of the hand-written deck `tests/cases/second/vco_0v9.sp` (`tests/test_second.py`, frequency, bias current and power at 0.9 V), batch ngspice of the hand-written decks in `tests/test_second_cells.py` (inv_2 cell_fall and rise_transition at one grid point, and its input capacitance by a quasi-static AC sweep), batch ngspice of `tests/cases/second/vco_enable_point.sp` and `vco_vctrl_ac.sp` (`tests/test_second_macro.py`, the macro's EN to OUT delays and transitions at one grid point, its period and VCTRL's AC capacitance), batch ngspice of `tests/cases/second/vco_first_edges.sp` (`tests/test_second_verilog.py`, the first, second and eighth OUT edges after EN at VCTRL 1.6 V), the engine (`tests/test_second_macro.py`, VCTRL charge over swing against the AC analysis, EN charge over swing against a constant-current drive), batch ngspice (`tests/test_vco.py`, supply current), the engine (`tests/test_engine.py`, whole tt section against continuous includes, and `tests/test_datasheet.py`, the committed model's Kvco at 0.9 V against the slope between direct runs at 0.875 V and 0.925 V) |
