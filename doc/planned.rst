Parts not yet built
===================

The parts below are not built yet. Each section gives the rules that the findings in :doc:`design_review` set for the part, and each part stands on the pending list until it is built.

The figures here come from short decks under ``tests/cases/review/``. The script ``tests/cases/review/cases.py`` writes them, runs each with ``ngspice -b`` (one thread, the continuous model includes of the tt section) and prints the tables below. It is run from the repository root as ``.venv/bin/python tests/cases/review/cases.py``.

Kvco fit
--------

The fit keeps the 0.1 V knots of the sweep. Refinement is decided on probe points at quarter steps (0.425 V, 0.475 V and so on) and may add knots only there, so the unseen points at the midpoints are never knots (R4). A test asserts that the two sets are disjoint.

Cell Liberty
------------

The grid refinement, the side states of R2, the step proof and the leave-out rule are built for the plain and extracted netlists at tt_025C_1v80 (:doc:`cells`). At the release 3 corners a cell left out of a corner's Liberty is listed by name with its error (for example ``cells_plain:liberty:sky130_fd_sc_hd__inv_2/tt_n40C_1v50/present``), and no release is cut while such a row stands (S1).

Release 3 corners
-----------------

Every corner for which a Liberty is written must be a corner of a sign-off configuration, with its ``lib``, so that ``signoff`` simulates its delays and slews again on and between grid points (S1). The locked limits list only tt_025C_1v80 for the cells and tt_027C_1v80 for the macro, so the nine release 3 corners and tt_100C_1v80 must be added to the locked limits before release 3 is built. ``make release`` fails when a written Liberty has a corner that no configuration lists. tt_100C_1v80 is a corner of both cell configurations, so that the reference check compares with the kit's tables at both kit corners.

The tables of a corner serve as the reference of the scaling check only after that corner passes ``signoff``.

The window and step of a cold-corner VCO run come from the period predicted by a DC run of the bias branch (R8). At 0.4 V the bias NMOS draws 19.9 times less at -40 C than at 27 C (see the table under Verilog model).

Verilog model at the release 3 corners
--------------------------------------

The model's table is indexed by corner and VCTRL setting (S3, :doc:`verilog`) and holds tt_027C_1v80 alone. Release 3 adds an entry for every corner, with its SDF files (``urchin_vco__tt_n40C_1v50__VCTRL.sdf``).

Playback covers the slowest and the fastest corner beside the nominal one. They are chosen from the measured periods at each setting, not from the corner names, because the bias current rises with temperature at both settings below.

.. list-table:: Bias NMOS drain current with EN low, VPWR 1.8 V (``@m.xdut.xbias_n.msky130_fd_pr__nfet_01v8[id]``, DC)
   :header-rows: 1

   * - Temperature
     - At 0.4 V
     - At 0.9 V
     - 27 C current over this one, 0.4 V
     - Same at 0.9 V
   * - -40 C
     - 0.294 nA
     - 41.50 uA
     - 19.92
     - 1.151
   * - 27 C
     - 5.855 nA
     - 47.76 uA
     - 1
     - 1
   * - 85 C
     - 31.11 nA
     - 51.81 uA
     - 0.188
     - 0.922

The decks are ``vco_bias_tt_n40C_1v80.sp``, ``vco_bias_tt_027C_1v80.sp`` and ``vco_bias_tt_085C_1v80.sp``. The stage current sources take the same VCTRL and the mirrored bias current, so the half period scales about inversely with this current. A table generated at 27 C would make the clock at -40 C and 0.4 V roughly 20 times too fast, and about 5 times too slow at 85 C. The ring period itself was not simulated at -40 C or 85 C.

Timed paths
-----------

The enable-and-select design uses the instance name of the SDF and the Icarus testbench, ``u_vco`` (R6, :doc:`verilog`). Every timed path is run twice in OpenSTA, once with the macro SDF and once without it, so that the macro's Liberty arcs are timed on their own (S2). The paths include one launched by a rising OUT edge through sky130_fd_sc_hd__mux2_1 and sky130_fd_sc_hd__clkbuf_8, which uses the second EN to OUT group (S4). Each path must agree with the transistor-level run within 10%.

Scaling factors
---------------

Scaling is fitted separately for every entry of every delay and transition table (S5). With x = ln(VPWR / 1.8 V) and t = T - 27 C, the form is

.. math::

   \ln\frac{d}{d_\mathrm{nom}} = a\,x + b\,x^2 + c\,t + e\,x\,t

where d_nom is the entry at tt_027C_1v80. The coefficients are fitted on tt_n40C_1v50, tt_n40C_2v00, tt_085C_1v50 and tt_085C_2v00. Four corners fix the four coefficients exactly, so the check at the other four corners (tt_027C_1v50, tt_027C_2v00, tt_n40C_1v80 and tt_085C_1v80) is the only test of the form. Every entry must agree there with the directly characterised table within 5% or 2 ps, and an entry that misses is listed with its error. The coefficients are published in a table beside the Liberty files, because Liberty's k_volt and k_temp give one linear factor per table kind. Those factors are written only for a table kind whose every entry passes in the linear form.

The linear form already misses at one point of one table. The table gives sky130_fd_sc_hd__inv_2 from A to Y at 27 C with a 50 ps input ramp (20% to 80%), a 5 fF load and 50% delay thresholds (decks ``inv_2_tt_027C_1v50.sp``, ``inv_2_tt_027C_1v80.sp`` and ``inv_2_tt_027C_2v00.sp``).

.. list-table::
   :header-rows: 1

   * - Table
     - 1.5 V
     - 1.8 V
     - 2.0 V
     - k_volt from 1.5 V and 1.8 V
     - Its error at 2.0 V
     - Best k_volt on all three
     - Its worst residual
     - Exponent of VPWR on all three
     - Its worst residual
   * - cell_fall
     - 39.23 ps
     - 30.25 ps
     - 25.83 ps
     - -0.989 /V
     - -6.0% (-1.6 ps)
     - -0.910 /V
     - -4.2% at 2.0 V
     - -1.450
     - 0.2%
   * - cell_rise
     - 68.25 ps
     - 50.74 ps
     - 44.61 ps
     - -1.150 /V
     - -12.4% (-5.5 ps)
     - -0.982 /V
     - -8.6% (-3.8 ps) at 2.0 V
     - -1.494
     - -1.1%
   * - fall_transition
     - 19.72 ps
     - 19.15 ps
     - 18.90 ps
     - -0.100 /V
     - -0.8%
     - -0.089 /V
     - -0.5% at 2.0 V
     - -0.149
     - -0.1%
   * - rise_transition
     - 47.33 ps
     - 33.30 ps
     - 30.63 ps
     - -1.404 /V
     - -21.8% (-6.7 ps)
     - -1.095 /V
     - -15.1% (-4.6 ps) at 2.0 V
     - -1.558
     - -3.1%

One linear factor cannot serve a whole table either. Over the four points run (50 ps and 500 ps ramps, 5 fF and 50 fF loads), the best three-point k_volt ranges from -0.09 /V (fall_transition, 50 ps, 5 fF) to -3.85 /V (cell_fall, 500 ps, 5 fF).

A power law in VPWR alone fits the 27 C row within 5% or 2 ps at all 16 entries, but it does not carry across temperature. Fitted on the four extreme corners and checked at the other four, over the 16 entries of those four points (decks ``inv_2_CORNER.sp`` for all nine corners), the forms compare as follows.

.. list-table::
   :header-rows: 1

   * - Form
     - Entries that miss
     - Worst error
   * - (1 + k_volt dV)(1 + k_temp dT)
     - 9 of 16
     - -21.6% (-27.5 ps), cell_fall at 500 ps and 5 fF, tt_027C_1v50
   * - a x + c t
     - 6 of 16
     - 23.6% (6.1 ps), cell_fall at 500 ps and 5 fF, tt_027C_2v00
   * - a x + b x\ :sup:`2` + c t + e x t
     - 1 of 16
     - -13.8% (-8.5 ps), cell_fall at 500 ps and 5 fF, tt_n40C_1v80

The entry that the last form misses has a slow input and a light load, so its delay is set by where the ramp crosses the switching threshold (127 ps at 1.5 V, 55 ps at 1.8 V and 26 ps at 2.0 V at 27 C). Entries of this kind are the likeliest to stay on the list.
