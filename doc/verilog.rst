Verilog model and SDF
=====================

``urchin verilog --corner tt_027C_1v80`` runs the macro from EN rising to its third OUT edge at every VCTRL setting of the control sweep and writes the behavioural model ``models/urchin_vco.v`` and one SDF file a setting, ``models/urchin_vco__tt_027C_1v80__VCTRL.sdf`` (``0v40`` to ``1v60``). Both are rendered from jinja2 templates in ``urchin_ring/vco/templates/`` and say which command wrote them. ``--out DIR`` writes them elsewhere, and a run in which anything failed writes under ``build/verilog/CORNER/``. ``--leave-out VCTRL`` leaves a setting out of the table, which then needs its row ``urchin:verilog:VCTRL/CORNER`` in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Name
     - Kind
     - Description
   * - CORNER
     - parameter
     - corner name, as in the SDF file name (default tt_027C_1v80)
   * - VCTRL_MV
     - parameter
     - control voltage in mV, 400 to 1600 in steps of 100 (default 900)
   * - VPWR, VGND
     - inout
     - supplies, unused by the model
   * - VCTRL
     - input
     - the analog control pin, unused; VCTRL_MV selects the setting
   * - EN
     - input
     - ring enable, active high
   * - OUT
     - output
     - oscillator output

A pair of CORNER and VCTRL_MV without a table entry stops elaboration with an error, and no other entry is used in its place. The table holds tt_027C_1v80 alone until release 3 writes the other corners (design review S3).

Behaviour
---------

With EN low, OUT rests at the level measured before EN rises (high). When EN rises, the first OUT edge follows after the entry's latency. The next two edges follow the first by the first and second half periods measured after EN rose, and every later edge follows the previous one by the settled half period of the datasheet sweep. Every edge after the first is timed from the previous OUT edge, so only the first carries the EN to OUT path delay (design review R1). EN falling returns OUT to rest and stops the ring. That edge is not characterised and takes the path delay of its direction.

The specify block holds ``(EN => OUT) = (rise, fall)`` at VCTRL 0.9 V: the first OUT edge is a fall and the second a rise, and both delays are the macro Liberty's ``cell_fall`` and ``cell_rise`` at the datasheet's EN transition (30 ps, a 50 ps ramp) and load (20 fF), interpolated in ``liberty/urchin_vco__tt_027C_1v80.lib``. Each SDF file gives the same two delays for its own setting in one line, ``(IOPATH EN OUT (rise) (fall))``, on the instance ``u_vco`` with a time scale of 1 ps, and is annotated from the scope that holds ``u_vco`` (design review R6). Inside the model the first edge waits the table's latency and the path delay acts as a floor, so a setting at or below 0.9 V is timed right without its SDF, while a faster setting keeps the 0.9 V delays until its SDF is annotated. OUT is unknown from time zero until the rise path delay has passed.

First-edge runs
---------------

Each setting is one circuit of ``decks/vco_enable.sp.j2`` at VCTRL, with EN ramped in 50 ps and 20 fF on OUT, at the step of the datasheet band of its settled period. The window is 2.5 ns plus three settled periods after the ramp, doubled at most four times until OUT shows three edges. The settled period is read from the committed model ``models/vco_fit__tt_027C_1v80.json``, whose knots are the sweep points, so the datasheet's period stays the period. At 0.9 V the latency and the second edge are the Liberty's, and the half periods after them come from the run.

Checks
------

``urchin playback --corner tt_027C_1v80`` compiles the committed model with the testbench ``tests/playback/urchin_vco_tb.v`` under ``iverilog -g2012 -gspecify``, annotates each SDF with ``$sdf_annotate`` from the testbench, and records the first three OUT edges after EN rises. Latency and both half periods must agree with fresh ngspice runs, made at half the step of the runs that the model came from, within 5% or 2 ps. Any SDF warning or error from Icarus, a missing or garbled line and a run that stops short of three edges fail the setting. CI runs it as an accuracy gate.

``urchin sdf-read --corner tt_027C_1v80`` has OpenSTA read the macro Liberty, the one-instance netlist ``sta/urchin_vco_top.v`` and each SDF by ``sta/read_sdf.tcl``. It fails unless both EN to OUT arcs of ``u_vco`` are annotated, each with its SDF delay, and OpenSTA printed no warning or error. An SDF with another instance name draws Warning 195 and fails. ``signoff`` reads the model with the Liberty (``verilog`` of the macro's cell in ``signoff/vco.toml``) and judges that both specify delays lie within their tables' range.
