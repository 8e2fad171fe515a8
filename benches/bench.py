import json
import math
import os
import re
from pathlib import Path


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or not value.strip():
        raise BenchError(f"SIGNOFF_{name} is not set, so the run's conditions are unknown")
    return value.strip()


def conditions():
    """Corner, VCTRL, VDD and temperature of the run."""
    return (setting("CORNER"), number(setting("VCTRL"), "SIGNOFF_VCTRL"), number(setting("VDD"), "SIGNOFF_VDD"),
            number(setting("TEMP"), "SIGNOFF_TEMP"))


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is {text!r}, not a finite number")
    return value


def stored_number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{what} is {value!r}, not a number")
    return number(value, what)


def positive(value, what):
    if value <= 0:
        raise BenchError(f"{what} is {value:g}, and it must be positive")
    return value


def run_figures(folder, *names):
    """Numbers printed by the deck as 'name = number', in the order asked for."""
    log = Path(folder) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read the deck's log {log}: {error.strerror}") from None
    pattern = re.compile(rf"^\s*({'|'.join(names)})\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
    found = {name.lower(): value for name, value in pattern.findall(text)}
    figures = []
    for name in names:
        if name not in found:
            raise BenchError(f"{log} has no line '{name} = number', so the deck did not measure it")
        figures.append(number(found[name], f"{name} in {log}"))
    return figures


def check_conditions(data, path, corner, vdd, temp, load):
    if data.get("corner") != corner:
        raise BenchError(f"{path} is for corner {data.get('corner')!r}, and this run is at {corner}")
    for key, wanted in (("vdd", vdd), ("temp", temp), ("load_f", load)):
        stated = stored_number(data.get(key), f"{key} in {path}")
        if not math.isclose(stated, wanted, rel_tol=1e-6):
            raise BenchError(f"{path} has {key} {stated:g}, and this run has {wanted:g}")


def read_json(path, missing):
    """The record in a JSON file, with missing as the advice when the file does not exist."""
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"{path} does not exist; {missing}") from None
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"{path} is not valid JSON: {error}") from None
