Mapping of the enable-and-select design
=======================================

``synth/enable_select.v`` places the macro ``urchin_vco`` as ``u_vco`` behind an enable gate, selects between its output and a reference clock, and drives the selected clock and three status lines through kit cells. It uses all six kit cells, so that mapping it onto a cell Liberty exercises every cell of that file. The macro is a blackbox with the ports VCTRL, EN and OUT.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - enable
     - input
     - ring enable request, active high
   * - power_good
     - input
     - second enable condition, ANDed with ``enable`` to drive ``u_vco/EN``
   * - vctrl
     - input
     - control voltage, passed to ``u_vco/VCTRL``
   * - reference_clock
     - input
     - reference clock
   * - select_reference
     - input
     - selects ``reference_clock`` when high, the VCO output when low
   * - clock_out
     - output
     - selected clock, through clkbuf_8
   * - vco_enabled
     - output
     - the enable at ``u_vco/EN``, through buf_4
   * - vco_selected
     - output
     - high while the VCO clock is selected, through inv_8
   * - reference_selected
     - output
     - high while the reference clock is selected, through buf_4

Cells
-----

Yosys's abc maps the AND of the enable gate to nand2_1 and inv_2 and the select to mux2_1. It never picks inv_8, buf_4 or clkbuf_8 for this logic, so those are instantiated in the source by name. The mapped netlist must hold exactly these instances (``COUNTS`` in ``urchin_ring/synth/mapping.py``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Count
     - Placed by
     - Use
   * - sky130_fd_sc_hd__nand2_1
     - 1
     - abc
     - enable gate
   * - sky130_fd_sc_hd__inv_2
     - 1
     - abc
     - enable gate
   * - sky130_fd_sc_hd__mux2_1
     - 1
     - abc
     - clock select, VCO on A0 and the reference on A1
   * - sky130_fd_sc_hd__clkbuf_8
     - 1
     - source
     - ``clock_out``
   * - sky130_fd_sc_hd__buf_4
     - 2
     - source
     - ``vco_enabled`` and ``reference_selected``
   * - sky130_fd_sc_hd__inv_8
     - 1
     - source
     - ``vco_selected``
   * - urchin_vco
     - 1
     - source
     - the macro, instance ``u_vco``

The design's kit cells must be exactly those of ``cells/sky130_fd_sc_hd.toml``, and the command fails otherwise.

Mapping
-------

``urchin map`` maps the design onto every cell Liberty under ``liberty/`` (``urchin_ring_cells__NETLIST__CORNER.lib``). The plain and the extracted file at tt_025C_1v80 must be among them, and a missing one is an error. Each file is mapped with the macro Liberty of its own corner, ``liberty/urchin_vco__CORNER.lib``, which must exist too. The Yosys scripts are jinja2 templates in ``synth/``, rendered for each Liberty into ``build/map/LIBRARY/`` beside their logs, the mapped netlist ``enable_select.v`` and its JSON.

``map.ys.j2`` reads the cell and macro Liberty with ``read_liberty -lib``, runs ``synth -flatten`` and ``abc -liberty`` on the cell Liberty, and ends with ``check -assert`` before it writes the netlist. ``check.ys.j2`` then reads the written netlist against the same two files and asserts in Yosys that no cell type other than the six and the macro is used, that each is used exactly as often as the table above gives, and that the macro instance is ``u_vco``. The counts are read back from the netlist's JSON and compared with the same table. A netlist that instantiates a cell absent from the Liberty stops at ``hierarchy -check``.

A Liberty that lacks one of the six cells is never mapped. With mux2_1 cut out of the plain Liberty, abc builds the select from the other cells without a message, and the mapping then holds four nand2_1 and two inv_2 (design review T3, and ``tests/test_map.py``, where the check stops on the nand2_1 count). With buf_4 cut out, Yosys stops on the instantiated cell. Such a Liberty is therefore listed by ``urchin map`` as the miss ``urchin:mapping_NETLIST:CELL/CORNER`` for each absent cell, and the command fails unless that row stands in ``signoff/pending``. The timed paths of such a corner are not built yet (``urchin:timed_paths``).

Equivalence
-----------

The mapped netlist is proved equivalent to the source by ``equiv.ys.j2``. Both sides read the cell Liberty without ``-lib``, so that every cell has its Liberty function, and both read ``synth/urchin_vco_logic.v`` for the macro, a logic stand-in with OUT = !EN | VCTRL. Each side is flattened, signals of the same name are matched by ``equiv_make`` and proved by ``equiv_simple``, and ``equiv_status -assert`` fails on any cell left unproven, including one that ``equiv_simple`` could not decide. A miter of the two designs is then proved by ``sat -verify -prove-asserts`` with a timeout of 60 s, which also fails when a port exists on one side only, because ``equiv_make`` matches by name and accepts an output that the netlist keeps as an internal wire.

The stand-in is needed because ``equiv_simple`` never compares the inputs of a blackbox. With the macro read as a blackbox, the netlist ``tests/cases/map/rewired_enable.v``, whose ``u_vco/EN`` is wired to the raw ``enable``, was proved by ``equiv_simple`` (15 of 15 cells), and only the miter stopped, because SAT has no model for the blackbox. With the stand-in the same netlist leaves 7 of 18 cells unproven. Both runs are in ``tests/test_map.py``.

Every Yosys log must end with the end-of-script line and hold no error and no warning of Yosys's own (ABC's remark that the network is combinational is expected). The equivalence log must hold exactly one ``equiv_status`` report with at least one cell, every cell proven and none unproven, the line that the equivalence is proven, and exactly one SAT proof without a model. A missing log, a SAT proof that finds a model or times out, and a Yosys exit status other than zero all fail.

Results
-------

.. list-table:: From ``urchin map`` on the tree of commit c841f81 before it was committed, three runs, Yosys 0.69
   :header-rows: 1

   * - Liberty
     - Cells used
     - $equiv cells proven
     - Yosys time (wall, three scripts)
   * - ``urchin_ring_cells__plain__tt_025C_1v80.lib``
     - as the table above
     - 18 of 18
     - 0.50 s to 0.69 s
   * - ``urchin_ring_cells__extracted__tt_025C_1v80.lib``
     - as the table above
     - 18 of 18
     - 0.53 s to 0.55 s

Command
-------

``urchin map`` takes no options. It prints, for each Liberty, that the design was mapped and proved with its count of ``$equiv`` cells and its Yosys time, and each cell used with its count. It exits non-zero on any failure or unlisted miss. CI runs it after the cell Liberty steps, on the committed files.
