import json
import math
import os
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(frequency_hz|load_f)\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
MATCH_VOLTS = 1e-6


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or not value.strip():
        raise BenchError(f"SIGNOFF_{name} is not set, so the run's conditions are unknown")
    return value.strip()


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is {text!r}, not a finite number")
    return value


def deck_figures(folder):
    log = Path(folder) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read the deck's log {log}: {error.strerror}") from None
    found = {name.lower(): value for name, value in FIGURE.findall(text)}
    if "frequency_hz" not in found:
        raise BenchError(f"{log} has no line 'frequency_hz = number', so the deck measured no frequency")
    frequency = number(found["frequency_hz"], f"frequency_hz in {log}")
    if frequency <= 0:
        raise BenchError(f"frequency_hz in {log} is {frequency:g}, and a frequency must be positive")
    if "load_f" not in found:
        raise BenchError(f"{log} has no line 'load_f = number', so the deck's load is unknown")
    return frequency, number(found["load_f"], f"load_f in {log}")


def read_sweep(path):
    try:
        sweep = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"{path} does not exist; run 'urchin datasheet' first") from None
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(sweep, dict) or not isinstance(sweep.get("points"), list):
        raise BenchError(f"{path} holds no list of points")
    return sweep


def check_conditions(sweep, path, corner, vdd, temp, load):
    if sweep.get("corner") != corner:
        raise BenchError(f"{path} is for corner {sweep.get('corner')!r}, and this run is at {corner}")
    for key, wanted in (("vdd", vdd), ("temp", temp), ("load_f", load)):
        stated = number(sweep.get(key), f"{key} in {path}")
        if not math.isclose(stated, wanted, rel_tol=1e-6):
            raise BenchError(f"{path} has {key} {stated:g}, and this run has {wanted:g}")


def swept_frequency(sweep, path, vctrl):
    matched = []
    for point in sweep["points"]:
        if not isinstance(point, dict):
            raise BenchError(f"{path} holds a point that is not a record: {point!r}")
        if point.get("ok") is True and math.isclose(number(point.get("vctrl"), f"vctrl of a point in {path}"), vctrl, abs_tol=MATCH_VOLTS):
            matched.append(point)
    if not matched:
        raise BenchError(f"{path} has no ok point at VCTRL {vctrl:g} V")
    if len(matched) > 1:
        raise BenchError(f"{path} has {len(matched)} ok points at VCTRL {vctrl:g} V, and it must have one")
    frequency = number(matched[0].get("frequency_hz"), f"frequency_hz at VCTRL {vctrl:g} V in {path}")
    if frequency <= 0:
        raise BenchError(f"frequency_hz at VCTRL {vctrl:g} V in {path} is {frequency:g}, and a frequency must be positive")
    return frequency


def main():
    try:
        corner = setting("CORNER")
        vctrl = number(setting("VCTRL"), "SIGNOFF_VCTRL")
        vdd = number(setting("VDD"), "SIGNOFF_VDD")
        temp = number(setting("TEMP"), "SIGNOFF_TEMP")
        run_frequency, load = deck_figures(setting("DIR"))
        path = Path("build/datasheet") / corner / "sweep.json"
        sweep = read_sweep(path)
        check_conditions(sweep, path, corner, vdd, temp, load)
        swept = swept_frequency(sweep, path, vctrl)
    except BenchError as error:
        print(f"swept: {error}", file=sys.stderr)
        return 1
    print(f"swept_frequency_hz = {swept:.7g}")
    print(f"freq_err_pct = {abs(swept - run_frequency) / run_frequency * 100:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
