import json

import pytest

from urchin_ring import report


def run(vctrl, frequency, bias, supply, vdd=1.8, band=-18, runs=1, peak=90.0):
    return {"vctrl": vctrl, "vdd": vdd, "ok": True, "error": None, "band": band, "predicted_period_s": 1 / frequency,
            "window_s": 20 / frequency, "max_step_s": 4e-12, "window_doublings": 0, "step_halvings": 0, "runs": runs,
            "seconds": 3.21, "peak_rss_mb": peak, "frequency_hz": frequency, "bias_current_a": bias,
            "supply_current_a": supply, "power_w": supply * vdd, "periods": 8, "drift": 0.001}


def failed(vctrl, error, vdd=1.8):
    return {"vctrl": vctrl, "vdd": vdd, "ok": False, "error": error, "band": -19, "predicted_period_s": 7e-10, "window_s": 2e-8,
            "max_step_s": 1.265e-12, "window_doublings": 4, "step_halvings": 0, "runs": 5, "seconds": 40.0, "peak_rss_mb": 91.0}


def unseen(vctrl, run_hz, fit_hz, run_a, fit_a, ok=True):
    error = fit_a - run_a
    bound = max(0.02 * run_a, 2e-6)
    return {"vctrl": vctrl, "ok": ok, "error": None, "frequency_run_hz": run_hz, "frequency_fit_hz": fit_hz,
            "frequency_error_pct": (fit_hz - run_hz) / run_hz * 100, "current_run_a": run_a, "current_fit_a": fit_a,
            "current_error_a": error, "current_error_pct": error / run_a * 100, "current_bound_a": bound,
            "current_error_ratio": abs(error) / bound}


def sample():
    record = {"commit": "0123456789ab", "command": "urchin datasheet", "ngspice": "ngspice-45", "pdk_digest": "feedface"}
    points = [run(0.4, 115.3e3, 5.855e-9, 3.164e-6, band=-11, peak=61.2), run(0.9, 905.8e6, 47.76e-6, 155.1e-6, peak=94.6),
              failed(1.2, "not settled after 4 window doublings"), run(1.6, 1.84e9, 204.6e-6, 425.3e-6, band=-20)]
    holdout_points = [unseen(0.45, 410e3, 418e3, 3.3e-6, 3.35e-6), unseen(0.95, 1.12e9, 1.19e9, 196e-6, 199e-6, ok=False)]
    holdout = {"ok": False, "failures": ["frequency at 0.95 V is off by +6.25%, over 5%"], "points": holdout_points,
               "worst_frequency": {"vctrl": 0.95, "frequency_error_pct": 6.25},
               "worst_current": {"vctrl": 0.45, "current_error_ratio": 0.025}}
    probes = [{"vctrl": 0.425, "frequency_run_hz": 230e3, "frequency_fit_hz": 245e3, "frequency_error_pct": 6.52,
               "current_run_a": 3.2e-6, "current_fit_a": 3.21e-6, "current_error_a": 1e-8, "current_limit_a": 1e-6, "knot": True,
               "round": 1},
              {"vctrl": 0.925, "frequency_run_hz": 1.01e9, "frequency_fit_hz": 1.0e9, "frequency_error_pct": -0.99,
               "current_run_a": 170e-6, "current_fit_a": 171e-6, "current_error_a": 1e-6, "current_limit_a": 1.7e-6, "knot": False,
               "round": 1}]
    kvco = [{"vctrl": volts, "frequency_hz": 1e9 * volts, "kvco_hz_per_v": 2.34e9, "supply_current_a": 200e-6 * volts}
            for volts in (0.4, 0.45, 0.9, 0.95, 1.6)]
    return {"corner": "tt_027C_1v80", "vdd": 1.8, "temp": 27.0, "process": "tt", "load_f": 2e-14, "run": record,
            "reference_period_s": 1.104e-9, "points": points,
            "unseen": [run(0.45, 410e3, 10e-9, 3.3e-6), run(0.95, 1.12e9, 60e-6, 196e-6)],
            "probes": [run(0.425, 230e3, 9e-9, 3.2e-6), run(0.925, 1.01e9, 55e-6, 170e-6)],
            "supply": [run(0.9, 802.1e6, 45.1e-6, 120.4e-6, vdd=1.5), failed(0.9, "swing under 90% of VPWR", vdd=1.6),
                       run(0.9, 905.8e6, 47.76e-6, 155.1e-6)],
            "proofs": [{"band": -18, "vdd": 1.8, "vctrl": 0.9, "max_step_s": 4e-12, "ok": True, "retry": False, "difference": 0.0001},
                       {"band": -11, "vdd": 1.8, "vctrl": 0.4, "max_step_s": 1e-8, "ok": False, "retry": True,
                        "error": "halving the step moves frequency by 0.3%"}],
            "fit": {"knots_v": [0.4, 0.425, 0.9, 1.6], "probes": probes, "kvco": kvco},
            "holdout": holdout,
            "committed_model": {"path": "models/vco_fit__tt_027C_1v80.json", "written": False, "holdout": None, "error": None},
            "linearity": {"low_v": 0.4, "high_v": 1.6, "points": 13, "r_squared": 0.9123, "max_deviation_share": 0.1876,
                          "max_deviation_vctrl": 0.7, "slope_hz_per_v": 1.62e9, "intercept_hz": -5.1e8},
            "failures": ["frequency at 0.95 V is off by +6.25%, over 5%"]}


def test_sweeps_name_the_run_and_carry_prefixes():
    text = report.datasheet_markdown(sample(), full=False)
    assert text.startswith("# urchin_vco datasheet at tt_027C_1v80\n")
    assert "VPWR 1.8 V, 27 C, process tt, 20 fF on OUT. Made by `urchin datasheet` at commit 0123456789ab" in text
    assert "| 0.90 | 905.8 MHz | 2.34 GHz/V | 47.76 uA | 155.1 uA | 279.2 uW |" in text
    assert "| 1.20 | failed |  |  |  |  |" in text
    assert "- 1.20 V failed: not settled after 4 window doublings" in text
    assert "| 1.50 | 802.1 MHz | 45.1 uA | 120.4 uA | 180.6 uW |" in text
    assert "- VPWR 1.60 V failed: swing under 90% of VPWR" in text


def test_fit_and_linearity_are_defined():
    text = report.datasheet_markdown(sample(), full=False)
    assert "Knots (V): 0.40, 0.425, 0.90, 1.60." in text
    assert "Knots from probes: 0.425 V (round 1)." in text
    assert "`models/vco_fit__tt_027C_1v80.json`, and this run did not write it." in text
    assert "coefficient of determination of the least-squares line of frequency against VCTRL over 0.40 V to 1.60 V | 0.9123 |" in text
    assert "as a share of the frequency span over 0.40 V to 1.60 V | 18.76% at 0.70 V |" in text
    assert "| Slope | slope of that line | 1.62 GHz/V |" in text


def test_proof_gives_every_unseen_point_and_the_verdict():
    text = report.datasheet_markdown(sample(), full=False)
    assert "| 0.45 | 410 kHz | 418 kHz | +1.95% | 3.3 uA | 3.35 uA | 50 nA | +1.52% | 0.025 | pass |" in text
    assert "| 0.95 | 1.12 GHz | 1.19 GHz | +6.25% |" in text and text.count("| fail |") == 1
    assert "The worst frequency error is +6.25% at 0.95 V, against a limit of 5%." in text
    assert "The worst supply current error is 0.025 of its bound at 0.45 V, against a limit of 1." in text
    assert "The proof failed:\n\n- frequency at 0.95 V is off by +6.25%, over 5%" in text
    assert "relative error is given beside the gated figure" in text


def test_reference_figures_are_compared_not_gated():
    text = report.datasheet_markdown(sample(), full=False)
    assert "compared, not gated" in text
    assert "| 937 MHz | VCTRL 0.9 V, pre-layout | 905.8 MHz | VCTRL 0.9 V, schematic | 0.967 |" in text
    assert "| 907 MHz | VCTRL 0.9 V, post-layout | 905.8 MHz | VCTRL 0.9 V, schematic | 0.999 |" in text
    assert "| 1.75 GHz | VCTRL 1.6 V, post-layout | 1.84 GHz | VCTRL 1.6 V, schematic | 1.051 |" in text
    assert "| 90.28% linearity | post-layout, figure not defined | R² 91.23% |" in text and "| +0.95 points |" in text
    assert "| 400 uW | 907 MHz, 50 ohm load | 279.2 uW | VCTRL 0.9 V, 20 fF load | 0.698 |" in text


def test_missing_parts_give_the_reason_and_no_figure():
    data = sample()
    data |= {"fit": None, "holdout": None, "linearity": None, "failures": ["point 1.20 V failed, so no fit was made"]}
    text = report.datasheet_markdown(data)
    for part in ("No fit was made", "No linearity figure was computed", "No proof was made at unseen points"):
        assert f"{part}. The run recorded these failures:\n\n- point 1.20 V failed, so no fit was made" in text
    assert "Kvco |" not in text and "GHz/V" not in text and "Knots" not in text
    assert "0.9123" not in text and "91.23" not in text and "18.76" not in text and "| R² |" not in text
    assert "| 90.28% linearity | post-layout, figure not defined | not computed |  |  |" in text
    assert "`errors.png` is not drawn because no proof was made at unseen points." in text


def test_full_report_adds_plots_probes_proofs_and_runs():
    text = report.datasheet_markdown(sample())
    for name in ("frequency.png", "currents.png", "supply.png", "errors.png"):
        assert f"]({name})" in text
    assert "| 0.425 | +6.52% | 10 nA | 1 uA | 1 | yes |" in text
    assert "| -11 | 1.80 | 0.40 | 10 ns | not measured | halving the step moves frequency by 0.3% |" in text
    assert "| supply | 0.90 | 1.60 | -19 | 20 ns | 1.265 ps |  | 5 | 40.0 | failed |" in text
    assert "| supply | 0.90 | 1.80 |" not in text and "over 10 simulated points." in text


def test_write_datasheet_writes_every_file(tmp_path):
    committed = tmp_path / "reports" / "datasheet_tt_027C_1v80.md"
    short = report.write_datasheet(sample(), tmp_path / "build", committed)
    assert committed.read_text() == short
    assert json.loads((tmp_path / "build" / "datasheet.json").read_text())["corner"] == "tt_027C_1v80"
    assert "![Frequency and Kvco against VCTRL](frequency.png)" in (tmp_path / "build" / "datasheet.md").read_text()
    for name in ("frequency.png", "currents.png", "supply.png", "errors.png"):
        assert (tmp_path / "build" / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("order", [1, -1])
def test_memory_comes_from_simulated_points_only(order):
    points = [failed(1.2, "not settled") | {"peak_rss_mb": 61.2}, run(0.9, 905.8e6, 47.76e-6, 155.1e-6, peak=94.6)][::order]
    assert "was 61 MB to 95 MB over 2 simulated points." in report.memory_line(points)
    points[0] |= {"runs": 0, "peak_rss_mb": 0.0}
    kept = "95 MB to 95 MB" if order == 1 else "61 MB to 61 MB"
    assert f"was {kept} over 1 simulated point." in report.memory_line(points)
    points[1] |= {"runs": 0, "peak_rss_mb": 0.0}
    assert "No point was simulated in this run" in report.memory_line(points)
