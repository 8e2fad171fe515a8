* urchin_vco first OUT edges after EN at tt_027C_1v80, VCTRL 1.6 V: second simulation of one row of the Verilog model's table
* models are the whole tt section of sky130.lib.spice, the cells the kit's own SPICE, the macro its source netlist
* tests/test_second_verilog.py fills the fields marked with a percent sign before the run
.lib "%{library}" tt
.include "%{cells}"
.include "%{netlist}"
.temp 27
.options num_threads=1

vpwr vpwr 0 1.8
vctrl vctrl 0 1.6
ven en 0 pwl(0 0 100p 0 150p 1.8)
xdut vpwr 0 vctrl en out urchin_vco
cload out 0 20f

.tran 0.5p 3n 0 0.5p

* OUT rests high while EN is low, so the first OUT edge after EN rises is a fall and the second a rise
.meas tran first_edge trig v(en) val=0.9 rise=1 targ v(out) val=0.9 fall=1
.meas tran second_edge trig v(en) val=0.9 rise=1 targ v(out) val=0.9 rise=1
.meas tran eighth_edge trig v(en) val=0.9 rise=1 targ v(out) val=0.9 rise=4
.end
