Method
======

The macro
---------

``urchin_vco`` (``netlist/urchin_vco.spice``) is a five-stage current-starved ring oscillator built from sky130_fd_pr devices and two kit cells.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VPWR
     - supply
     - 1.8 V nominal, 1.5 V to 2.0 V
   * - VGND
     - ground
     -
   * - VCTRL
     - analog input
     - control voltage, 0.4 V to 1.6 V
   * - EN
     - input
     - ring enable, active high
   * - OUT
     - output
     - oscillator output

VCTRL drives the gate of the bias NMOS, whose drain feeds a diode-connected PMOS (net ``bp``). Every stage is a current-starved inverter: a PMOS source mirrored from ``bp``, the two switches, and an NMOS source whose gate is VCTRL. The loop is sky130_fd_sc_hd__nand2_1 (EN and stage 5), sky130_fd_sc_hd__inv_2, then stages 1 to 5. With EN low the NAND output is high and OUT rests high. Two inverters of sky130_fd_pr devices buffer stage 5 onto OUT. Bodies are tied inside the macro, so there are no VPB or VNB ports.

Device sizes are ``.param`` values at the top of the netlist, in um (the kit's models set ``scale=1u``).

.. list-table::
   :header-rows: 1

   * - Group
     - Device
     - W (um)
     - L (um)
   * - bias NMOS (``l_bias_n``)
     - nfet_01v8
     - 2
     - 0.3
   * - bias PMOS, diode connected
     - pfet_01v8
     - 4
     - 0.3
   * - stage NMOS source
     - nfet_01v8
     - 2
     - 0.3
   * - stage PMOS source
     - pfet_01v8
     - 4
     - 0.3
   * - stage NMOS switch
     - nfet_01v8
     - 0.8
     - 0.15
   * - stage PMOS switch
     - pfet_01v8
     - 1.6
     - 0.15
   * - first buffer
     - nfet_01v8, pfet_01v8
     - 0.65, 1.3
     - 0.15
   * - second buffer
     - nfet_01v8, pfet_01v8
     - 2, 4
     - 0.15

The sizes were chosen toward the reference README's figures at the datasheet load of 20 fF on OUT. The README does not give its own sizing, so its figures are compared and not gated.

Simulation
----------

Every datasheet figure comes from ngspice 45 through libngspice, driven over ctypes by ``urchin_ring/simulation/engine.py``. One worker process holds one libngspice instance and runs one circuit at a time in its own run folder, with one ngspice thread. Decks are jinja2 templates in ``decks/`` rendered under StrictUndefined. A deck loads only the continuous part of its process section of ``libs.tech/combined/sky130.lib.spice`` (the section's ``.param`` lines and its ``continuous/`` includes). The legacy discrete includes of the section hold RF, vpp, SONOS and SRAM devices that nothing here uses. With them an inv_2 circuit took 8.98 s to 12.87 s to load and run, against 0.38 s to 0.59 s without, and both gave the same delays (``reports/budget.md``, which names the command).

After every run the engine compares the temperature of each analysis and the dc value of the supply source ``vpwr`` with the corner, and fails on a mismatch. A run also fails on any ngspice error, a missing vector or a value that is not finite. Failed runs are never given a value. Results are cached in ``build/cache/results.sqlite`` under the SHA-256 of the deck, the digests of its included files, the ngspice version and the reduction, and every hit is compared with the job's temperature and supply as a new run would be.

Sweeps
------

``urchin datasheet`` sweeps VCTRL from 0.4 V to 1.6 V in 0.1 V steps at the nominal corner (tt, 27 C, VPWR 1.8 V) with 20 fF on OUT, and VPWR from 1.5 V to 2.0 V in 0.1 V steps at VCTRL 0.9 V. The same run simulates the twelve unseen points (0.45 V to 1.55 V) and the 24 quarter-step probes (0.425 V, 0.475 V and so on to 1.575 V) at the nominal corner, so that all 54 points share the workers. EN rises from 0 V to VPWR over 50 ps, starting at 20 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Method
   * - frequency
     - the mean of the last eight periods between rising crossings of OUT at VPWR/2
   * - bias current
     - drain current of the bias NMOS, averaged over the same whole periods
   * - supply current
     - current drawn from VPWR, averaged over the same whole periods
   * - power
     - supply current times VPWR

The window and step of every point come from a predicted period. One DC run of the bias branch (EN low) at each supply gives the bias current at every VCTRL, and the period of the reference point at 0.9 V and the nominal supply is measured first on the reference README's window and a 1 ps step. Every other period is predicted as the reference period scaled by VPWR over the bias current. A point's window is the README's window for the nearest VCTRL, lengthened to hold twenty predicted periods. Its maximum step is set by its half-decade band of predicted period, at a 250th of the shortest period of the band.

A point is settled when at least twelve periods follow the first, the mean of the last four periods differs from the mean of the four before them by less than 0.5%, and OUT swings over 90% of VPWR in the last eight periods. A point that is not settled is run again:

- with twice the window when it has too few periods, too little swing, or a drift between the two groups larger than the spread within either group,
- with half the step when the two groups differ by less than their own spread, because the spread then comes from time-step quantisation.

Each of these is done at most four times. A point that is still not settled fails with its last drift and spread, and the command exits non-zero.

Every band of every supply is proved at the coarsest step that any of its points used. The band's fastest and slowest points are each run at that step and at half of it, and the frequency of each must move by at most 0.2%. The slower point has more steps per period, but it can still be the more step-sensitive one. In the datasheet run at commit decf56e, band -14 passed at its fastest point (0.575 V moved 0.069% on halving 400 ps) and failed at its slowest (0.55 V moved 0.271%), and bands -12 to -14 (0.45 V to 0.575 V) ended at a quarter of the step that the proof at the fastest point alone had given them in ``urchin datasheet --jobs 2 --no-report`` at commit 7a390c1. Their figures moved by at most 0.48% (0.55 V). A proof run settles by the same rules as a point, and its window is doubled on drift up to four times, starting from the window its point settled in. Its own step is never halved, because that step is the one under proof. When either proof of a band moves more than 0.2%, its run at the coarsest step does not settle, or its half-step run scatters, the points at that step are run again at half of it and the band is proved again, at most four times. A proof run that crashes, or a half-step run that still drifts after four doublings, fails its band without a retry, and a band that is never proved fails its points.

Fit
---

Frequency against VCTRL is a monotone piecewise-cubic Hermite interpolant (PCHIP) of the natural log of frequency through the knots, and supply current is fitted the same way through the same knots. Kvco is the derivative of the fitted frequency. The knots are the 0.1 V grid. Every probe that misses the fit by more than half of a bound (2.5% in frequency, or the larger of 1% and 1 uA in current) becomes a knot, and the fit is repeated until no probe misses, at most once for each probe. Probes lie at quarter steps only, so a knot is never placed at an unseen point, where PCHIP would pass through the run by construction.

The fit is stored as ``models/vco_fit__CORNER.json``, with the knots and the log value and log slope of both figures at each knot. A reader evaluates the cubic Hermite form of the log between the two knots around its VCTRL and takes the exponential, so no interpolation library is needed. Only ``urchin datasheet --write-model`` writes this file. A reader refuses a model with a knot within 1 nV of an unseen point, or with a knot that is neither a sweep point nor a probe, so a model rebuilt with knots at the unseen points can't pass the proof by construction.

Proof at unseen points
----------------------

The fit is compared with the direct runs at the twelve unseen points 0.45 V to 1.55 V. Frequency must agree within 5%, and supply current within 2% of the run or 2 uA, whichever is larger. The fresh fit and the committed model are both compared, and a miss of either, a missing run or an unreadable model makes the command exit non-zero. The 2 uA floor governs wherever the run's supply current is below 100 uA, where 2% of it is less than 2 uA. At exactly 100 uA the two bounds are equal, and the report counts the point on the 2% side. The report gives the relative current error beside the gated figure and names the points at which the floor governs and those whose relative error exceeds 2%. In ``reports/datasheet_tt_027C_1v80.md`` (the run at commit decf56e) the floor governs at 0.45, 0.55, 0.65 and 0.75 V, and 0.55 V (+2.50%) and 0.75 V (-2.41%) pass only because of it.

``signoff`` makes the same comparison independently in the spec rows ``frequency_unseen`` and ``supply_current_unseen`` at 0.45 V, 0.85 V, 1.25 V and 1.55 V. Its bench ``holdout`` runs ``benches/vco.sp`` in ``signoff``'s own ngspice and its post script ``benches/holdout.py`` evaluates the committed model. The post script refuses a control voltage within 1 nV of a knot of that model. The spec row ``frequency_swept`` compares the datasheet's frequency at 0.4 V, 0.9 V and 1.6 V with a fresh run through the post script ``benches/swept.py``, which refuses a ``datasheet.json`` that records any failure or a peer comparison that did not pass, because ``urchin datasheet`` exits non-zero on such a run.

Planted fault
-------------

``tests/faults/bias_nmos_length.patch`` doubles the bias NMOS length ``l_bias_n`` from 0.3 um to 0.6 um. Its ``[[fault]]`` entry in ``signoff/vco.toml`` rewrites the flat netlist of the copy and no fit, so the committed model no longer describes the netlist, and the entry names ``spec:frequency_unseen`` as the item that must fail. ``tests/test_faults.py`` applies the patch to a copy of ``netlist/`` and runs the clean and the patched netlist at the same window and step.

.. list-table::
   :header-rows: 1

   * - VCTRL (V)
     - Frequency move, ``tests/test_faults.py``
     - ``holdout.freq_err_pct`` in the fault copy
   * - 0.45
     - +6.78%
     - 6.55%
   * - 0.85
     - -11.91%
     - 13.29%
   * - 1.25
     - -5.16%
     - 5.45%
   * - 1.55
     - not run
     - 3.17%

The test requires a move of more than 5% at each of its three points. The middle column is printed by ``.venv/bin/python -m pytest -s tests/test_faults.py`` at commit 1e33170. The right column is from ``signoff run signoff/vco.toml`` in the CI run at commit 91e117b, with the committed model rewritten at decf56e, where three of the four unseen points failed and the fault was caught.

Peer simulation
---------------

Frequency and supply current at VCTRL 0.5 V, 0.9 V and 1.5 V are simulated a second time through InSpice. The circuit is built with InSpice's own netlist classes from the same model files and flat netlist, and each point runs in a fresh spawned process through InSpice's ``NgSpiceShared`` binding on the same libngspice. Every point uses the window and maximum step that the engine's deck gave ngspice for its settled run, and its waveforms are measured by the engine's reduction. Each figure must agree with the engine's within 1%, or ``urchin datasheet`` exits non-zero. The committed report holds the table.

Second simulations
------------------

The figures that ``signoff`` does not simulate again are compared with a second simulation at VCTRL 0.9 V by ``tests/test_second.py``. The hand-written deck ``tests/cases/second/vco_0v9.sp`` runs in batch ngspice at the window and step of the engine's point and measures with its own ``meas`` commands over the same eight periods.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second simulation
     - Tolerance
   * - frequency, engine and committed model
     - TRIG and TARG over eight rising crossings of OUT
     - 0.01%
   * - bias current
     - average drain current of ``xbias_n``
     - 0.01%
   * - power
     - average of -v(vpwr) times i(vpwr)
     - 0.5%
   * - supply current
     - average of -i(vpwr)
     - 0.5%

The power and supply current tolerance is wider because ngspice's average starts and ends on its own time points, up to one step inside each crossing, where the supply current is several times its mean. Kvco at 0.9 V is compared with the slope between direct runs at 0.875 V and 0.925 V in ``tests/test_datasheet.py``, within 5%.

Linearity
---------

The report gives two figures over 0.4 V to 1.6 V, both from the 0.1 V sweep points. The first is the coefficient of determination (R squared) of the least-squares straight line of frequency against VCTRL. The second is the largest deviation of frequency from that line, as a share of the frequency span.

Output
------

``urchin datasheet`` writes ``build/datasheet/CORNER/datasheet.json``, the full report ``datasheet.md`` and its plots (frequency and Kvco, currents, frequency against VPWR, and histograms of the errors at the unseen points), and the short copy ``reports/datasheet_CORNER.md``. The run line of a report gives the command, the project commit, the ngspice version and a digest of the PDK files that were read.

Cell power
----------

The internal energy of an output edge is the charge drawn from VPWR over the edge's window times VPWR, less the leakage of the input state after the edge over the same window, less C VPWR² of the load where VPWR charges it, which is on the rising output edge only:

.. math::

   E = V_{PWR} \int_{window} i_{VPWR}\,dt \; - \; P_{leak} \, t_{window} \; - \; [\text{output rises}] \; C_{load} V_{PWR}^2

The window of an input edge runs from the start of its ramp to the start of the next input edge, or for the falling edge to a hundredth of the hold before the end of the transient. A window counts only when the output has settled within 1% of its rail by its end and its last tenth draws at most 0.2% of its charge, and otherwise the point runs again with a longer hold (``doc/cells.rst``). The well ties VPB draw from the same source as VPWR and are counted with it. Leakage is the VPWR current at DC times VPWR, from an operating point with gmin at 1e-18 S. Both are written in the units of the kit's header: internal power in its capacitive load unit times the voltage unit squared (pJ for the kit), leakage in ``leakage_power_unit`` (nW).
