import pytest

from urchin_ring import report


def sample():
    record = {"commit": "0123456789ab", "command": "urchin datasheet", "ngspice": "ngspice-45", "pdk_digest": "feedface"}
    settled = {"vctrl": 0.9, "ok": True, "error": None, "band": -18, "window_s": 22e-9, "max_step_s": 4e-13,
               "frequency_hz": 905.8e6, "bias_current_a": 47.76e-6, "supply_current_a": 155.1e-6, "power_w": 279.2e-6, "periods": 8,
               "runs": 1, "peak_rss_mb": 94.6}
    failed = {"vctrl": 0.4, "ok": False, "error": "not settled after 4 window doublings", "band": -11, "window_s": 1e-4,
              "max_step_s": 1e-8, "runs": 2, "peak_rss_mb": 61.2}
    proofs = [{"band": -18, "vctrl": 0.9, "max_step_s": 4e-13, "ok": True, "difference": 0.0001},
              {"band": -11, "vctrl": 0.4, "max_step_s": 1e-8, "ok": False, "error": "halving the step moves frequency by 0.3%"}]
    return {"corner": "tt_027C_1v80", "vdd": 1.8, "temp": 27.0, "process": "tt", "load_f": 2e-14, "run": record,
            "points": [failed, settled], "proofs": proofs}


def test_report_names_the_run_and_every_failure():
    text = report.sweep_markdown(sample())
    assert "`urchin datasheet` at commit 0123456789ab, with ngspice-45" in text
    assert "1 of 2 points settled." in text
    assert "- 0.40 V failed: not settled after 4 window doublings" in text
    assert "| -11 | 0.40 | 10 ns | not measured | halving the step moves frequency by 0.3% |" in text


def test_figures_carry_their_prefix():
    text = report.sweep_markdown(sample())
    assert "| 0.90 | 905.8 MHz | 47.76 uA | 155.1 uA | 279.2 uW | 8 | 22 ns | 400 fs | -18 |" in text


@pytest.mark.parametrize("order", [1, -1])
def test_memory_comes_from_simulated_points_only(order):
    data = sample()
    data["points"] = data["points"][::order]
    assert "was 61 MB to 95 MB over 2 simulated points." in report.sweep_markdown(data)
    data["points"][0] |= {"runs": 0, "peak_rss_mb": 0.0}
    kept = "95 MB to 95 MB" if order == 1 else "61 MB to 61 MB"
    assert f"was {kept} over 1 simulated point." in report.sweep_markdown(data)
    data["points"][1] |= {"runs": 0, "peak_rss_mb": 0.0}
    assert "No point was simulated in this run" in report.sweep_markdown(data)
