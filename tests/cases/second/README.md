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
