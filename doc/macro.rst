Macro Liberty
=============

``urchin macro --corner CORNER`` characterises ``urchin_vco`` at VCTRL 0.9 V and writes ``liberty/urchin_vco__CORNER.lib``. Two corners are built: tt_027C_1v80, where the datasheet is, and tt_025C_1v80, where the cells are, so that paths through the macro can be timed with the cell Liberty. Every figure comes from the project's own ngspice runs of ``netlist/urchin_vco.spice`` with its two kit cells, whose text is carried in each deck. ``--out DIR`` writes the file elsewhere, and a run in which anything failed writes under ``build/macro/CORNER/`` and exits non-zero. The run's summary is ``build/macro/CORNER/macro.json``.

The header comes from the kit's Liberty of the nearest corner of the same process (sky130_fd_sc_hd__tt_025C_1v80 for both corners): units, delay and slew thresholds, slew derate and default_max_transition. Operating conditions, nominal temperature and voltage, and the voltage_map of VPWR and VGND are the macro's own corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Liberty
     - Contents
   * - VPWR, VGND
     - pg_pin
     - primary_power and primary_ground
   * - EN
     - input
     - capacitance, rise and fall capacitance, max_transition of 1.5 ns (the header's default_max_transition)
   * - VCTRL
     - input
     - capacitance, rise and fall capacitance
   * - OUT
     - output
     - max_capacitance (VCTRL 0.9 V), max_transition and two timing groups related to EN

Every signal pin names VPWR and VGND as its related power and ground pins. OUT has no function, because the oscillator has no logic function. The cell is ``dont_use`` and ``dont_touch``, so synthesis never maps logic onto it. Its area, 21.2997 um2, is a lower bound, because no layout exists: the kit areas of nand2_1 and inv_2 (3.7536 um2 each) plus W times L of every sky130_fd_pr device. The file states this basis in a comment.

EN to OUT
---------

With EN low the NAND holds the ring and OUT rests at VPWR, so the first OUT edge after EN rises is a fall and the second a rise. Each is a timing group related to EN, with the sense of its measured edge.

.. list-table::
   :header-rows: 1

   * - Group
     - Edge of OUT
     - Sense
     - Tables
   * - first
     - first fall after EN rises
     - negative_unate
     - cell_fall, fall_transition
   * - second
     - first rise after EN rises
     - positive_unate
     - cell_rise, rise_transition

EN is a straight ramp whose 20% to 80% time is the index value, as for the cells, with VCTRL held at 0.9 V. One circuit runs every load of one EN transition by ``alter`` (``decks/vco_enable.sp.j2``), at a maximum step of 1 ps. Each run holds 2.5 ns after the ramp and is run again with the window doubled, at most four times, until OUT shows three edges. OUT must rest within 1% of a rail before EN rises, and its first crossing after EN must be the edge away from that rail. Delays run from EN's 50% crossing to OUT's, transitions between 20% and 80% of VPWR, and a transition that spans fewer than 10 steps fails the run. The measured direction of the first edge names the groups, and every point must agree on it.

The grid starts from the kit's sky130_fd_sc_hd__inv_4 axes at the kit corner. Its output stage (nfet 2.6 um, pfet_01v8_hvt 4 um) is near the macro's last buffer (nfet 2 um, pfet 4 um). The transitions run to 1.5 ns, EN's max_transition. The loads stop where OUT stops swinging: above some load OUT cannot reach a rail within half a period at 0.9 V, and the next edge starts from wherever it stopped. The limit is the largest load at which both edges come within 10% of VPWR of their rails before the next edge, at the smallest transition. The kit loads are run first, and the interval between the last one that swings and the first that does not is halved geometrically five times. Every grid point must swing too. The grid then gains points where bilinear interpolation misses an axis midpoint by more than 2.5% and 1 ps, at most three times, and a group whose table still misses by more than 5% and 2 ps is left out of the file and needs its row ``urchin:macro:EN-OUT-EDGE/CORNER`` in ``signoff/pending``. OUT's max_capacitance is the grid's last load, or the load at which a transition table reaches max_transition if that is smaller, rounded down.

.. list-table:: Grids and limits, from ``urchin macro --corner CORNER --jobs 2`` at commit 126dfad (``build/macro/CORNER/macro.json``)
   :header-rows: 1

   * - Corner
     - Grid
     - Refinements
     - OUT max_capacitance
     - Worst axis midpoint
     - Period at 0.9 V
   * - tt_027C_1v80
     - 7 by 6
     - none
     - 0.1564141 pF
     - cell_fall at 1.075371 ns and 0.0005 pF, -0.83% (-5.87 ps)
     - 1.1156 ns
   * - tt_025C_1v80
     - 7 by 6
     - none
     - 0.1564141 pF
     - cell_fall at 1.075371 ns and 0.0005 pF, -0.84% (-5.90 ps)
     - 1.1181 ns

At tt_027C_1v80 the kit loads 0.0005 pF to 0.0541202 pF swung, 0.174565 pF left the rising edge 14.0% of VPWR short of its rail, and the halvings ended at 0.1564141 pF (9.96% short) below 0.1622444 pF (11.2% short). Neither transition table reaches 1.5 ns on the grid, so the limit load is OUT's max_capacitance. That limit is characterised at VCTRL 0.9 V. Above 0.9 V the half period is shorter, so the load that OUT can swing to its rails is smaller, and it is not characterised. The datasheet's control sweep was run at 20 fF on OUT (``reports/datasheet_tt_027C_1v80.md``).

Pin capacitance
---------------

VCTRL's capacitance is charge over swing for a step of 0.1 V about 0.9 V with EN high (``decks/vco_vctrl_step.sp.j2``). VCTRL steps up from 0.85 V and back down, each level held for sixteen periods, and the charge drawn from VCTRL is integrated between the last rising OUT crossings of each level, so that it covers whole periods. Each level must have settled by the drift rule of the datasheet (the last two groups of four periods within 0.5%), or the levels are held twice as long, at most twice. The step up gives rise_capacitance and the step down fall_capacitance.

EN's capacitance is charge over swing of its ramp at the middle transition of the kit grid (0.122474 ns), from the start of the ramp to 200 ps after its end, before the ring's first edge returns to the NAND (``decks/vco_en_charge.sp.j2``). Rising EN starts a resting ring, so every rise draws the same charge. Falling EN meets the ring at some phase, and the charge depends on whether the NAND's other input is high at that moment (1.43 fF to 2.03 fF at tt_027C_1v80). EN therefore falls four times, at phases a quarter period apart, each time after the ring has run 3 ns, and the largest charge is written. capacitance is the mean of rise and fall.

.. list-table:: Pin capacitance, from the same runs
   :header-rows: 1

   * - Corner
     - EN rise
     - EN fall
     - VCTRL rise
     - VCTRL fall
     - VCTRL by AC analysis
   * - tt_027C_1v80
     - 2.0577 fF
     - 2.0311 fF
     - 30.582 fF
     - 30.638 fF
     - 30.150 fF
   * - tt_025C_1v80
     - 2.0560 fF
     - 2.0301 fF
     - 30.589 fF
     - 30.649 fF
     - 30.160 fF

Own check
---------

``signoff`` reads both files with OpenSTA and Yosys and judges their pins, but it runs only a stand-in bench for the macro and notes that senses were not checked, because OUT has no function. ``urchin macro-check --corner CORNER`` therefore checks the committed file against fresh runs, and CI runs it at both corners as an accuracy gate. It reads the units, thresholds and derate from the file's own header and each table's axes from its template.

The table check runs the macro directly (``decks/vco_enable_check.sp.j2``, one circuit a point, ngspice's own ``meas`` and half the characterisation step) at five points of the written grid: a grid point, off the grid in transition, in load and in both, at a third of the middle interval, and two thirds into the last interval of both axes. Each of the four tables must agree with the run by bilinear interpolation within 5% or 2 ps. The pin check compares each group's timing_sense with the sense of its edge after EN rises in a fresh run, VCTRL's capacitance with an AC analysis at 0.9 V with EN low (1 MHz), and EN's with a second measurement in which a constant 5 uA current drives EN each way, timed between 10% and 90% of VPWR and taken at the same four phases. Every capacitance must lie within a factor of 1.35 of its second measurement.

.. list-table:: ``urchin macro-check --corner CORNER --jobs 2`` on the committed files at commit 126dfad
   :header-rows: 1

   * - Corner
     - Largest table error
     - Senses
     - Largest capacitance ratio
   * - tt_027C_1v80
     - fall_transition off the grid in load, -1.02% (-0.26 ps)
     - both as measured
     - 1.063 (EN fall)
   * - tt_025C_1v80
     - fall_transition off the grid in load, -1.00% (-0.25 ps)
     - both as measured
     - 1.061 (EN fall)

Two planted faults in ``signoff/vco.toml`` patch the writer in a copy of the project: ``vctrl_capacitance_unit`` writes VCTRL's capacitance in fF under the header's pF, and ``en_out_sense`` flips the sense of both groups. The command of each is the pin check, which must fail. ``signoff`` itself compares neither figure for the macro, so neither fault fails one of its own checks.
