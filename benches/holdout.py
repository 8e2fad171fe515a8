import bisect
import math
import sys
from pathlib import Path

from bench import BenchError, check_conditions, conditions, positive, read_json, run_figures, setting, stored_number

FORM = "pchip_log"
KEYS = ("corner", "vdd", "temp", "load_f", "form", "vctrl_v", "frequency_hz", "supply_current_a")
CURRENT_SHARE = 0.02
CURRENT_FLOOR_A = 2e-6

# the fit returns its own stored run at a knot, so an error there proves nothing
KNOT_CLEARANCE_V = 1e-9


def numbers(values, what):
    if not isinstance(values, list):
        raise BenchError(f"{what} is not a list")
    return [stored_number(value, f"an entry of {what}") for value in values]


def read_model(path):
    model = read_json(path, "the committed model is written by 'urchin datasheet --write-model'")
    if not isinstance(model, dict):
        raise BenchError(f"{path} holds no model record")
    missing = [key for key in KEYS if key not in model]
    if missing:
        raise BenchError(f"{path} has no key {', '.join(missing)}")
    if model["form"] != FORM:
        raise BenchError(f"{path} has form {model['form']!r}, and only {FORM} is evaluated here")

    knots = numbers(model["vctrl_v"], f"vctrl_v in {path}")
    if len(knots) < 2:
        raise BenchError(f"{path} has {len(knots)} knots, and an interpolant needs two")
    if any(upper <= lower for lower, upper in zip(knots, knots[1:])):
        raise BenchError(f"vctrl_v in {path} is not strictly ascending")

    curves = {}
    for quantity in ("frequency_hz", "supply_current_a"):
        curve = model[quantity]
        if not isinstance(curve, dict) or "log" not in curve or "log_slope" not in curve:
            raise BenchError(f"{quantity} in {path} must hold the lists log and log_slope")
        logs = numbers(curve["log"], f"{quantity}.log in {path}")
        slopes = numbers(curve["log_slope"], f"{quantity}.log_slope in {path}")
        if len(logs) != len(knots) or len(slopes) != len(knots):
            raise BenchError(f"{path} has {len(knots)} knots, and {quantity} has {len(logs)} logs and {len(slopes)} slopes")
        curves[quantity] = (logs, slopes)
    return model, knots, curves


def check_off_knots(knots, vctrl, path):
    near = [knot for knot in knots if abs(knot - vctrl) <= KNOT_CLEARANCE_V]
    if near:
        raise BenchError(f"VCTRL {vctrl:.10g} V is within {KNOT_CLEARANCE_V * 1e9:g} nV of the knot at {near[0]:.10g} V in {path}, "
                         "where the fit returns its own stored run")


def evaluate(knots, logs, slopes, vctrl, what):
    if not knots[0] <= vctrl <= knots[-1]:
        raise BenchError(f"VCTRL {vctrl:g} V is outside the model's knots, {knots[0]:g} V to {knots[-1]:g} V")
    index = min(bisect.bisect_right(knots, vctrl) - 1, len(knots) - 2)
    if vctrl == knots[index]:
        value = logs[index]
    else:
        step = knots[index + 1] - knots[index]
        t = (vctrl - knots[index]) / step
        value = ((2 * t**3 - 3 * t**2 + 1) * logs[index] + (t**3 - 2 * t**2 + t) * step * slopes[index]
                 + (-2 * t**3 + 3 * t**2) * logs[index + 1] + (t**3 - t**2) * step * slopes[index + 1])
    try:
        return math.exp(value)
    except OverflowError:
        raise BenchError(f"the model's {what} at VCTRL {vctrl:g} V overflows, so its logs or slopes are wrong") from None


def main():
    try:
        corner, vctrl, vdd, temp = conditions()
        run_frequency, run_current, load = run_figures(setting("DIR"), "frequency_hz", "idd_a", "load_f")
        positive(run_frequency, "frequency_hz in the deck's log")
        positive(run_current, "idd_a in the deck's log")
        path = Path("models") / f"vco_fit__{corner}.json"
        model, knots, curves = read_model(path)
        check_conditions(model, path, corner, vdd, temp, load)
        check_off_knots(knots, vctrl, path)
        fit_frequency = evaluate(knots, *curves["frequency_hz"], vctrl, "frequency")
        fit_current = evaluate(knots, *curves["supply_current_a"], vctrl, "supply current")
    except BenchError as error:
        print(f"holdout: {error}", file=sys.stderr)
        return 1
    bound = max(CURRENT_SHARE * run_current, CURRENT_FLOOR_A)
    print(f"fit_frequency_hz = {fit_frequency:.10g}")
    print(f"fit_idd_a = {fit_current:.10g}")
    print(f"freq_err_pct = {abs(fit_frequency - run_frequency) / run_frequency * 100:.9g}")
    print(f"idd_err_ratio = {abs(fit_current - run_current) / bound:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
