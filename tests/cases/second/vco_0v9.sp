* urchin_vco at tt_027C_1v80, VCTRL 0.9 V, 20 fF on OUT: second simulation of the datasheet figures
* models are the continuous includes of the tt section of sky130.lib.spice, the lines kit.models("tt").lines() gives the engine
* tests/test_second.py fills the fields marked with a percent sign before the run
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "%{combined}/continuous/parameters_fet_tt.spice"
.include "%{combined}/continuous/parameters_res_nom.spice"
.include "%{combined}/continuous/parameters_cap_nom.spice"
.include "%{combined}/continuous/models_global.spice"
.include "%{combined}/continuous/models_fet.spice"
.include "%{combined}/continuous/models_bjt.spice"
.include "%{combined}/continuous/models_diodes.spice"
.include "%{combined}/continuous/models_resistors.spice"
.include "%{combined}/continuous/models_capacitors.spice"
.include "%{netlist}"
.temp 27
.options num_threads=1

vpwr vpwr 0 1.8
vctrl vctrl 0 0.9
ven en 0 pwl(0 0 20p 0 70p 1.8)
xdut vpwr 0 vctrl en out urchin_vco
cload out 0 20f

.control
save time v(out) v(vpwr) i(vpwr) @m.xdut.xbias_n.msky130_fd_pr__nfet_01v8[id]
tran %{step} %{stop} 0 %{step}

* eight periods between rising crossings of OUT at VPWR/2
meas tran first_rise when v(out)=0.9 rise=%{first}
meas tran last_rise when v(out)=0.9 rise=%{last}
meas tran eight_periods trig v(out) val=0.9 rise=%{first} targ v(out) val=0.9 rise=%{last}

* averages over the same periods
* ngspice gives the current into the + node of vpwr, so the power it delivers is -v*i
let delivered = -v(vpwr) * i(vpwr)
meas tran power avg delivered from=$&first_rise to=$&last_rise
meas tran supply avg i(vpwr) from=$&first_rise to=$&last_rise
meas tran bias avg @m.xdut.xbias_n.msky130_fd_pr__nfet_01v8[id] from=$&first_rise to=$&last_rise
.endc
.end
