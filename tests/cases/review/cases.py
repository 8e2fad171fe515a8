import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import scipy.optimize

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from urchin_ring import corners, kit  # noqa: E402

NETLIST = "../../../netlist/urchin_vco.spice"
INVERTER = "sky130_fd_sc_hd__inv_2"
BIAS_TEMPS = (-40.0, 27.0, 85.0)
BIAS_VCTRL = (0.4, 0.9)
SUPPLIES = (1.5, 1.8, 2.0)
NOMINAL_VDD = 1.8
NOMINAL_TEMP = 27.0
INVERTER_CORNERS = tuple(corners.Corner("tt", vdd, temp) for temp in BIAS_TEMPS for vdd in SUPPLIES)
FIGURES = ("fall_delay", "rise_delay", "fall_transition", "rise_transition")

# input slew (20% to 80%) and load of each inverter fixture
POINTS = ((50e-12, 5e-15), (500e-12, 5e-15), (50e-12, 50e-15), (500e-12, 50e-15))
RISE_AT = 0.5e-9
FALL_AT = 3.0e-9
STOP = 5.5e-9


def model_lines():
    return "\n".join(kit.models("tt").lines())


def bias_deck(temp):
    corner = corners.Corner("tt", NOMINAL_VDD, temp)
    step = BIAS_VCTRL[1] - BIAS_VCTRL[0]
    cells = "\n".join(kit.cell_subckt(f"sky130_fd_sc_hd__{name}") for name in ("nand2_1", "inv_2"))
    return f"""* urchin_vco bias NMOS current with EN low at {corner}
{model_lines()}
.include "{NETLIST}"
{cells}
.temp {temp:g}
.options num_threads=1

vpwr vpwr 0 {NOMINAL_VDD:g}
vctrl vctrl 0 {BIAS_VCTRL[0]:g}
ven en 0 0
xdut vpwr 0 vctrl en out urchin_vco
cload out 0 20f

.control
save v(vctrl) v(out) @m.xdut.xbias_n.msky130_fd_pr__nfet_01v8[id]
dc vctrl {BIAS_VCTRL[0]:g} {BIAS_VCTRL[1]:g} {step:g}
print v(vctrl) v(out) @m.xdut.xbias_n.msky130_fd_pr__nfet_01v8[id]
.endc
.end
"""


def inverter_deck(corner):
    vdd = corner.vdd
    lines = [f"* {INVERTER} A to Y delay and transition at {corner}", model_lines(), kit.cell_subckt(INVERTER),
             f".temp {corner.temp:g}", ".options num_threads=1", "", f"vpwr vpwr 0 {vdd:g}"]
    measures = []
    for index, (slew, load) in enumerate(POINTS):
        ramp = slew / 0.6
        lines += [f"va{index} a{index} 0 pwl(0 0 {RISE_AT:g} 0 {RISE_AT + ramp:g} {vdd:g} "
                  f"{FALL_AT:g} {vdd:g} {FALL_AT + ramp:g} 0)",
                  f"x{index} a{index} 0 0 vpwr vpwr y{index} {INVERTER}",
                  f"cload{index} y{index} 0 {load:g}"]
        half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
        measures += [
            f".meas tran fall_delay_{index} trig v(a{index}) val={half:g} rise=1 targ v(y{index}) val={half:g} fall=1",
            f".meas tran rise_delay_{index} trig v(a{index}) val={half:g} fall=1 targ v(y{index}) val={half:g} rise=1",
            f".meas tran fall_transition_{index} trig v(y{index}) val={high:g} fall=1 targ v(y{index}) val={low:g} fall=1",
            f".meas tran rise_transition_{index} trig v(y{index}) val={low:g} rise=1 targ v(y{index}) val={high:g} rise=1",
        ]
    lines += ["", *measures, "", ".control", "tran 1p {:g} 0 1p".format(STOP), ".endc", ".end", ""]
    return "\n".join(lines)


def run(deck):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                            capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise RuntimeError(f"ngspice failed on {deck.name}:\n{text[-2000:]}")
    return text


def check_temperature(text, temp, deck):
    used = re.findall(r"Doing analysis at TEMP = (\S+)", text)
    if not used or any(abs(float(value) - temp) > 1e-6 for value in used):
        raise RuntimeError(f"{deck.name}: ngspice analysed at {used}, not {temp:g} C")


def measures(text, deck):
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", text)}
    wanted = [f"{kind}_{index}" for index in range(len(POINTS)) for kind in FIGURES]
    missing = [name for name in wanted if name not in found or not math.isfinite(found[name]) or found[name] <= 0]
    if missing:
        raise RuntimeError(f"{deck.name}: no valid measure for {', '.join(missing)}")
    return found


def bias_currents(text, deck):
    number = r"([-+0-9.eE]+)"
    rows = re.findall(rf"(?m)^\s*\d+\s+{number}\s+{number}\s+{number}\s+{number}\s*$", text)
    if len(rows) != len(BIAS_VCTRL):
        raise RuntimeError(f"{deck.name}: expected {len(BIAS_VCTRL)} DC rows, found {len(rows)}")
    return {round(float(vctrl), 3): (float(out), float(current)) for _, vctrl, out, current in rows}


# fits of delay against supply and temperature
def linear_factor(volts, values, nominal):
    x = numpy.asarray(volts) - NOMINAL_VDD
    y = numpy.asarray(values) / nominal - 1
    return float(x @ y / (x @ x))


def linear_predict(factor, nominal, vdd):
    return nominal * (1 + factor * (vdd - NOMINAL_VDD))


def power_fit(volts, values):
    slope, intercept = numpy.polyfit(numpy.log(volts), numpy.log(values), 1)
    return float(slope), float(intercept)


def error_pct(predicted, measured):
    return 100 * (predicted / measured - 1)


def misses(predicted, measured):
    return abs(predicted - measured) > max(0.05 * measured, 2e-12)


# k_volt and k_temp as Liberty applies them, both about the nominal table
def liberty_fit(corner_list, values, nominal):
    def scale(factors, corner):
        return (1 + factors[0] * (corner.vdd - NOMINAL_VDD)) * (1 + factors[1] * (corner.temp - NOMINAL_TEMP))

    def residual(factors):
        return [nominal * scale(factors, corner) / value - 1 for corner, value in zip(corner_list, values)]

    factors = scipy.optimize.least_squares(residual, [0.0, 0.0]).x
    return lambda corner: nominal * scale(factors, corner)


def power_terms(corner):
    return [math.log(corner.vdd / NOMINAL_VDD), corner.temp - NOMINAL_TEMP]


def curved_terms(corner):
    volts, degrees = power_terms(corner)
    return [volts, volts * volts, degrees, volts * degrees]


def log_fit(terms):
    def fit(corner_list, values, nominal):
        design = numpy.array([terms(corner) for corner in corner_list])
        target = numpy.log(numpy.asarray(values) / nominal)
        coefficients = numpy.linalg.lstsq(design, target, rcond=None)[0]
        return lambda corner: nominal * math.exp(coefficients @ terms(corner))

    return fit


FORMS = {"linear": liberty_fit, "power": log_fit(power_terms), "curved": log_fit(curved_terms)}


def main():
    decks = {}
    for temp in BIAS_TEMPS:
        deck = HERE / f"vco_bias_{corners.Corner('tt', NOMINAL_VDD, temp).name}.sp"
        deck.write_text(bias_deck(temp))
        decks[deck] = ("bias", corners.Corner("tt", NOMINAL_VDD, temp))
    for corner in INVERTER_CORNERS:
        deck = HERE / f"inv_2_{corner.name}.sp"
        deck.write_text(inverter_deck(corner))
        decks[deck] = ("inverter", corner)

    with ThreadPoolExecutor(max_workers=2) as pool:
        outputs = dict(zip(decks, pool.map(run, decks)))
    for deck, (kind, corner) in decks.items():
        check_temperature(outputs[deck], corner.temp, deck)

    # case 3
    bias = {corner.temp: bias_currents(outputs[deck], deck) for deck, (kind, corner) in decks.items() if kind == "bias"}
    print("bias NMOS current with EN low, VPWR 1.8 V (decks vco_bias_*.sp)")
    print(f"{'temp C':>7} {'VCTRL V':>8} {'I bias A':>11} {'OUT V':>7} {'I(27 C)/I':>10}")
    for temp in BIAS_TEMPS:
        for vctrl in BIAS_VCTRL:
            out, current = bias[temp][vctrl]
            print(f"{temp:7g} {vctrl:8.2f} {current:11.4e} {out:7.3f} {bias[NOMINAL_TEMP][vctrl][1] / current:10.3f}")

    # case 5, supply alone at 27 c
    results = {corner: measures(outputs[deck], deck) for deck, (kind, corner) in decks.items() if kind == "inverter"}
    at = {vdd: results[corners.Corner("tt", vdd, NOMINAL_TEMP)] for vdd in SUPPLIES}
    print()
    print("inv_2 A to Y at 27 C (decks inv_2_tt_027C_*.sp), relative to 1.8 V; errors in % and ps")
    print(f"{'figure':<16} {'slew':>4} {'load':>4} {'1.5 V':>7} {'1.8 V':>7} {'2.0 V':>7} | "
          f"{'k 2pt':>6} {'err 2.0':>13} | {'k 3pt':>6} {'res 1.5':>13} {'res 2.0':>13} | "
          f"{'n 2pt':>6} {'err 2.0':>6} | {'n 3pt':>6} {'res 1.5':>7} {'res 2.0':>7}")
    for index, (slew, load) in enumerate(POINTS):
        for kind in FIGURES:
            values = [at[vdd][f"{kind}_{index}"] for vdd in SUPPLIES]
            nominal = values[1]
            two = linear_factor(SUPPLIES[:2], values[:2], nominal)
            three = linear_factor(SUPPLIES, values, nominal)
            slope2, intercept2 = power_fit(SUPPLIES[:2], values[:2])
            slope3, intercept3 = power_fit(SUPPLIES, values)

            def pair(predicted, measured):
                return f"{error_pct(predicted, measured):6.2f} {(predicted - measured) * 1e12:6.2f}"

            print(f"{kind:<16} {slew * 1e12:4.0f} {load * 1e15:4.0f} "
                  f"{values[0] * 1e12:7.2f} {values[1] * 1e12:7.2f} {values[2] * 1e12:7.2f} | "
                  f"{two:6.3f} {pair(linear_predict(two, nominal, 2.0), values[2])} | "
                  f"{three:6.3f} {pair(linear_predict(three, nominal, 1.5), values[0])} "
                  f"{pair(linear_predict(three, nominal, 2.0), values[2])} | "
                  f"{slope2:6.3f} {error_pct(math.exp(intercept2) * 2.0 ** slope2, values[2]):6.2f} | "
                  f"{slope3:6.3f} {error_pct(math.exp(intercept3) * 1.5 ** slope3, values[0]):7.2f} "
                  f"{error_pct(math.exp(intercept3) * 2.0 ** slope3, values[2]):7.2f}")

    # case 5, the plan's corner split
    fitted = [corner for corner in INVERTER_CORNERS if corner.vdd != NOMINAL_VDD and corner.temp != NOMINAL_TEMP]
    checked = [corner for corner in INVERTER_CORNERS if (corner.vdd == NOMINAL_VDD) != (corner.temp == NOMINAL_TEMP)]
    nominal_corner = corners.Corner("tt", NOMINAL_VDD, NOMINAL_TEMP)
    print()
    print("fitted on " + " ".join(corner.name for corner in fitted) + " about " + nominal_corner.name
          + ", checked at " + " ".join(corner.name for corner in checked))
    print("worst error over the checked corners in % and ps, and the count of corners that miss 5% or 2 ps")
    print(f"{'figure':<16} {'slew':>4} {'load':>4} |" + "".join(f" {name:>34} |" for name in FORMS))
    missed = dict.fromkeys(FORMS, 0)
    for index, (slew, load) in enumerate(POINTS):
        for kind in FIGURES:
            name = f"{kind}_{index}"
            nominal = results[nominal_corner][name]
            line = f"{kind:<16} {slew * 1e12:4.0f} {load * 1e15:4.0f} |"
            for form, fit in FORMS.items():
                model = fit(fitted, [results[corner][name] for corner in fitted], nominal)
                errors = [(model(corner), results[corner][name], corner) for corner in checked]
                predicted, measured, where = max(errors, key=lambda item: abs(item[0] / item[1] - 1))
                count = sum(misses(predicted, measured) for predicted, measured, _ in errors)
                missed[form] += count > 0
                line += (f" {error_pct(predicted, measured):7.2f} {(predicted - measured) * 1e12:7.2f} "
                         f"{where.name:>13} {count:3d} |")
            print(line)
    print("entries that miss: " + ", ".join(f"{form} {count} of {len(POINTS) * len(FIGURES)}" for form, count in missed.items()))


if __name__ == "__main__":
    main()
