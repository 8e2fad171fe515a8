Cell Liberty
============

``urchin cells --netlist plain --corner tt_025C_1v80`` characterises the kit cells of ``cells/sky130_fd_sc_hd.toml`` from the kit's SPICE netlists (``libs.ref/sky130_fd_sc_hd/spice``) and writes ``liberty/urchin_ring_cells__plain__tt_025C_1v80.lib``. ``--netlist extracted`` characterises the same cells, by the same rules, from the netlists that ``urchin extract`` writes from the kit's layouts, and writes ``liberty/urchin_ring_cells__extracted__tt_025C_1v80.lib``. Only a run of every cell of the table in which no cell failed replaces that file. A run of some cells (``--cell``), or one in which a cell failed, writes its Liberty under ``build/cells/plain/CORNER/`` and says so, and ``--out DIR`` writes it to DIR. Every figure comes from the project's own ngspice runs through the engine. The kit's Liberty supplies the header, the starting grids, the areas and the pin names, and its table values are never read.

Cell table
----------

The cell table holds one row a cell, and adding a cell is adding a row.

.. list-table::
   :header-rows: 1

   * - Key
     - Contents
   * - ``name``
     - the kit's cell name
   * - ``inputs``
     - input pins
   * - ``outputs``
     - output pins and their Liberty function strings
   * - ``arcs``
     - ``related_pin``, ``pin``, ``timing_sense``, ``timing_type`` and ``side_states``, a list of the levels of every other input

The table holds all six cells. Their side states follow the kit's Liberty.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Sense
     - Side states
   * - nand2_1
     - A to Y, B to Y
     - negative_unate
     - the other input high
   * - inv_2, inv_8
     - A to Y
     - negative_unate
     -
   * - buf_4, clkbuf_8
     - A to X
     - positive_unate
     -
   * - mux2_1
     - A0 to X
     - positive_unate
     - S low, A1 low or high
   * - mux2_1
     - A1 to X
     - positive_unate
     - S high, A0 low or high
   * - mux2_1
     - S to X
     - positive_unate
     - A0 low, A1 high
   * - mux2_1
     - S to X
     - negative_unate
     - A0 high, A1 low

Each side state runs as its own circuit. Where an arc has more than one, every entry of each of its four tables is the largest of the states' values at that point, because a Liberty arc without ``when`` must cover every state it allows. The select of mux2_1 is two timing groups, each from its one state, as the kit writes it. A merged non_unate group is never written, because it would carry the slower state for both edges (design review R2). A row is refused when its side inputs are not exactly the cell's other inputs, when a state is listed twice, when a state does not switch the output with the arc's sense by the cell's function, or when its pins differ from the kit's Liberty. A side state whose run failed fails its cell, and no table is filled from another state.

Kit header
----------

``urchin_ring/liberty/reader.py`` reads the kit's ``sky130_fd_sc_hd__CORNER.lib`` with liberty-parser. The header is parsed up to the first ``cell`` group, and each requested cell's group is parsed alone, so a run does not parse the whole file (12.8 MB for tt_025C_1v80). The header gives the time, voltage, current, leakage power and capacitance units, the delay and slew thresholds of both edges, ``slew_derate_from_library``, ``default_max_transition``, the nominal process, voltage and temperature, the operating conditions, the voltage map and the driver model, which must be ``ramp``. A cell's group gives its area, footprint, pins, pg_pins and the index_1 and index_2 of its timing tables, which must all be equal. A missing key, a value that does not parse, a cell absent from the file and a kit that does not exist each fail with the file, the key and the line.

Extracted netlists
------------------

``urchin extract`` runs Magic 8.3 in batch mode (``magic -dnull -noconsole`` with the kit's ``sky130A.magicrc``) on ``extract/extract_cells.tcl``, one process a cell in its own folder under ``build/extracted/runs/``. The script loads the cell's ``.mag`` view from ``libs.ref/sky130_fd_sc_hd/mag``, extracts it with the default style and writes the subcircuit with ``ext2spice cthresh 0`` and ``subcircuit top on``. The default threshold of 2 fF would drop every capacitor of these cells. No resistance is extracted. The device lines keep the drain and source areas and perimeters that Magic writes, so the extracted netlists carry junction capacitance as well as wiring, and the kit's SPICE carries neither.

The ports are put in the kit subcircuit's order, and a port missing from either list, or an extra one, fails the cell with both lists. A substrate node VSUBS would be joined to VNB. The device count must equal the kit netlist's. Netgen then compares the extracted netlist, without its C lines, with the kit's subcircuit, using the kit's ``sky130A_setup.tcl``, because it counts parasitic capacitors as devices. Only a report whose one final result is "Circuits match uniquely." and whose device classes are equivalent passes. ``build/extracted/CELL.spice`` is what ``--netlist extracted`` and ``signoff/cells_extracted.toml`` simulate.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Capacitors
     - Netgen
   * - nand2_1
     - 4
     - 24
     - match uniquely
   * - inv_2
     - 4
     - 15
     - match uniquely
   * - inv_8
     - 16
     - 15
     - match uniquely
   * - buf_4
     - 10
     - 21
     - match uniquely
   * - clkbuf_8
     - 20
     - 21
     - match uniquely
   * - mux2_1
     - 12
     - 57
     - match uniquely

The figures are those of the ``urchin extract --jobs 2`` run whose netlists the committed extracted Liberty comes from. Magic wrote the kit's port order for all six cells, and took 0.8 s to 0.9 s a cell. ``reports/cells_extracted_tt_025C_1v80.md`` gives the total capacitance of every net.

Stimulus and measurement
------------------------

The input is a straight ramp whose time between the slew thresholds is the index value times the derate, so its 0% to 100% time is index × derate / (upper − lower). The kit's 20% and 80% with a derate of 1.0 give index / 0.6. One transient of a point makes both input edges: the input rises at 20 ps, holds for a width, and falls. Delay runs from the input's threshold crossing to the output's, and the output transition is its time between the slew thresholds divided by the derate.

The step and window of a point follow from its ramp and from the output edges expected at its load C, where Cmax is the largest load of the kit's grid and T is ``default_max_transition``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Rule
   * - fastest expected output edge
     - 2 ps + 0.2 T C / Cmax + 0.01 of the ramp
   * - slowest expected output edge
     - 100 ps + 8 T C / Cmax
   * - maximum step
     - the faster of the ramp and the fastest expected edge, over 12.5, halved by the cell's step proof
   * - hold time after each ramp
     - the ramp plus the slowest expected edge or the cell's least hold, whichever is longer

A point fails when its output is more than 1% of VPWR from its rail before the rising input. A point whose measured transition spans fewer than 10 steps runs again at half its step, at most three halvings past the cell's step. A point has not settled when its output is more than 1% from its rail before the falling input or at the end, when its delay or transition finds no crossing, or when the last tenth of the hold after either input edge draws more than 0.2% of that window's supply charge (or 1 aC, where a window draws less than 0.5 fC). It is run again with the hold after each ramp doubled. A point is run again at most four times in all, for its hold or its step, and a point that has still not settled or resolved its edges fails its cell.

All points of an arc that a round needs run in one circuit in one worker: each point alters the load capacitor and the input pulse, runs its transient, copies its measurements into the one plot that holds the whole table and destroys the transient's plot. The models therefore load once a circuit, not once a point. ``python -m urchin_ring.cells.cost`` runs the same 49 points of the kit grid once through the engine and once as 49 batch decks with the whole ``.lib ... tt`` section, on the same cores. It fails unless every point settled in its first hold in both runs, and unless the delays and transitions agree within 0.5% or 0.1 ps and the supply charges of both output edges within 0.5% or 1 aC (``reports/budget.md``).

Step proof and least hold
-------------------------

Before its first round, each cell runs its proof points at its step and at half of it: the first, second and last slew of the kit's grid at its first, middle and last load, in every arc and side state. The step holds when no delay or transition moves by more than 0.5% or 0.1 ps and no supply charge by more than 0.5% or 1 aC, the limits of the cost comparison below. Otherwise the cell's step is halved and proved again against half of it, at most twice, and a cell whose step is never proved fails. A proof point whose transition spans fewer than 10 steps runs again at half its step, as a table point does. The proof points at the proven step are grid points of the first round and are not run again.

The proof points at the smallest slew also set the cell's least hold. Where one of them settled only after its hold was doubled, the time after the ramp that it needed becomes the least time after every ramp of the cell, so that a cell whose internal node settles slowly at small loads does not run most of its small points twice. The fastest edges of mux2_1, buf_4 and clkbuf_8 are at the output stage, while their supply charge still flows into the first stage.

The proofs of the runs at tt_025C_1v80 that made the committed files gave the steps below. A share is the largest movement on halving over its limit, so a proof holds at 1.00 or less, and each share is that of one step, coarsest first. The figure that moved most in the first proof is given with its point. Every proof that failed was failed by a falling output's supply charge, which is small against the rising one (-0.40 fC against 303 fC for nand2_1 at 0.0230506 ns and 0.166636 pF).

.. list-table::
   :header-rows: 1

   * - Cell
     - Netlist
     - Steps an edge
     - Proof shares
     - Largest in the first proof
     - Least hold
     - Holds doubled
   * - nand2_1
     - plain
     - 25
     - 1.93, 0.43
     - fall_charge at 0.0230506 ns, 0.166636 pF
     - none
     - 0
   * - inv_2
     - plain
     - 12.5
     - 1.00
     - fall_charge at 0.0230506 ns, 0.331431 pF
     - none
     - 0
   * - inv_8
     - plain
     - 25
     - 1.00, 0.13
     - fall_charge at 0.0230506 ns, 1.03547 pF
     - none
     - 0
   * - buf_4
     - plain
     - 12.5
     - 0.10
     - fall_charge at 0.0230506 ns, 0.561228 pF
     - 493 ps
     - 6
   * - clkbuf_8
     - plain
     - 12.5
     - 0.13
     - rise_transition at 0.0230506 ns, 0.0005 pF
     - 230 ps
     - 4
   * - mux2_1
     - plain
     - 12.5
     - 0.79
     - fall_charge at 1.5 ns, 0.173045 pF
     - 589 ps
     - 49
   * - nand2_1
     - extracted
     - 50
     - 4.46, 1.24, 0.80
     - fall_charge at 0.0230506 ns, 0.166636 pF
     - none
     - 2
   * - inv_2
     - extracted
     - 25
     - 1.63, 0.24
     - fall_charge at 0.0230506 ns, 0.331431 pF
     - none
     - 0
   * - inv_8
     - extracted
     - 25
     - 4.33, 0.37
     - fall_charge at 1.5 ns, 0.0227538 pF
     - none
     - 0
   * - buf_4
     - extracted
     - 12.5
     - 0.10
     - rise_transition at 1.5 ns, 0.0005 pF
     - 493 ps
     - 8
   * - clkbuf_8
     - extracted
     - 12.5
     - 0.10
     - fall_transition at 1.5 ns, 0.0005 pF
     - 476 ps
     - 6
   * - mux2_1
     - extracted
     - 12.5
     - 0.26
     - fall_charge at 0.01 ns, 0.00930174 pF
     - 1507 ps
     - 96

Before the proof and the least hold, every cell ran at 25 steps an edge, and the CI run at commit 39048d8 doubled 247 holds of mux2_1, 22 of buf_4 and 17 of clkbuf_8 for the plain netlists.

Pin capacitance
---------------

The rise and fall capacitance of an input are the charge drawn from its ramp over the swing, rising and falling, with the output unloaded and the other inputs at the first side state of the input's first arc. The ramp is the middle index of the kit's grid (0.122474 ns). ``capacitance`` is the mean of the two.

Grids
-----

Each cell starts from the kit's 7 by 7 grid. After the grid points are simulated, the midpoint of every interval of each axis is simulated at every grid value of the other axis, and each table's bilinear interpolation is compared with it. A midpoint whose error exceeds both 2.5% of the simulated value and 1 ps becomes a grid value of its axis. The step repeats up to three refinements, and all four tables of a cell share its grid. After the last round, a cell whose table still misses a midpoint by more than both 5% and 2 ps is left out of the Liberty, and ``urchin cells`` exits non-zero unless the cell's row ``urchin:cells_NETLIST:CELL`` (``cells_plain`` or ``cells_extracted``) stands in ``signoff/pending``. A failed run leaves its cell out, makes the command exit non-zero and leaves ``liberty/`` as it was.

Leakage and internal power
--------------------------

Leakage is the VPWR current at DC times VPWR, from one ``op`` of every input state in one circuit, with ``.options gmin=1e-18``. The default gmin of 1e-12 S across each junction adds about 1.8 pA a junction, which is more than a stacked-off state leaks. In the CI run at commit 7f800c3, nand2_1 with both inputs low leaked 0.0587 pW at 1e-18 S, and ``signoff``'s own runs of that state gave 3.359 pW at its default gmin and 0.062 pW at 1e-15 S (``reports/cells_plain_tt_025C_1v80.md``). A state fails when its power is not above zero or an output is more than 1% of VPWR from the rail that the function gives. ``cell_leakage_power`` is the mean of all states.

Internal power is taken from the same transients as the timing, as defined in ``doc/method.rst``. Its window for an input edge runs from the start of that edge to the start of the next, and leakage is that of the input state after the edge. Every related pin has one ``internal_power`` group on its output, without ``when``, whose ``rise_power`` and ``fall_power`` are for the output edges and hold, entry by entry, the largest value over the pin's arcs and side states. Input pins have no ``internal_power`` group.

The written file
----------------

The Liberty copies the kit's header values and names the library by netlist kind and corner. Each cell has its kit area and footprint, the pg_pins VPWR, VGND, VPB and VNB as the kit names them, its function, the three capacitances of every input, leakage_power for every input state with its ``when``, cell_leakage_power, and cell_rise, cell_fall, rise_transition, fall_transition and internal power for every arc on its refined grid. Timing tables use one ``lu_table_template`` a cell and power tables one ``power_lut_template``, both with the cell's grid.

Every pin's ``max_transition`` is the kit header's ``default_max_transition`` (1.5 ns), and a cell whose grid ends at a smaller slew is refused. An output's ``max_capacitance`` is derived from the rise_transition and fall_transition tables of all its timing groups. It is the first load at which any of them, at any input slew up to the input's ``max_transition``, passes the output's ``max_transition`` by the table's own bilinear interpolation. The interpolation is linear in slew between grid slews, so the worst slew at each load is a grid slew or the limit itself, and the crossing is solved exactly, row by row. The load is rounded down to the seven written digits, so that the written value stays inside the crossing. A table that stays under the limit keeps the grid's largest load, and no limit is extrapolated past it. The grid's largest load is not the limit by itself, because the plain netlists drive it at up to 1.82 ns (mux2_1 rise) and a load allowed by ``max_capacitance`` would then fail ``max_transition``, with the next cell's tables read past their last slew. A cell whose transition is past the limit already at the smallest load is left out and reported with that table, slew and transition, and it needs its row ``urchin:cells_plain:CELL`` in ``signoff/pending`` like a cell whose table misses its bound. Zero is never written.

The limits of the written cells, and the table and slew that set each, are listed in ``reports/cells_plain_tt_025C_1v80.md``. In the run at commit 2aa17a5, nand2_1, inv_2 and mux2_1 were set by a rise_transition table at 1.5 ns, and inv_8, buf_4 and clkbuf_8 kept the grid's largest load.

``reports/cells_plain_tt_025C_1v80.md`` gives each cell's grid, rounds, transients, capacitances and output limits, and for each table the worst midpoint error of the last round and the median and worst error against the kit's table, as ``signoff``'s kit comparison reads both. It counts, for each arc with several side states, how many entries of each table each state gave, and it lists the leakage of every state and the energy of every related pin at the grid's first point beside the figures that ``signoff`` printed for them. ``urchin cells-report`` writes it from ``build/cells/plain/CORNER/cells.json`` and ``build/signoff/cells_plain/``, and puts the two error histograms under ``build/cells/plain/CORNER/``.

InSpice peer
------------

``urchin cells-peer --netlist plain --corner tt_025C_1v80`` simulates one delay and one transition of every cell a second time through InSpice, and ``--netlist extracted`` does the same for the netlists under ``build/extracted/``. Each cell runs its first arc in its first side state at index 3 of both axes of its kit grid, the middle of the 7 by 7 grid (a slew of 0.122474 ns, and a load of 12.873 fF for inv_2). The point is kept away from the smallest slews, where buf_4, clkbuf_8 and mux2_1 need a longer hold, and from the largest loads, whose windows are the longest. At that point every cell settled in its first hold at its first step, in both netlists.

The engine runs the point as a one-point arc circuit at its first hold and unhalved step, and a point that does not settle or resolve its edges there fails its cell. The InSpice circuit is built with InSpice's own netlist classes from the same continuous model includes and the same subcircuit text, with the pulse, load, window, maximum step and side input levels that the engine's deck prints. It runs in a fresh spawned process through InSpice's ``NgSpiceShared`` binding on the same libngspice, with the loader, process handling and read-back of temperature and VPWR of the datasheet's peer (``doc/method.rst``). The InSpice waveforms are measured in Python: each figure is taken from the first crossings of the kit's thresholds in the run, linearly interpolated between time points, as ngspice's ``meas`` takes them in the engine's deck.

cell_rise and fall_transition are compared, so that both output edges are covered. Each must agree with the engine's figure within 1%. A failed run on either side, a missing figure and one that is not a finite number other than zero each fail the command, which prints the table and writes it to ``build/cells/NETLIST/CORNER/peer.json``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Netlist
     - cell_rise (ps)
     - InSpice difference
     - fall_transition (ps)
     - InSpice difference
   * - nand2_1
     - plain
     - 136.4509
     - +3.1e-5%
     - 79.6626
     - -6.6e-7%
   * - inv_2
     - plain
     - 114.0513
     - -4.2e-7%
     - 47.8061
     - +1.1e-6%
   * - inv_8
     - plain
     - 84.8661
     - -1.9e-6%
     - 34.1437
     - -9.7e-7%
   * - buf_4
     - plain
     - 132.5562
     - -5.7e-6%
     - 36.8613
     - +9.7e-6%
   * - clkbuf_8
     - plain
     - 133.4064
     - +3.2e-5%
     - 33.4987
     - -5.4e-6%
   * - mux2_1
     - plain
     - 171.4622
     - +2.7e-6%
     - 76.0445
     - +1.6e-6%
   * - nand2_1
     - extracted
     - 144.4138
     - -7.2e-6%
     - 85.2380
     - -1.4e-6%
   * - inv_2
     - extracted
     - 117.6926
     - -1.2e-5%
     - 49.1037
     - -1.1e-6%
   * - inv_8
     - extracted
     - 90.3643
     - +3.0e-6%
     - 36.0761
     - +3.8e-6%
   * - buf_4
     - extracted
     - 147.8798
     - -2.4e-5%
     - 42.9748
     - +5.4e-6%
   * - clkbuf_8
     - extracted
     - 151.4319
     - +2.3e-6%
     - 40.6244
     - +4.2e-6%
   * - mux2_1
     - extracted
     - 207.6723
     - -7.0e-6%
     - 96.5064
     - -4.5e-6%

The figures are the engine's, from ``urchin cells-peer --netlist plain --corner tt_025C_1v80 --jobs 2 --no-cache`` and the same command with ``--netlist extracted``, run on two cores on the tree of commit c841f81 before it was committed. The engine's figures carry seven significant digits (1.364509e-10 s for nand2_1), and the differences are of the size of that rounding. Each engine run took 0.25 s to 0.59 s and each InSpice simulation 0.39 s to 0.90 s. The whole command took 31.9 s for the plain netlists and 30.0 s for the extracted ones, of which the six InSpice processes, two at a time, took 23.2 s and 21.4 s, most of it in starting each process and importing InSpice.

Sign-off and second simulations
-------------------------------

``signoff/cells_plain.toml`` and ``signoff/cells_extracted.toml`` give the corner its Liberty and list the written cells, and the second simulates the extracted netlists under ``build/extracted/`` (``netlist`` under ``[library]``), so ``urchin extract`` must run first. ``signoff`` reads each file with OpenSTA and Yosys, simulates each table again at one grid point and one point between grid points, compares pin capacitance, three leakage states and each output's energy within a factor of 1.35 and the median error against the kit's tables (at most 25% for plain netlists and 10% for extracted ones), and requires the committed file to equal the one that CI builds with an empty cache. The tighter checks of the figures are second simulations in ``tests/test_second_cells.py`` and ``tests/test_leakage.py``. ``pytest -s -m slow tests/test_second_cells.py tests/test_leakage.py`` prints the buf_4 energies and the nand2_1 leakage of both. At commit 2aa17a5 the engine gave 16.666 fJ rising and 22.915 fJ falling against the hand deck's 16.666 fJ and 22.914 fJ, and a nand2_1 leakage with A and B high of 5.449241058 pW against 5.449241 pW, the hand deck's printed digits. Internal power is also checked against a hand calculation on a made-up cell in ``tests/test_power.py``, whose supply draws a resistor's current, 5 uA more with its input high, and one current triangle in each window, at the first hold and at a doubled one.

.. list-table::
   :header-rows: 1

   * - Figure (inv_2, slew 0.0531329 ns, load 4.35958 fF)
     - Second simulation
     - Tolerance
   * - cell_fall and rise_transition
     - a hand-written batch deck with the whole tt section, a PWL ramp and a 0.05 ps step
     - 1%
   * - input capacitance, rise and fall each
     - the charge of a quasi-static AC sweep of the input from 0 V to 1.8 V in 0.01 V steps at 1 MHz, integrated over the swing
     - 0.1%
   * - rise_power and fall_power of buf_4 at 0.01 ns and 0.5 fF
     - a hand-written batch deck with the whole tt section whose windows are 1.0 ns (rising input) and 1.1 ns (falling input) long
     - 1%
   * - leakage of nand2_1 with A and B high
     - a hand-written batch deck with the whole tt section, one ``op`` at gmin 1e-18 S
     - 1%

The planted fault ``tests/faults/buf_4_rise_fall.patch`` swaps the rise and fall tables of buf_4 in a copy of the writer, and its ``[[fault]]`` entry rewrites the Liberty of the copy from the cache. ``signoff`` must fail its ``arcs`` check. In the CI run at commit 231263e it failed ``arcs:sky130_fd_sc_hd__buf_4/tt_025C_1v80/delay/A-X/fall``, where the swapped table gave 129.9 ps at a slew of 202.4 ps and a load of 5.196 fF and ngspice gave 191.2 ps (-32.1%), so no stand-in check is needed. The planted fault ``tests/faults/mux2_1_first_side_state.patch`` makes the writer take the first side state of every arc instead of the slowest. In ``signoff run signoff/cells_plain.toml`` at commit 5f0015a it failed ``arcs:sky130_fd_sc_hd__mux2_1/tt_025C_1v80/delay/A0-X/fall/between``, where the table gave 173.6 ps and ngspice 203.4 ps (-14.6%) in the slowest state, A0=1 A1=1 S=0.
