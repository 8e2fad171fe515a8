import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "swept.py"
RUN_LOG = Path(__file__).resolve().parent / "fixtures" / "swept" / "run_vctrl_0.9.txt"
CORNER = "tt_027C_1v80"
RUN_FREQUENCY = 9.05921e8
CASE_LOG = RUN_LOG.read_text()


def sweep(frequency, vctrl=0.9, ok=True, **changes):
    points = [{"vctrl": 0.8, "ok": True, "frequency_hz": 4.5e8},
              {"vctrl": vctrl, "ok": ok, "frequency_hz": frequency},
              {"vctrl": 1.0, "ok": True, "frequency_hz": 1.3e9}]
    return {"corner": CORNER, "vdd": 1.8, "temp": 27.0, "load_f": 2e-14, "points": points} | changes


def run_post(root, sweep_data, log_text=CASE_LOG, vctrl="0.9"):
    if sweep_data is not None:
        path = root / "build" / "datasheet" / CORNER / "sweep.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(sweep_data if isinstance(sweep_data, str) else json.dumps(sweep_data))
    folder = root / "run"
    folder.mkdir(exist_ok=True)
    if log_text is not None:
        (folder / "run.log").write_text(log_text)
    environment = os.environ | {"SIGNOFF_CORNER": CORNER, "SIGNOFF_VCTRL": vctrl, "SIGNOFF_VDD": "1.8",
                                "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(POST)], cwd=root, env=environment, capture_output=True, text=True, timeout=60)


def printed_error(done):
    assert done.returncode == 0, done.stderr
    found = re.findall(r"^freq_err_pct = (\S+)$", done.stdout, re.MULTILINE)
    assert len(found) == 1, done.stdout
    return float(found[0])


# error in both orders

def test_swept_above_the_run(tmp_path):
    assert printed_error(run_post(tmp_path, sweep(RUN_FREQUENCY * 1.03))) == pytest.approx(3.0, rel=1e-4)


def test_swept_below_the_run(tmp_path):
    assert printed_error(run_post(tmp_path, sweep(RUN_FREQUENCY * 0.97))) == pytest.approx(3.0, rel=1e-4)


def test_only_the_point_at_the_run_control_voltage_counts(tmp_path):
    assert printed_error(run_post(tmp_path, sweep(RUN_FREQUENCY, vctrl=0.9))) == pytest.approx(0.0, abs=1e-9)


# either side of the bound

def test_just_past_five_percent(tmp_path):
    error = printed_error(run_post(tmp_path, sweep(RUN_FREQUENCY * 1.0501)))
    assert 5.0 < error < 5.02


def test_just_inside_five_percent(tmp_path):
    error = printed_error(run_post(tmp_path, sweep(RUN_FREQUENCY * 0.9501)))
    assert 4.98 < error < 5.0


# inputs that must fail

def test_missing_sweep_fails(tmp_path):
    done = run_post(tmp_path, None)
    assert done.returncode != 0
    assert "does not exist" in done.stderr
    assert "freq_err_pct" not in done.stdout


def test_garbled_sweep_fails(tmp_path):
    text = json.dumps(sweep(RUN_FREQUENCY))
    done = run_post(tmp_path, text[:len(text) // 2])
    assert done.returncode != 0
    assert "not valid JSON" in done.stderr


def test_sweep_without_points_fails(tmp_path):
    done = run_post(tmp_path, {"corner": CORNER, "vdd": 1.8, "temp": 27.0, "load_f": 2e-14})
    assert done.returncode != 0
    assert "no list of points" in done.stderr


def test_failed_point_fails(tmp_path):
    done = run_post(tmp_path, sweep(RUN_FREQUENCY, ok=False))
    assert done.returncode != 0
    assert "no ok point at VCTRL 0.9 V" in done.stderr


def test_control_voltage_not_in_sweep_fails(tmp_path):
    done = run_post(tmp_path, sweep(RUN_FREQUENCY), vctrl="0.85")
    assert done.returncode != 0
    assert "no ok point at VCTRL 0.85 V" in done.stderr


def test_point_without_frequency_fails(tmp_path):
    done = run_post(tmp_path, sweep(None))
    assert done.returncode != 0
    assert "frequency_hz at VCTRL 0.9 V" in done.stderr


def test_sweep_at_another_supply_fails(tmp_path):
    done = run_post(tmp_path, sweep(RUN_FREQUENCY, vdd=1.5))
    assert done.returncode != 0
    assert "vdd 1.5" in done.stderr


def test_sweep_with_another_load_fails(tmp_path):
    done = run_post(tmp_path, sweep(RUN_FREQUENCY, load_f=1e-14))
    assert done.returncode != 0
    assert "load_f" in done.stderr


def test_missing_deck_figure_fails(tmp_path):
    log_text = re.sub(r"(?m)^frequency_hz .*\n", "", CASE_LOG)
    done = run_post(tmp_path, sweep(RUN_FREQUENCY), log_text)
    assert done.returncode != 0
    assert "no line 'frequency_hz = number'" in done.stderr


def test_failed_deck_measure_fails(tmp_path):
    log_text = re.sub(r"(?m)^frequency_hz .*$", "frequency_hz        =  failed", CASE_LOG)
    done = run_post(tmp_path, sweep(RUN_FREQUENCY), log_text)
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_missing_deck_log_fails(tmp_path):
    done = run_post(tmp_path, sweep(RUN_FREQUENCY), None)
    assert done.returncode != 0
    assert "cannot read the deck's log" in done.stderr
