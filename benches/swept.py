import math
import sys
from pathlib import Path

from bench import BenchError, check_conditions, conditions, positive, read_json, run_figures, setting, stored_number

MATCH_VOLTS = 1e-6


def read_datasheet(path):
    datasheet = read_json(path, "run 'urchin datasheet' first")
    if not isinstance(datasheet, dict) or not isinstance(datasheet.get("points"), list):
        raise BenchError(f"{path} holds no list of points")
    return datasheet


def check_run(datasheet, path):
    failures = datasheet.get("failures")
    if not isinstance(failures, list):
        raise BenchError(f"{path} holds no list of failures, so the outcome of its run is unknown")
    if failures:
        raise BenchError(f"{path} records a failed run with {len(failures)} in failures, the first being {failures[0]!r}")
    peer = datasheet.get("peer")
    if not isinstance(peer, dict):
        raise BenchError(f"{path} holds no peer record, so the run was not compared with InSpice")
    if peer.get("ok") is not True:
        raise BenchError(f"{path} records a peer comparison with ok {peer.get('ok')!r}, and it must be true")


def swept_frequency(datasheet, path, vctrl):
    matched = []
    for point in datasheet["points"]:
        if not isinstance(point, dict):
            raise BenchError(f"{path} holds a point that is not a record: {point!r}")
        if point.get("ok") is True and math.isclose(stored_number(point.get("vctrl"), f"vctrl of a point in {path}"), vctrl, abs_tol=MATCH_VOLTS):
            matched.append(point)
    if not matched:
        raise BenchError(f"{path} has no ok point at VCTRL {vctrl:g} V")
    if len(matched) > 1:
        raise BenchError(f"{path} has {len(matched)} ok points at VCTRL {vctrl:g} V, and it must have one")
    what = f"frequency_hz at VCTRL {vctrl:g} V in {path}"
    return positive(stored_number(matched[0].get("frequency_hz"), what), what)


def main():
    try:
        corner, vctrl, vdd, temp = conditions()
        run_frequency, load = run_figures(setting("DIR"), "frequency_hz", "load_f")
        positive(run_frequency, "frequency_hz in the deck's log")
        path = Path("build/datasheet") / corner / "datasheet.json"
        datasheet = read_datasheet(path)
        check_conditions(datasheet, path, corner, vdd, temp, load)
        check_run(datasheet, path)
        swept = swept_frequency(datasheet, path, vctrl)
    except BenchError as error:
        print(f"swept: {error}", file=sys.stderr)
        return 1
    print(f"swept_frequency_hz = {swept:.7g}")
    print(f"freq_err_pct = {abs(swept - run_frequency) / run_frequency * 100:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
