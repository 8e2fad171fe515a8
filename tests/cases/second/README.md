# Second simulations

`vco_0v9.sp` is a testbench of `urchin_vco` at tt_027C_1v80 with VCTRL 0.9 V and 20 fF on OUT. It is its own deck, not one rendered from `decks/`, so that a fault in the templates cannot reach both sides. `tests/test_second.py` fills its fields, runs it in batch ngspice (`ngspice -b`) and compares its measures with the engine's settled point at the same control voltage and with the committed model `models/vco_fit__tt_027C_1v80.json`.

The device models are the continuous includes of the tt section of the kit's `sky130.lib.spice`, the same files that `kit.models("tt").lines()` gives the engine. The legacy discrete models of that section are left out because the macro uses none of them and they add several seconds to every run.

| Field | Filled with |
|---|---|
| `combined` | the kit's `libs.tech/combined` folder |
| `netlist` | the flat netlist written by `vco.flat_netlist` |
| `step`, `stop` | the maximum step and the window of the engine's settled point |
| `first`, `last` | the numbers of the rising crossings of OUT that bound the engine's last eight periods |

| Measure | Definition |
|---|---|
| `first_rise`, `last_rise` | times of those two rising crossings of OUT at VPWR/2 |
| `eight_periods` | time from the first to the last of them (TRIG and TARG) |
| `power` | average of -v(vpwr) times i(vpwr) between the two crossings |
| `supply` | average of i(vpwr) between the two crossings, negative because vpwr delivers current |
| `bias` | average drain current of the bias NMOS (`xbias_n`) between the two crossings |

The measures are `meas` commands in the control block, because the averages start and stop at crossing times found in the same run, and a netlist `.meas` line cannot take an earlier result as its window.

## Macro Liberty decks

`vco_enable_point.sp` and `vco_vctrl_ac.sp` check the figures of the macro Liberty at tt_027C_1v80 with VCTRL 0.9 V. `tests/test_second_macro.py` fills their fields and runs them in batch ngspice. Unlike `vco_0v9.sp`, they include the whole tt section of `sky130.lib.spice` by `.lib`, the kit's `sky130_fd_sc_hd.spice` and the source netlist `netlist/urchin_vco.spice`, so that neither the engine's list of model files nor its flat netlist is shared with the engine's run.

| Field | Filled with |
|---|---|
| `library` | the kit's `libs.tech/combined/sky130.lib.spice` |
| `cells` | the kit's `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` |
| `netlist` | `netlist/urchin_vco.spice` |
| `rise_at`, `rise_end` | start and end of the EN ramp, 0.122474 ns / 0.6 long because the kit's slews are 20% to 80% times |
| `load` | the OUT load, 0.00520193 pF |
| `step`, `stop` | the maximum step (0.5 ps) and the end of the transient |

`vco_enable_point.sp` raises EN once. OUT rests high while EN is low, so its first edge is a fall and its second a rise.

| Measure | Definition |
|---|---|
| `fall_delay` | EN rising through 0.9 V to the first falling crossing of OUT at 0.9 V |
| `fall_transition` | that fall from 1.44 V to 0.36 V |
| `rise_delay` | EN rising through 0.9 V to the first rising crossing of OUT at 0.9 V |
| `rise_transition` | that rise from 0.36 V to 1.44 V |

`vco_vctrl_ac.sp` holds EN low and VCTRL at 0.9 V with an AC magnitude of 1 V, and runs one AC point at 1 MHz. It echoes `vctrl_capacitance`, which is -Im(i(vctrl)) / (2 pi f) because ngspice gives the current into the positive node of the source.

## Verilog model deck

`vco_first_edges.sp` checks one row of the Verilog model's table, the first two OUT edges after EN rises at tt_027C_1v80 with VCTRL 1.6 V. `tests/test_second_verilog.py` fills its fields as for the macro Liberty decks (`library`, `cells` and `netlist`), runs it in batch ngspice and compares it with `verilog.first_edges` at the same setting, within 1%. The setting, the EN ramp and the load are written in the deck itself. EN rises from 100 ps to 150 ps, which is the datasheet's 50 ps ramp (a 0.03 ns slew from 20% to 80%), OUT carries 20 fF, and the transient runs to 2 ns with a maximum step of 0.5 ps.

| Measure | Definition |
|---|---|
| `first_edge` | EN rising through 0.9 V to the first falling crossing of OUT at 0.9 V |
| `second_edge` | EN rising through 0.9 V to the first rising crossing of OUT at 0.9 V |
