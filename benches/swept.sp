* urchin_vco frequency at one control voltage, against the swept datasheet

* window per control band
* each band's window holds about 25 periods at its slowest end, and the first 30% is left for the bias
* mirror to settle, which takes about five periods at 0.4 V
.param window={vctrl < 0.45 ? 250u : vctrl < 0.55 ? 70u : vctrl < 0.65 ? 6u : vctrl < 0.75 ? 600n : vctrl < 0.85 ? 100n : vctrl < 0.95 ? 40n : 25n}
.param settle={0.3 * window}
.param max_step={window / 20000}
.param load=20f

vpwr vpwr 0 {vdd}
vctrl vctrl 0 {vctrl}
ven en 0 pwl(0 0 {window / 100} 0 {window / 100 + 100p} {vdd})
xdut vpwr 0 vctrl en out urchin_vco
cload out 0 {load}

.tran {max_step} {window} 0 {max_step}

* eight whole periods after start-up
.meas tran t_start when v(out)={vdd / 2} rise=2 td={settle}
.meas tran t_end when v(out)={vdd / 2} rise=10 td={settle}
.meas tran frequency_hz param='8 / (t_end - t_start)'
.meas tran load_f param='load'
.end
