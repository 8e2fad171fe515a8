* urchin_vco EN to OUT at tt_027C_1v80, VCTRL 0.9 V: second simulation of one point of the macro grid
* models are the whole tt section of sky130.lib.spice, the cells the kit's own SPICE, the macro its source netlist
* tests/test_second_macro.py fills the fields marked with a percent sign before the run
.lib "%{library}" tt
.include "%{cells}"
.include "%{netlist}"
.temp 27
.options num_threads=1

vpwr vpwr 0 1.8
vctrl vctrl 0 0.9
ven en 0 pwl(0 0 %{rise_at} 0 %{rise_end} 1.8)
xdut vpwr 0 vctrl en out urchin_vco
cload out 0 %{load}

.tran %{step} %{stop} 0 %{step}

* OUT rests high while EN is low, so the first OUT edge after EN rises is a fall
.meas tran fall_delay trig v(en) val=0.9 rise=1 targ v(out) val=0.9 fall=1
.meas tran fall_transition trig v(out) val=1.44 fall=1 targ v(out) val=0.36 fall=1
.meas tran rise_delay trig v(en) val=0.9 rise=1 targ v(out) val=0.9 rise=1
.meas tran rise_transition trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1
.end
