* urchin_vco frequency and supply current at one control voltage

* window per control band
* each band's window holds about 25 periods at its slowest end, and the first 30% is left for the bias
* mirror to settle, which takes about five periods at 0.4 V. A control voltage on a band edge (0.45 V,
* 0.85 V) takes the window of the band above it.
.param window={vctrl < 0.45 ? 250u : vctrl < 0.55 ? 70u : vctrl < 0.65 ? 6u : vctrl < 0.75 ? 600n : vctrl < 0.85 ? 100n : vctrl < 0.95 ? 40n : 25n}
.param settle={0.3 * window}
.param max_step={window / 20000}
.param load=20f
.param charge_cap={window * 1e-4}

vpwr vpwr 0 {vdd}
vctrl vctrl 0 {vctrl}
ven en 0 pwl(0 0 {window / 100} 0 {window / 100 + 100p} {vdd})
xdut vpwr 0 vctrl en out urchin_vco
cload out 0 {load}

* supply charge
* ngspice's .meas takes only numbers for from= and to=, so an avg between the two measured edges cannot
* be written. The charge drawn from vpwr is integrated on node charge instead and read at the same two
* edges. charge_cap follows the window to keep that node within a few volts.
fcharge charge 0 vpwr 1
ccharge charge 0 {charge_cap}
.ic v(charge)=0

.tran {max_step} {window} 0 {max_step}

* eight whole periods after start-up
.meas tran t_start when v(out)={vdd / 2} rise=2 td={settle}
.meas tran t_end when v(out)={vdd / 2} rise=10 td={settle}
.meas tran q_start find v(charge) when v(out)={vdd / 2} rise=2 td={settle}
.meas tran q_end find v(charge) when v(out)={vdd / 2} rise=10 td={settle}
.meas tran frequency_hz param='8 / (t_end - t_start)'
.meas tran idd_a param='charge_cap * (q_end - q_start) / (t_end - t_start)'
.meas tran load_f param='load'
.end
