* urchin_vco VCTRL capacitance at tt_027C_1v80, 0.9 V with EN low: second simulation by AC analysis
* models are the whole tt section of sky130.lib.spice, the cells the kit's own SPICE, the macro its source netlist
* tests/test_second_macro.py fills the fields marked with a percent sign before the run
.lib "%{library}" tt
.include "%{cells}"
.include "%{netlist}"
.temp 27
.options num_threads=1

vpwr vpwr 0 1.8
vctrl vctrl 0 dc 0.9 ac 1
ven en 0 0
xdut vpwr 0 vctrl en out urchin_vco
cload out 0 20f

* i(vctrl) flows into the positive node of vctrl, so the pin draws its negative
.control
ac lin 1 1meg 1meg
let capacitance = -imag(i(vctrl)) / (2 * pi * 1e6)
echo "vctrl_capacitance $&capacitance"
.endc
.end
