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

With EN low, OUT rests at the level measured before EN rises (high). Each rise of EN starts one run of OUT edges, and the next change of EN ends it. The first OUT edge follows EN by the entry's latency. The next two edges follow the first by the first and second half periods measured after EN rose, and every later edge follows the previous one by the settled half period of the datasheet sweep, for as long as EN stays high. Every edge after the first is timed from the previous OUT edge, so only the first carries the EN to OUT path delay (design review R1). EN falling returns OUT to rest and stops the ring. That edge is not characterised. When EN rises again before OUT is back at rest, the latency counts from OUT's return.

The model gives the same edges in a plain functional simulation, without specify timing (Icarus's default), as with it. Without specify timing OUT is at rest from time zero and every edge falls at its table time, at every setting. With ``-gspecify`` the specify block holds ``(EN => OUT) = (rise, fall)`` at VCTRL 0.9 V: the first OUT edge is a fall and the second a rise, and both delays are the macro Liberty's ``cell_fall`` and ``cell_rise`` at the datasheet's EN transition (30 ps, a 50 ps ramp) and load (20 fF), interpolated in ``liberty/urchin_vco__tt_027C_1v80.lib``. Each SDF file gives the same two delays for its own setting in one line, ``(IOPATH EN OUT (rise) (fall))``, on the instance ``u_vco`` with a time scale of 1 ps, and is annotated from the scope that holds ``u_vco`` (design review R6). The path delay then acts as a floor on the first two edges, so a setting at or below 0.9 V is timed right without its SDF, while a faster setting keeps the 0.9 V delays until its SDF is annotated. OUT is unknown from time zero until the rise path delay has passed, and EN falling returns OUT to rest after the path delay of its direction.

The ring starts on a rising EN only, so EN held at 1 from time zero never starts it. Verilator 5 builds the model only with its warnings SPECIFYIGN, WAITCONST and ZERODLY waived, and Yosys reads the macro's Liberty but not the model. All three stand on the pending list.

The ring's settled low half period is longer than its high half (52.3% low at 1.6 V in the ngspice runs of ``urchin playback`` at commit b8fa927), while the model's settled halves are equal, so its later half periods are up to 4.8% long or short against ngspice.

First-edge runs
---------------

Each setting is one circuit of ``decks/vco_enable.sp.j2`` at VCTRL, with EN ramped in 50 ps and 20 fF on OUT, at the step of the datasheet band of its settled period. The window is 2.5 ns plus three settled periods after the ramp, doubled at most four times until OUT shows three edges. The settled period is read from the committed model ``models/vco_fit__tt_027C_1v80.json``, whose knots are the sweep points, so the datasheet's period stays the period. At 0.9 V the latency and the second edge are the Liberty's, and the half periods after them come from the run.

.. list-table:: The table at tt_027C_1v80, from ``urchin verilog --jobs 4 --out build/models`` at commit b8fa927 (``build/verilog/tt_027C_1v80/verilog.json``), and the largest playback error of each setting over both modes and all eight figures, from ``urchin playback --jobs 4`` at the same commit (``build/verilog/tt_027C_1v80/playback.json``)
   :header-rows: 1

   * - VCTRL
     - Latency
     - First half
     - Second half
     - Settled half
     - Largest playback error
   * - 0.4 V
     - 4.451 us
     - 4.387 us
     - 4.193 us
     - 4.336 us
     - later high half, +3.62%
   * - 0.5 V
     - 343.6 ns
     - 342.9 ns
     - 336.8 ns
     - 338.7 ns
     - later high half, +2.69%
   * - 0.6 V
     - 31.61 ns
     - 32.29 ns
     - 30.26 ns
     - 31.43 ns
     - later high half, +3.36%
   * - 0.7 V
     - 4175.3 ps
     - 4205.0 ps
     - 4007.6 ps
     - 4113.4 ps
     - later high half, +2.64%
   * - 0.8 V
     - 1181.5 ps
     - 1120.7 ps
     - 1077.9 ps
     - 1100.0 ps
     - later high half, +2.06%
   * - 0.9 V
     - 635.6 ps
     - 562.3 ps
     - 541.0 ps
     - 552.0 ps
     - later high half, +2.04% (+11.01 ps)
   * - 1.0 V
     - 468.9 ps
     - 394.1 ps
     - 375.9 ps
     - 385.2 ps
     - later high half, +2.48%
   * - 1.1 V
     - 405.7 ps
     - 334.0 ps
     - 313.3 ps
     - 323.7 ps
     - later high half, +3.32%
   * - 1.2 V
     - 380.1 ps
     - 310.5 ps
     - 288.0 ps
     - 299.3 ps
     - later high half, +3.93%
   * - 1.3 V
     - 367.5 ps
     - 299.1 ps
     - 275.5 ps
     - 287.3 ps
     - later high half, +4.29%
   * - 1.4 V
     - 359.8 ps
     - 292.2 ps
     - 267.9 ps
     - 280.0 ps
     - later high half, +4.53%
   * - 1.5 V
     - 354.7 ps
     - 287.5 ps
     - 262.8 ps
     - 275.2 ps
     - later high half, +4.71%
   * - 1.6 V
     - 351.0 ps
     - 284.2 ps
     - 259.2 ps
     - 271.7 ps
     - later high half, +4.84% (+12.54 ps)

The latency exceeds the settled half period at every setting, so every setting plays back the case of design review R1. At 0.9 V the latency and second edge are the Liberty's 635.600 ps and 1197.918 ps, bilinear in the entries at 0.0230506 ns and 0.0531329 ns and at 0.0167788 pF and 0.0541202 pF, against 636.108 ps and 1198.196 ps in the playback's own run. Below 0.7 V the first two half periods of the playback's runs at half the step move by up to 1.8%, because the band steps there are tens of nanoseconds. Both modes gave the same edges to 1 fs at every setting, and every edge lay within 1 fs of the table. OpenSTA annotated both arcs of all 13 SDF files with their delays (``urchin sdf-read`` at the same commit).

Checks
------

``urchin playback --corner tt_027C_1v80`` compiles the committed model with the testbench ``tests/playback/urchin_vco_tb.v`` twice at every setting and records the first eight OUT edges after EN rises. The specify mode runs ``iverilog -g2012 -gspecify`` and annotates the setting's SDF with ``$sdf_annotate`` from the testbench. The plain mode runs ``iverilog -g2012`` with no SDF, as a functional simulation. In both, the latency and the seven half periods must agree with fresh ngspice runs within 5% or 2 ps, and with the model's own table within 1 fs. The ngspice runs are made at half the step of the runs that the model came from, with a window of five settled periods. Any SDF warning or error from Icarus, a missing or garbled line and a run that stops short of eight edges fail the setting. CI runs it as an accuracy gate, and the planted fault ``verilog_edge_race`` of ``signoff/vco.toml`` (the model waiting on an OUT event instead of OUT's level) must fail its plain mode.

``urchin sdf-read --corner tt_027C_1v80`` has OpenSTA read the macro Liberty, the one-instance netlist ``sta/urchin_vco_top.v`` and each SDF by ``sta/read_sdf.tcl``. It fails unless both EN to OUT arcs of ``u_vco`` are annotated, each with its SDF delay, and OpenSTA printed no warning or error. An SDF with another instance name draws Warning 195 and fails. ``signoff`` reads the model with the Liberty (``verilog`` of the macro's cell in ``signoff/vco.toml``) and judges that both specify delays lie within their tables' range.
