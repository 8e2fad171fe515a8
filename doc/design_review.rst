Design review
=============

The plan of urchin-ring was checked against concrete failing cases before any design work, and it was corrected for each one. Findings R1 to R10 come from the first review of the architecture. Their figures are those of that review's trial runs and were not run again here, except the bias currents in R8, which come from the decks of S3. Cases S1 to S5 come from a second reading of the plan against the statement of work (issue 6), and were checked here with short ngspice runs where a circuit could show them. Findings T1 to T4 and U1 to U7 come from two later reviews, of the mapping and timed paths and of the corners, V1 to V5 from a review of the output limits, the package split, the corner sign-off and the CI budget, and X1 from a review of the Verilog model. Every part named "not built yet" stands on the pending list under the key given, and its rule is in :doc:`planned`.

Findings of the architecture review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first OUT edge comes later than half a period after EN (1782 ps against 1733 ps on a trial ring at 0.9 V). An EN to OUT path delay over a toggle every half period makes Icarus merge the first two edges or shift every later edge by the latency.
     - high
     - Only the first edge carries the EN to OUT path delay. Every later half period is timed from the previous OUT edge. Playback compares the first three edges at 1.6 V and at a setting where the latency exceeds half a period.
     - The model times every edge after the first from the previous OUT edge (:doc:`verilog`). ``urchin playback`` compares the first eight edges with ngspice within 5% or 2 ps in CI at all 13 settings, 0.4 V to 1.6 V, with and without specify timing, and the latency exceeds half a period at every one of them. ``tests/test_verilog.py`` plays a made-up table with a latency longer than half a period against hand times, and ``tests/test_second_verilog.py`` compares one latency with a hand-written ``ngspice -b`` deck.
   * - R2
     - One merged non_unate table for mux2_1 S to X carries the slower side state for both edges, and a path through the select comes out 28% slow in OpenSTA.
     - high
     - S to X is written as two groups like the kit's, positive_unate with A0=0 A1=1 and negative_unate with A0=1 A1=0.
     - ``tests/test_cells.py``: the committed mux2_1 row has two S groups of one side state each, and no sense is non_unate. ``tests/test_characterise.py``: every side state switches its arc with its sense, and a state with the wrong levels is refused. ``tests/test_cell_liberty.py``: the written mux2_1 has the two S groups with their senses, without ``when``, each from its own state. The ``signoff`` arcs items ``S-X~pos`` and ``S-X~neg`` of ``signoff/cells_plain.toml``. The same arcs items of ``signoff/cells_extracted.toml`` for the extracted library, and the timed path through the select belongs to ``urchin:timed_paths``.
   * - R3
     - A corner without a temperature renders an empty ``.temp`` card, and ngspice then runs at 0 C without a warning. The inv_2 delays move by less than the arc bound, so the wrong corner would pass.
     - high
     - Decks are rendered under StrictUndefined. After each run the engine reads back the temperature and supply that ngspice used and fails on a mismatch.
     - ``tests/test_engine.py``: rendering with a missing temperature, with a missing supply, and a read-back mismatch. ``tests/test_cache.py``: a mismatched job served from a filled cache.
   * - R4
     - Refinement every 0.05 V below 0.6 V would put knots at 0.45 V and 0.55 V, two of the unseen proof points, where PCHIP has no error by construction.
     - high
     - The fit keeps the 0.1 V knots and may add knots only at quarter-step probe points. A test asserts that knots and unseen points are disjoint.
     - ``tests/test_fit.py``: knots and unseen points disjoint on the fitted model, and a knot at an unseen point refused. The nominal datasheet (``reports/datasheet_tt_027C_1v80.md``) and the ``signoff`` rows ``frequency_unseen`` and ``supply_current_unseen``.
   * - R5
     - The spread of single periods is set by time-step quantisation, so the 0.4 V and 0.5 V points never reach a 0.1% spread, and a step fine enough everywhere costs 31 to 59 core-minutes.
     - high
     - Settling is judged by the drift of the mean of the last four periods against the four before, at 0.5%. Scatter without drift halves the step. The step is set per VCTRL band from a predicted period.
     - The settling rule in ``urchin_ring/simulation/measurements.py`` with ``tests/test_measure.py``, the band proof at the coarsest step on the fastest and the slowest point of each band, and the limits of four halvings and doublings with ``tests/test_vco.py``, and the nominal sweep at tt 27 C 1.8 V.
   * - R6
     - OpenSTA annotates nothing from an SDF whose instance it cannot match and says nothing. Icarus cannot find the scope when the model annotates itself.
     - medium
     - One instance name, ``u_vco``, in the SDF, the enable-and-select design and the testbench, annotated from the parent scope. The read script fails unless every IOPATH is annotated.
     - ``u_vco`` in every SDF and in the playback testbench, annotated from its scope (:doc:`verilog`). ``urchin sdf-read`` fails unless OpenSTA annotates both arcs of every SDF with its delays and prints no warning, and ``tests/test_sdf_read.py`` shows an SDF with another instance name failing it. ``tests/test_playback.py`` shows the same SDF failing playback in Icarus. The enable-and-select design names the macro ``u_vco`` (``synth/enable_select.v``), and ``urchin map`` asserts that name in the mapped netlist (:doc:`mapping`).
   * - R7
     - A worker killed by a segfault breaks a plain process pool, which fails every pending job and names no deck.
     - medium
     - The engine records only the jobs in flight, starts a new pool for the rest and reruns those jobs one at a time to name the one that kills its worker.
     - ``tests/test_engine.py``: a deck that kills its worker.
   * - R8
     - At -40 C and 0.4 V the bias NMOS draws far less than at 27 C, so the README window holds too few periods. The macro draws 0.29 nA against 5.86 nA, a factor of 19.9 (S3 below).
     - medium
     - The first window and step come from a period predicted by a DC run of the bias branch. The run stops on a count of periods and a count of extensions.
     - The settling rule and the nominal sweep. The cold corner belongs to release 3 and is not built yet (``urchin:release3:corners``).
   * - R9
     - libngspice keeps every transient in memory (10.9 MB per 10 ns run of a trial ring), so a 30-point circuit would reach gigabytes.
     - medium
     - Decks save only the vectors the reduction reads, and the engine destroys each plot after reducing it.
     - The engine's plot destruction. Peak memory is a row of ``reports/budget.md``.
   * - R10
     - The CI budget left out sign-off runs, fault copies, the peer and half of the cell runs, which together reach 34 to 66 minutes.
     - medium
     - The budget lists these rows, and every configuration's ``signoff run`` is timed on two cores. Each fault names the single item it must fail, and the peer runs one circuit per process.
     - The measured times in ``reports/budget.md``, which include the fault copy ``bias_nmos_length`` (25 s), the InSpice peer (33.3 core-seconds) and the step proofs (677.8 core-seconds) in the CI run at b3d876d on two cores. The rows for the plain cells (the engine's table against per-point batch decks, the transients and time of the four cells, and ``signoff run signoff/cells_plain.toml`` with its fault copy on two cores) are in the same file, from the runs it names. The extracted cells and their sign-off have their rows there too.

Cases of the second reading
---------------------------

All five cases hold for the plan. None could be fixed in place, because each concerns a part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The locked limits list only tt_025C_1v80 for the cells and tt_027C_1v80 for the macro. A release 3 corner whose refinement stops above its bound is still written, ``signoff`` never simulates it again, and the scaling check compares with those same tables. The kit comparison at tt_100C_1v80 is not configured either.
     - high
     - Every corner that gets a Liberty must be a corner of a sign-off configuration. A table that still misses the arc bound after the last refinement is not written, and the cell is listed.
     - For the plain cells at tt_025C_1v80: ``grid.left_out`` (5% and 2 ps after the last refinement, tested just past each limit in ``tests/test_grid.py``) leaves the cell out, ``urchin cells`` exits non-zero when such a cell has no ``urchin:cells_plain:CELL`` row, and ``signoff/cells_plain.toml`` gives that corner its Liberty and lists the written cells (:doc:`cells`). The extracted netlists at tt_025C_1v80 take the same rules with ``urchin:cells_extracted:CELL`` and ``signoff/cells_extracted.toml``. The release 3 corners and tt_100C_1v80 are not built yet (``urchin:release3:corner_signoff``).
   * - S2
     - The macro's own Liberty delay and transition tables are never compared with ngspice. ``signoff`` runs a stand-in bench for the macro, and the timed paths read the macro SDF, which replaces the Liberty arc. Transposed axes or a wrong time unit would pass.
     - high
     - An own check of macro delay and transition against direct runs on and off the grid, at 5% or 2 ps. The timed paths run once without the macro SDF.
     - ``urchin macro-check`` compares both EN to OUT groups of the committed macro Liberty with direct runs at a grid point, off the grid in each axis and in both, and in the last interval, at both corners in CI (:doc:`macro`). Its tests in ``tests/test_macro_check.py`` include a table with swapped axes, one 1000 times too small and cases just past 5% and 2 ps. The timed paths without the macro SDF are not built yet (``urchin:timed_paths``).
   * - S3
     - The Verilog model has one half-period table per VCTRL setting while its SDF changes with the corner, so a cold-corner simulation keeps the nominal period. At 0.4 V the bias current at -40 C is 19.9 times lower than at 27 C.
     - high
     - The half-period table is indexed by corner and VCTRL. Playback adds the slowest and fastest corners.
     - The table is indexed by ``CORNER`` and ``VCTRL_MV``, and a pair without an entry stops elaboration (``tests/test_verilog.py``, :doc:`verilog`). It holds tt_027C_1v80 alone until release 3 (``urchin:verilog_corner_table``). Bias currents from ``tests/cases/review/vco_bias_*.sp``.
   * - S4
     - OUT rests high, so the only Liberty arc is EN rising to OUT falling. No table gives OUT's rise transition against load, so in OpenSTA the load on OUT has no effect on its rising edge.
     - medium
     - A second EN to OUT timing group for the rising edge of OUT, with its delay and rise_transition against load, and a timed path launched by that edge.
     - The second EN to OUT group (cell_rise and rise_transition) in both macro Liberty files, its sense checked against a fresh run by ``urchin macro-check --part pins`` and by the planted fault ``en_out_sense`` (:doc:`macro`). The groups of a first fall and a first rise are tested in ``tests/test_enable.py``, and a sense written the wrong way in either order in ``tests/test_macro_check.py``. OUT at 1.800 V with EN low in ``tests/cases/review/vco_bias_*.sp``. The timed path launched by the rising OUT edge is not built yet (``urchin:timed_paths``).
   * - S5
     - A linear k_volt misses between 1.5 V and 2.0 V. For inv_2 at 50 ps and 5 fF, the rise delay at 2.0 V is missed by 12.4% (5.5 ps) when fitted on 1.5 V and 1.8 V, and by 8.6% (3.8 ps) with the best three-point factor.
     - medium
     - Scaling is fitted per table entry on the logarithm of the value, with a term in the square of log VPWR and a cross term with temperature, and checked at the four corners left out of the fit.
     - Not built yet (``urchin:release3:scaling_fit``). Delays from ``tests/cases/review/inv_2_*.sp``.

Review of the mapping and timed paths
-------------------------------------

The plan's mapping and timed-path rules were changed after trial runs of Yosys and OpenSTA on a six-cell cut of the kit's Liberty, and cases were then worked through the changed plan with both tools. The figures are those of the trial runs and were not run again here.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The cells are characterised at tt_025C_1v80 and the macro at tt_027C_1v80, so no landing times a path through the macro, and neither the macro's arcs nor the rising OUT edge through mux2_1 and clkbuf_8 meets the 10% path bound in CI.
     - high
     - The macro's two EN to OUT groups and pin capacitances are also characterised at tt_025C_1v80 (VCTRL 0.9 V), in CI too, and the macro paths are timed there. The locked ``vco.limits.toml`` holds that corner, and its unseen-point rows hold at tt_027C_1v80.
     - The locked limits with both corners and the own ``frequency_swept`` row held at tt_027C_1v80 in ``signoff/vco.toml``. The macro Liberty at the kit corner, ``liberty/urchin_vco__tt_025C_1v80.lib``, built and checked in CI (:doc:`macro`). The macro paths are not timed yet (``urchin:timed_paths``).
   * - T2
     - abc places nand2_1 and inv_2 only in front of ``u_vco/EN``. Without the macro Liberty OpenSTA prints Warning 198, makes ``u_vco`` a black box and ends the path at ``u_vco/EN`` with no load.
     - high
     - Removed by T1. The timing script also fails on Warning 198.
     - Not built yet (``urchin:timed_paths``).
   * - T3
     - With mux2_1 left out of a Liberty, abc builds the select from four nand2_1 and two inv_2, and every mapping and equivalence check still passes.
     - medium
     - The mapping asserts the count of each of the six cells. A corner whose Liberty lacks a cell lists its mapping and paths as misses by that cell's name.
     - ``urchin map`` asserts every cell count in Yosys, and a Liberty that lacks a cell is listed as the miss ``urchin:mapping_NETLIST:CELL/CORNER`` and fails the command unless that row stands in ``signoff/pending`` (:doc:`mapping`). ``tests/test_map.py``: the mapping on the plain Liberty with mux2_1 cut out fails the nand2_1 count, that Liberty is listed by ``urchin map`` with and without its row, and every count one too high and one too low fails. The paths of such a corner are not built yet (``urchin:timed_paths``).
   * - T4
     - OpenSTA reports ``u_vco/VCTRL`` as an unconstrained endpoint with zero delay, which a relative check divides by.
     - low
     - The SDC declares a false path to ``u_vco/VCTRL``, and the path check fails on any path with no cell or zero delay.
     - Not built yet (``urchin:timed_paths``).

Review of the corners
---------------------

Cases for the plan's corners were worked with about 45 transients of the macro at the nine corners and 32 of inv_2 and inv_8. U7 comes from a run of ``urchin datasheet --corner tt_n40C_1v80`` at commit 7a390c1. These figures were not run again here, except where the last column names a run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The swept row reads ``build/datasheet/CORNER/datasheet.json``, which CI builds at the nominal corner only, so it fails at the other ten corners. At tt_n40C_2v00 and 0.4 V the period is 168 us, and the bench's fixed window holds one rise.
     - high
     - The swept row reads the committed model, whose knots are the sweep points. Both benches take their window from the period predicted at their corner.
     - Not built yet (``urchin:release3:corners``). Until then ``frequency_swept`` holds at tt_027C_1v80 only.
   * - U2
     - Fitted on the four extreme corners at VCTRL 0.4 V, ln(f/f_nom) linear in temperature missed the corners left out by -38.7% to +64.7%.
     - high
     - The frequency scaling uses u = 1/T - 1/300.15 K in place of the temperature.
     - Not built yet (``urchin:release3:scaling_fit``).
   * - U3
     - A table entry that changes sign between corners has no logarithm, and a check written as "error > bound" passes its nan.
     - high
     - Such an entry is fitted as d - d_nom, and the scaling check fails on any value that is not finite.
     - Not built yet (``urchin:release3:scaling_factors``).
   * - U4
     - At 0.4 V the nine corners span 5.936 kHz to 678.9 kHz. With one corner missing, the range would be 7% off with no mark.
     - medium
     - The range is taken over exactly the nine corners, and the function raises on a missing or non-finite corner.
     - Not built yet (``urchin:release3:frequency_range``).
   * - U5
     - tt_n40C_1v80 and tt_085C_1v80 are never the slowest or fastest corner, so their Verilog table entries are never played back.
     - medium
     - ``make release`` plays back every corner at VCTRL 0.9 V, besides the slowest and fastest corner at every setting.
     - Not built yet (``urchin:verilog_corner_table``).
   * - U6
     - Comparing -40 C with 85 C at 1.0 V reports a rise of 0.13% where the frequency peaks at 27 C.
     - low
     - Each arc entry and point is classed from all three temperatures with a dead band of 0.5%.
     - Not built yet (``urchin:release3:temperature_inversion``).
   * - U7
     - At tt_n40C_1v80 the 0.4 V and 0.5 V points failed, and five of seventeen step proofs failed because their half-step runs drifted 0.56% to 1.2% in the window of their point and were never given a longer one.
     - high
     - A proof run settles by the same rules as its point, window doublings included, and keeps its step. Every band is proved at its fastest and its slowest point. The window and step per period grow at cold corners and low VCTRL.
     - ``tests/test_vco.py``: a proof whose run drifts in the first window passes in a doubled one, one that never settles fails after four doublings, and a half-step run that scatters keeps its step and halves its band. ``urchin datasheet --corner tt_n40C_1v80 --jobs 2 --no-report`` at commit decf56e settled all 54 points and proved every band, and its fit passed at the unseen points (worst 2.36% at 0.45 V). Its one failure was the missing committed model of that corner, which belongs to release 3 (``urchin:release3:corners``). There bands -8 to -13 (0.4 V to 0.6 V) ended at 4 to 16 times finer steps than their first, through the points' own halvings and the proofs, and no window or step rule special to cold corners was needed.

Review of the output limits, the package split, the corner sign-off and the CI budget
-------------------------------------------------------------------------------------

These cases were worked after the plain cell Liberty landed, by parsing the committed Liberty, counting transients against the committed grids, building a copy of the package with setuptools, running ``signoff validate`` and ``signoff run --only reference`` on scratch configurations, and running 120 circuits through the engine. Their figures were not run again here, except where the last column names a run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Refinement only adds midpoints that were already simulated, so committed grids would not shorten CI's cell rebuild (inv_2 437 transients on its final grid and axis midpoints, 438 run). The planned saving of 40% does not exist, and the plan stood at about 3,530 s of 3,600 s.
     - high
     - The budget is restated from measured steps. Each issue enters its CI time in ``reports/budget.md``, and the lever kept for the corners is the cost of a transient (a step proved per cell by halving, mux2_1's holds predicted), never a check's coverage.
     - ``reports/budget.md``, CI section, from the fresh-clone run named there. The step is proved per cell by halving, from 12.5 steps an edge, and a cell's least hold is taken from its proof (:doc:`cells`). ``tests/test_characterise.py`` covers a figure just inside and just past each limit, the worst point in either order, a step never proved, and a least hold learned from the smallest slew only. The plain cells at tt_025C_1v80 took 1242 core-seconds in 666 s on two cores with the proof, against 942 s in CI at 39048d8 without it, and mux2_1 doubled 49 holds instead of 247.
   * - V2
     - ``signoff`` ends OPEN with exit 0 when every failing item is pending, and ``.ci/run`` accepted OPEN, so a spec row such as ``vco:spec:frequency_unseen`` on ``signoff/pending`` would have passed CI.
     - high
     - ``.ci/run`` runs ``urchin pending``, which fails and names every row of ``signoff/pending`` that holds the ``reference``, ``arcs`` or a ``spec`` check of a configuration in ``signoff/``.
     - ``tests/test_pending.py``: a copy of the project with ``vco:spec:frequency_unseen`` added fails, the present list passes, and a garbled or missing list fails. Row patterns with ``*``, variants and items are tested both ways.
   * - V3
     - Decks include the macro netlist by absolute path and the cache key takes file digests on the client, so a remote Dask worker with another checkout or kit build would simulate other files under the client's key. A deck that kills a Dask worker arrives as KilledWorker.
     - medium
     - Decks carry the project's netlists in their text, jobs carry the kit digests and ngspice version, workers refuse a mismatch, and KilledWorker is run alone to name its deck.
     - Not built yet (``urchin:release_dask``).
   * - V4
     - ``pyproject.toml`` listed ``packages = ["urchin_ring"]``, so a wheel of the split package shipped only the top folder, while CI's editable install hid it. The package also took its root from its own file and looked for ``decks/`` inside site-packages.
     - medium
     - ``packages.find`` takes every subpackage and each templates folder ships as package data. The project root is found from the working directory, as git finds its work tree, and a command run elsewhere stops with a message that names the files it looked for.
     - ``tests/test_package.py``: a wheel built into an empty folder holds every module and template, every module imports from it in an empty folder, the command refuses a folder outside a checkout and finds the root from a subfolder.
   * - V5
     - inv_8, buf_4 and clkbuf_8 stay under the 1.5 ns transition limit at their largest load, and solving the last segment for 1.5 ns gives 1% to 25% more than the characterised load. Writing the largest load elsewhere lets nand2_1, inv_2 and mux2_1 reach 1.76 ns to 1.82 ns within their capacitance limit.
     - medium
     - An output's max_capacitance is the largest load at which every transition table of the output stays within its max_transition at every slew, or the grid's largest load, whichever is smaller. A table over the limit at its smallest load leaves its cell out, and the cell is listed.
     - ``tests/test_output_limits.py``: the crossing just inside and just past the limit, rise and fall each setting it, a table under the limit keeping the largest load exactly, one over it at its smallest load, the crossing off the grid in both axes and in the last interval on tables whose corners all differ. ``tests/test_cell_liberty.py``: every pin's limits and both variables of every template read back from the written file. ``tests/test_library.py``: a cell over the limit is left out and needs its pending row. The limits written by the run named in ``reports/cells_plain_tt_025C_1v80.md`` are listed there.

Review of the Verilog model
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Without ``-gspecify``, OUT stopped after two edges: ``always @(OUT)`` missed its own edge.
     - high
     - Each EN rise forks one edge task, ended by a generation counter, that waits on OUT's level.
     - ``urchin playback``, plain mode.
