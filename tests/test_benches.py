import copy
import importlib
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TESTS = Path(__file__).resolve().parent
CORNER = "tt_027C_1v80"

SWEPT = ROOT / "benches" / "swept.py"
RUN_LOG = TESTS / "fixtures" / "swept" / "run_vctrl_0.9.txt"
RUN_FREQUENCY = 9.05921e8
CASE_LOG = RUN_LOG.read_text()
SWEPT_CASE = json.loads((TESTS / "cases" / "swept" / "datasheet.json").read_text())

HOLDOUT = ROOT / "benches" / "holdout.py"
HOLDOUT_LOG = (TESTS / "fixtures" / "holdout" / "run_vctrl_0.85.txt").read_text()
HOLDOUT_CASES = TESTS / "cases" / "holdout"
CASE_MODEL = json.loads((HOLDOUT_CASES / f"vco_fit__{CORNER}.json").read_text())
CASE_RUN_LOG = (HOLDOUT_CASES / "run_log.txt").read_text()


def run_script(script, root, log_text, vctrl):
    folder = root / "run"
    folder.mkdir(exist_ok=True)
    if log_text is not None:
        (folder / "run.log").write_text(log_text)
    environment = os.environ | {"SIGNOFF_CORNER": CORNER, "SIGNOFF_VCTRL": vctrl, "SIGNOFF_VDD": "1.8",
                                "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": str(folder)}
    # -S keeps site-packages out, as on the system python3 that signoff runs
    return subprocess.run([sys.executable, "-S", str(script)], cwd=root, env=environment, capture_output=True, text=True, timeout=60)


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(data if isinstance(data, str) else json.dumps(data))


def printed(done, name):
    assert done.returncode == 0, done.stderr
    found = re.findall(rf"^{name} = (\S+)$", done.stdout, re.MULTILINE)
    assert len(found) == 1, done.stdout
    return float(found[0])


def refused(done, message):
    assert done.returncode == 1, done.stdout + done.stderr
    assert message in done.stderr
    assert "freq_err_pct" not in done.stdout


# swept bench

def swept_datasheet(frequency, vctrl=0.9, ok=True, **changes):
    points = [{"vctrl": 0.8, "ok": True, "frequency_hz": 4.5e8},
              {"vctrl": vctrl, "ok": ok, "frequency_hz": frequency},
              {"vctrl": 1.0, "ok": True, "frequency_hz": 1.3e9}]
    return {"corner": CORNER, "vdd": 1.8, "temp": 27.0, "load_f": 2e-14, "points": points, "failures": [],
            "peer": {"ok": True, "failures": []}} | changes


def run_post(root, datasheet, log_text=CASE_LOG, vctrl="0.9"):
    if datasheet is not None:
        write_json(root / "build" / "datasheet" / CORNER / "datasheet.json", datasheet)
    return run_script(SWEPT, root, log_text, vctrl)


def printed_error(done):
    return printed(done, "freq_err_pct")


# error in both orders

def test_swept_above_the_run(tmp_path):
    assert printed_error(run_post(tmp_path, swept_datasheet(RUN_FREQUENCY * 1.03))) == pytest.approx(3.0, rel=1e-4)


def test_swept_below_the_run(tmp_path):
    assert printed_error(run_post(tmp_path, swept_datasheet(RUN_FREQUENCY * 0.97))) == pytest.approx(3.0, rel=1e-4)


def test_only_the_point_at_the_run_control_voltage_counts(tmp_path):
    assert printed_error(run_post(tmp_path, swept_datasheet(RUN_FREQUENCY, vctrl=0.9))) == pytest.approx(0.0, abs=1e-9)


# either side of the bound

def test_just_past_five_percent(tmp_path):
    error = printed_error(run_post(tmp_path, swept_datasheet(RUN_FREQUENCY * 1.0501)))
    assert 5.0 < error < 5.02


def test_just_inside_five_percent(tmp_path):
    error = printed_error(run_post(tmp_path, swept_datasheet(RUN_FREQUENCY * 0.9501)))
    assert 4.98 < error < 5.0


# inputs that must fail

def test_missing_datasheet_fails(tmp_path):
    done = run_post(tmp_path, None)
    assert done.returncode != 0
    assert "does not exist" in done.stderr
    assert "freq_err_pct" not in done.stdout


def test_old_sweep_file_is_not_read(tmp_path):
    write_json(tmp_path / "build" / "datasheet" / CORNER / "sweep.json", swept_datasheet(RUN_FREQUENCY))
    done = run_post(tmp_path, None)
    assert done.returncode != 0
    assert "datasheet.json does not exist" in done.stderr


def test_garbled_datasheet_fails(tmp_path):
    text = json.dumps(swept_datasheet(RUN_FREQUENCY))
    done = run_post(tmp_path, text[:len(text) // 2])
    assert done.returncode != 0
    assert "not valid JSON" in done.stderr


def test_datasheet_without_points_fails(tmp_path):
    done = run_post(tmp_path, {"corner": CORNER, "vdd": 1.8, "temp": 27.0, "load_f": 2e-14})
    assert done.returncode != 0
    assert "no list of points" in done.stderr


def test_failed_point_fails(tmp_path):
    done = run_post(tmp_path, swept_datasheet(RUN_FREQUENCY, ok=False))
    assert done.returncode != 0
    assert "no ok point at VCTRL 0.9 V" in done.stderr


def test_control_voltage_not_in_datasheet_fails(tmp_path):
    done = run_post(tmp_path, swept_datasheet(RUN_FREQUENCY), vctrl="0.85")
    assert done.returncode != 0
    assert "no ok point at VCTRL 0.85 V" in done.stderr


def test_point_without_frequency_fails(tmp_path):
    done = run_post(tmp_path, swept_datasheet(None))
    assert done.returncode != 0
    assert "frequency_hz at VCTRL 0.9 V" in done.stderr


def test_datasheet_at_another_supply_fails(tmp_path):
    done = run_post(tmp_path, swept_datasheet(RUN_FREQUENCY, vdd=1.5))
    assert done.returncode != 0
    assert "vdd 1.5" in done.stderr


def test_datasheet_with_another_load_fails(tmp_path):
    done = run_post(tmp_path, swept_datasheet(RUN_FREQUENCY, load_f=1e-14))
    assert done.returncode != 0
    assert "load_f" in done.stderr


def test_missing_deck_figure_fails(tmp_path):
    log_text = re.sub(r"(?m)^frequency_hz .*\n", "", CASE_LOG)
    done = run_post(tmp_path, swept_datasheet(RUN_FREQUENCY), log_text)
    assert done.returncode != 0
    assert "no line 'frequency_hz = number'" in done.stderr


def test_failed_deck_measure_fails(tmp_path):
    log_text = re.sub(r"(?m)^frequency_hz .*$", "frequency_hz        =  failed", CASE_LOG)
    done = run_post(tmp_path, swept_datasheet(RUN_FREQUENCY), log_text)
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_missing_deck_log_fails(tmp_path):
    done = run_post(tmp_path, swept_datasheet(RUN_FREQUENCY), None)
    assert done.returncode != 0
    assert "cannot read the deck's log" in done.stderr


# datasheet of a run that failed

def test_datasheet_of_a_failed_run_fails(tmp_path):
    refused(run_post(tmp_path, SWEPT_CASE), "records a failed run with 2 in failures")


def test_recorded_failure_with_a_passing_peer_fails(tmp_path):
    done = run_post(tmp_path, swept_datasheet(RUN_FREQUENCY, failures=["1.100 V at VPWR 1.8 V: no edges"]))
    refused(done, "records a failed run with 1 in failures, the first being '1.100 V at VPWR 1.8 V: no edges'")


@pytest.mark.parametrize("failures", [None, "[]", {}, 0])
def test_missing_or_garbled_failures_fail(tmp_path, failures):
    datasheet = swept_datasheet(RUN_FREQUENCY)
    if failures is None:
        del datasheet["failures"]
    else:
        datasheet["failures"] = failures
    refused(run_post(tmp_path, datasheet), "holds no list of failures")


@pytest.mark.parametrize("ok", [False, None, "true", 1])
def test_failed_peer_with_no_failures_fails(tmp_path, ok):
    done = run_post(tmp_path, swept_datasheet(RUN_FREQUENCY, peer={"ok": ok, "failures": []}))
    refused(done, f"peer comparison with ok {ok!r}")


@pytest.mark.parametrize("peer", ["missing", None, [True]])
def test_missing_peer_fails(tmp_path, peer):
    datasheet = swept_datasheet(RUN_FREQUENCY)
    if peer == "missing":
        del datasheet["peer"]
    else:
        datasheet["peer"] = peer
    refused(run_post(tmp_path, datasheet), "holds no peer record")


# holdout bench

def run_holdout(root, model=CASE_MODEL, log_text=CASE_RUN_LOG, vctrl="0.85"):
    if model is not None:
        write_json(root / "models" / f"vco_fit__{CORNER}.json", model)
    return run_script(HOLDOUT, root, log_text, vctrl)


def fitted(quantity, value, model=CASE_MODEL):
    """The model with quantity flat at value from the knot at 0.8 V to the knot at 1.0 V, so the fit at 0.85 V is value."""
    model = copy.deepcopy(model)
    for knot in (0.8, 1.0):
        index = model["vctrl_v"].index(knot)
        model[quantity]["log"][index] = math.log(value)
        model[quantity]["log_slope"][index] = 0.0
    return model


def with_current(log_text, amps):
    return re.sub(r"(?m)^idd_a .*$", f"idd_a               =  {amps:.5e}", log_text)


def pchip_model(vctrl):
    from scipy.interpolate import PchipInterpolator

    model = copy.deepcopy(CASE_MODEL)
    expected = {}
    for quantity in ("frequency_hz", "supply_current_a"):
        curve = PchipInterpolator(model["vctrl_v"], model[quantity]["log"])
        model[quantity]["log_slope"] = [float(slope) for slope in curve.derivative()(model["vctrl_v"])]
        expected[quantity] = math.exp(float(curve(vctrl)))
    return model, expected


# frequency either side of 5%, fit above and below the run (6e8 Hz in the case log)

@pytest.mark.parametrize("fit, error", [(6.3006e8, 5.01), (5.6994e8, 5.01), (6.2994e8, 4.99), (5.7006e8, 4.99)])
def test_frequency_error_at_the_bound(tmp_path, fit, error):
    done = run_holdout(tmp_path, fitted("frequency_hz", fit))
    assert printed(done, "fit_frequency_hz") == pytest.approx(fit, rel=1e-9)
    assert printed(done, "freq_err_pct") == pytest.approx(error, rel=1e-6)


# supply current either side of its bound, which is 2 uA at 3 uA and 2% (6 uA) at 300 uA

@pytest.mark.parametrize("run, fit, ratio", [
    (3e-6, 5.02e-6, 1.01), (3e-6, 0.98e-6, 1.01), (3e-6, 4.98e-6, 0.99), (3e-6, 1.02e-6, 0.99),
    (3e-4, 3.0606e-4, 1.01), (3e-4, 2.9394e-4, 1.01), (3e-4, 3.0594e-4, 0.99), (3e-4, 2.9406e-4, 0.99)])
def test_current_error_at_the_bound(tmp_path, run, fit, ratio):
    done = run_holdout(tmp_path, fitted("supply_current_a", fit), with_current(CASE_RUN_LOG, run))
    assert printed(done, "fit_idd_a") == pytest.approx(fit, rel=1e-9)
    assert printed(done, "idd_err_ratio") == pytest.approx(ratio, rel=1e-6)


def test_ngspice_log_is_read(tmp_path):
    # figures of the real log: 6.78704e8 Hz and 1.12654e-4 A, so the current bound is 2.25308 uA
    model = fitted("supply_current_a", 1.12654e-4 * 1.01, fitted("frequency_hz", 6.78704e8 * 1.03))
    done = run_holdout(tmp_path, model, HOLDOUT_LOG)
    assert printed(done, "freq_err_pct") == pytest.approx(3.0, rel=1e-6)
    assert printed(done, "idd_err_ratio") == pytest.approx(0.5, rel=1e-6)


# evaluator

def test_hermite_midpoint_by_hand(tmp_path):
    # at t = 0.5 the interpolant is the mean of the logs plus h/8 times the difference of the slopes
    done = run_holdout(tmp_path, vctrl="0.55")
    assert printed(done, "fit_frequency_hz") == pytest.approx(math.exp(15.41375), rel=1e-6)
    assert printed(done, "fit_idd_a") == pytest.approx(math.exp(-12.3325), rel=1e-6)


@pytest.fixture(scope="module")
def holdout_bench():
    sys.path.insert(0, str(HOLDOUT.parent))
    try:
        return importlib.import_module("holdout")
    finally:
        sys.path.remove(str(HOLDOUT.parent))


@pytest.mark.parametrize("vctrl", [0.4, 0.725, 1.6])
def test_knot_gives_its_stored_value(holdout_bench, vctrl):
    index = CASE_MODEL["vctrl_v"].index(vctrl)
    for quantity in ("frequency_hz", "supply_current_a"):
        curve = CASE_MODEL[quantity]
        value = holdout_bench.evaluate(CASE_MODEL["vctrl_v"], curve["log"], curve["log_slope"], vctrl, quantity)
        assert value == pytest.approx(math.exp(curve["log"][index]), rel=1e-12)


# control voltage at or near a knot

@pytest.mark.parametrize("vctrl", ["0.4", "0.725", "1.6", "0.8000000005", "0.7999999995"])
def test_control_voltage_at_a_knot_fails(tmp_path, vctrl):
    refused(run_holdout(tmp_path, vctrl=vctrl), "of the knot at")


@pytest.mark.parametrize("vctrl", ["0.800000002", "0.799999998"])
def test_control_voltage_just_off_a_knot_is_evaluated(tmp_path, vctrl):
    done = run_holdout(tmp_path, vctrl=vctrl)
    index = CASE_MODEL["vctrl_v"].index(0.8)
    assert printed(done, "fit_frequency_hz") == pytest.approx(math.exp(CASE_MODEL["frequency_hz"]["log"][index]), rel=1e-6)


def knots_at_unseen_points():
    """The case model resampled on the sweep and unseen points, as a fit that took the unseen runs for knots would be."""
    from scipy.interpolate import PchipInterpolator

    model = copy.deepcopy(CASE_MODEL)
    knots = [round(0.4 + 0.05 * index, 3) for index in range(25)]
    for quantity in ("frequency_hz", "supply_current_a"):
        logs = PchipInterpolator(model["vctrl_v"], model[quantity]["log"])(knots)
        slopes = PchipInterpolator(knots, logs).derivative()(knots)
        model[quantity] = {"log": [float(value) for value in logs], "log_slope": [float(value) for value in slopes]}
    model["vctrl_v"] = knots
    return model


@pytest.mark.parametrize("vctrl", ["0.45", "0.85", "1.55"])
def test_model_with_knots_at_unseen_points_fails(tmp_path, vctrl):
    model = knots_at_unseen_points()
    assert float(vctrl) in model["vctrl_v"] and 0.8 in model["vctrl_v"]
    refused(run_holdout(tmp_path, model, vctrl=vctrl), f"of the knot at {vctrl} V")
    assert printed(run_holdout(tmp_path, model, vctrl="0.875"), "fit_frequency_hz") > 0


@pytest.mark.parametrize("vctrl", [0.45, 0.68, 0.85, 1.25, 1.55, 1.57])
def test_evaluator_matches_scipy_pchip(tmp_path, vctrl):
    model, expected = pchip_model(vctrl)
    done = run_holdout(tmp_path, model, vctrl=str(vctrl))
    assert printed(done, "fit_frequency_hz") == pytest.approx(expected["frequency_hz"], rel=1e-6)
    assert printed(done, "fit_idd_a") == pytest.approx(expected["supply_current_a"], rel=1e-6)


# inputs that must fail

def garbled(change):
    model = copy.deepcopy(CASE_MODEL)
    change(model)
    return model


def test_missing_run_log_fails(tmp_path):
    refused(run_holdout(tmp_path, log_text=None), "cannot read the deck's log")


def test_run_log_without_current_fails(tmp_path):
    log_text = re.sub(r"(?m)^idd_a .*\n", "", HOLDOUT_LOG)
    refused(run_holdout(tmp_path, log_text=log_text), "no line 'idd_a = number'")


def test_failed_current_measure_fails(tmp_path):
    log_text = re.sub(r"(?m)^idd_a .*$", "idd_a               =   failed", HOLDOUT_LOG)
    refused(run_holdout(tmp_path, log_text=log_text), "not a number")


@pytest.mark.parametrize("name, value", [("frequency_hz", "0.00000e+00"), ("idd_a", "-1.12654e-04"), ("idd_a", "nan")])
def test_run_figure_that_is_not_positive_fails(tmp_path, name, value):
    log_text = re.sub(rf"(?m)^{name} .*$", f"{name} = {value}", HOLDOUT_LOG)
    refused(run_holdout(tmp_path, log_text=log_text), f"{name} in ")


def test_missing_model_fails(tmp_path):
    refused(run_holdout(tmp_path, None), "does not exist")


def test_model_that_is_not_json_fails(tmp_path):
    text = json.dumps(CASE_MODEL)
    refused(run_holdout(tmp_path, text[:len(text) // 2]), "not valid JSON")


@pytest.mark.parametrize("key", ["corner", "load_f", "form", "vctrl_v", "supply_current_a"])
def test_model_without_a_key_fails(tmp_path, key):
    refused(run_holdout(tmp_path, garbled(lambda model: model.pop(key))), f"has no key {key}")


def test_model_curve_without_slopes_fails(tmp_path):
    refused(run_holdout(tmp_path, garbled(lambda model: model["frequency_hz"].pop("log_slope"))), "log and log_slope")


@pytest.mark.parametrize("quantity, part", [("frequency_hz", "log_slope"), ("supply_current_a", "log")])
def test_model_with_unequal_lengths_fails(tmp_path, quantity, part):
    refused(run_holdout(tmp_path, garbled(lambda model: model[quantity][part].pop())), "has 8 knots")


@pytest.mark.parametrize("quantity, part", [("frequency_hz", "log"), ("supply_current_a", "log_slope")])
def test_model_with_nan_fails(tmp_path, quantity, part):
    model = garbled(lambda model: model[quantity][part].__setitem__(3, float("nan")))
    refused(run_holdout(tmp_path, model), "not a finite number")


def test_model_with_nan_knot_fails(tmp_path):
    model = garbled(lambda model: model["vctrl_v"].__setitem__(2, float("nan")))
    refused(run_holdout(tmp_path, model), "not a finite number")


def test_model_with_text_for_a_number_fails(tmp_path):
    refused(run_holdout(tmp_path, garbled(lambda model: model.update(vdd="1.8"))), "not a number")


def test_unsorted_knots_fail(tmp_path):
    model = garbled(lambda model: model["vctrl_v"].reverse())
    refused(run_holdout(tmp_path, model), "not strictly ascending")


def test_repeated_knot_fails(tmp_path):
    model = garbled(lambda model: model["vctrl_v"].__setitem__(3, 0.6))
    refused(run_holdout(tmp_path, model), "not strictly ascending")


@pytest.mark.parametrize("form", ["pchip", "cubic_log", None])
def test_model_of_another_form_fails(tmp_path, form):
    refused(run_holdout(tmp_path, garbled(lambda model: model.update(form=form))), "form")


@pytest.mark.parametrize("key, value, message", [
    ("corner", "ss_100C_1v60", "is for corner 'ss_100C_1v60'"), ("vdd", 1.5, "vdd 1.5"),
    ("temp", 85.0, "temp 85"), ("load_f", 1e-14, "load_f 1e-14")])
def test_model_for_other_conditions_fails(tmp_path, key, value, message):
    refused(run_holdout(tmp_path, garbled(lambda model: model.update({key: value}))), message)


@pytest.mark.parametrize("vctrl", ["0.39", "1.61", "1.7"])
def test_control_voltage_outside_the_knots_fails(tmp_path, vctrl):
    refused(run_holdout(tmp_path, vctrl=vctrl), "outside the model's knots")
