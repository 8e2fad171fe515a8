import json

import pytest

from urchin_ring.vco import report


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


def compared(vctrl, engine_hz, peer_hz, engine_a, peer_a, window=20e-9, step=4e-12, seconds=2.91):
    return {"vctrl": vctrl, "ok": True, "error": None, "frequency_engine_hz": engine_hz, "frequency_peer_hz": peer_hz,
            "frequency_difference_pct": (peer_hz - engine_hz) / engine_hz * 100, "current_engine_a": engine_a, "current_peer_a": peer_a,
            "current_difference_pct": (peer_a - engine_a) / engine_a * 100, "window_s": window, "max_step_s": step, "seconds": seconds}


def peer_block():
    points = [compared(0.5, 1.4798e6, 1.4785e6, 3.5874e-6, 3.5856e-6, 15.35e-6, 632.5e-12, 9.39),
              compared(0.9, 905.8e6, 905.8e6, 155.1e-6, 155.1e-6), compared(1.5, 1.817e9, 1.817e9, 415e-6, 415e-6, 10.84e-9, 0.4e-12, 12.85)]
    return {"frequency_limit_pct": 1.0, "current_limit_pct": 1.0, "points": points, "worst_frequency": points[0],
            "worst_current": points[0], "ok": True, "failures": [], "simulator": "ngspice-shared",
            "library": "/usr/local/lib/libngspice.so.0", "inspice": "1.6.3.3", "ngspice": "ngspice-45", "seconds": 25.15}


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
            "proofs": [{"band": -18, "vdd": 1.8, "vctrl": 0.9, "role": "fastest", "max_step_s": 4e-12, "ok": True, "retry": False,
                        "difference": 0.0001, "runs": 1, "seconds": 2.5, "window_doublings": 0},
                       {"band": -18, "vdd": 1.8, "vctrl": 0.8, "role": "slowest", "max_step_s": 4e-12, "ok": True, "retry": False,
                        "difference": 0.0004, "runs": 3, "seconds": 7.25, "window_doublings": 1},
                       {"band": -11, "vdd": 1.8, "vctrl": 0.4, "role": "only", "max_step_s": 1e-8, "ok": False, "retry": True,
                        "error": "halving the step moves frequency by 0.3%", "runs": 2, "seconds": 40.0, "window_doublings": 0}],
            "fit": {"knots_v": [0.4, 0.425, 0.9, 1.6], "probes": probes, "kvco": kvco},
            "holdout": holdout,
            "committed_model": {"path": "models/vco_fit__tt_027C_1v80.json", "written": False, "holdout": None, "error": None},
            "linearity": {"low_v": 0.4, "high_v": 1.6, "points": 13, "r_squared": 0.9123, "max_deviation_share": 0.1876,
                          "max_deviation_vctrl": 0.7, "slope_hz_per_v": 1.62e9, "intercept_hz": -5.1e8},
            "peer": peer_block(), "failures": ["frequency at 0.95 V is off by +6.25%, over 5%"]}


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
    assert ("The 2 uA floor governs below 100 uA, where 2% of the current is less than 2 uA, so the table gives the relative "
            "error beside the gated figure.") in text
    assert "The 2 uA floor governs at 0.45 V. No relative current error exceeds 2%." in text


def proof_text(points, committed=None):
    data = sample()
    data["holdout"]["points"] = points
    if committed is not None:
        data["committed_model"]["holdout"] = {"ok": True, "failures": [], "points": committed, "worst_frequency": None,
                                              "worst_current": None}
    return report.datasheet_markdown(data, full=False)


def floor_run():
    return [unseen(0.45, 420.8e3, 422.5e3, 3.316e-6, 3.316e-6 * 0.9908), unseen(0.55, 5e6, 5e6, 4.233e-6, 4.233e-6 * 1.0216),
            unseen(0.65, 47e6, 47e6, 10.49e-6, 10.49e-6 * 1.0088), unseen(0.75, 260e6, 256e6, 42.64e-6, 42.64e-6 * 0.9759),
            unseen(0.85, 678e6, 677e6, 112.7e-6, 112.7e-6 * 0.9968)]


def test_floor_names_every_point_it_governs_and_the_errors_it_passes():
    text = proof_text(floor_run())
    sentence = ("The 2 uA floor governs at 0.45, 0.55, 0.65 and 0.75 V. The relative current error exceeds 2% at "
                "0.55 V (+2.16%) and 0.75 V (-2.41%), which pass only because of the floor.")
    assert sentence in text
    assert text.index("| 0.85 |") < text.index(sentence) < text.index("The worst frequency error")


def test_floor_that_governs_nowhere_is_said():
    points = [unseen(0.85, 678e6, 677e6, 100.1e-6, 100.1e-6 * 1.019), unseen(0.95, 1.1e9, 1.1e9, 198e-6, 198e-6 * 0.99)]
    assert "The 2 uA floor governs at no point that was run. No relative current error exceeds 2%." in proof_text(points)


def test_error_past_the_share_without_the_floor_misses_its_bound():
    points = [unseen(0.45, 420e3, 420e3, 3.3e-6, 3.3e-6 * 1.05), unseen(0.95, 1.1e9, 1.1e9, 198e-6, 198e-6 * 0.975, ok=False)]
    assert ("The 2 uA floor governs at 0.45 V. The relative current error exceeds 2% at 0.45 V (+5.00%) and 0.95 V (-2.50%). "
            "The supply current at 0.45 V passes only because of the floor. The supply current at 0.95 V misses its bound.") in proof_text(points)


# the float quotient is the current whose 2% equals the floor exactly
@pytest.mark.parametrize("run_a, governs", [(99.9e-6, True), (100.1e-6, False), (100e-6, False),
                                            (report.CURRENT_FLOOR_A / report.CURRENT_SHARE, False)])
def test_floor_governs_below_100_ua_only(run_a, governs):
    text = proof_text([unseen(0.85, 678e6, 677e6, run_a, run_a * 1.01), unseen(1.55, 1.83e9, 1.83e9, 420.5e-6, 420.6e-6)])
    assert ("The 2 uA floor governs at 0.85 V." in text) == governs
    assert ("The 2 uA floor governs at no point that was run." in text) != governs


@pytest.mark.parametrize("share, listed", [(2.01, True), (-2.01, True), (1.99, False), (-1.99, False)])
def test_relative_error_past_2_percent_is_listed(share, listed):
    text = proof_text([unseen(0.75, 260e6, 256e6, 42.64e-6, 42.64e-6 * (1 + share / 100))])
    assert ("The 2 uA floor governs at 0.75 V. The relative current error exceeds 2% at 0.75 V "
            f"({share:+.2f}%), which passes only because of the floor." in text) == listed
    assert ("No relative current error exceeds 2%." in text) != listed


@pytest.mark.parametrize("share, printed", [(2.004, "+2.004%"), (-2.004, "-2.004%"), (2.0000004, "+2.0000004%"),
                                            (1.996, None), (-1.996, None)])
def test_error_just_past_2_percent_prints_its_excess(share, printed):
    text = proof_text([unseen(0.75, 260e6, 256e6, 42.64e-6, 42.64e-6 * (1 + share / 100))])
    if printed is None:
        assert "No relative current error exceeds 2%." in text and "exceeds 2% at" not in text
    else:
        assert (f"The relative current error exceeds 2% at 0.75 V ({printed}), which passes only because of the "
                "floor.") in text


def test_points_not_run_are_left_out_of_the_floor():
    points = floor_run()
    points[1] = {"vctrl": 0.55, "ok": False, "error": "not settled after 4 window doublings"}
    assert ("The 2 uA floor governs at 0.45, 0.65 and 0.75 V. The relative current error exceeds 2% at 0.75 V (-2.41%), "
            "which passes only because of the floor.") in proof_text(points)
    none_run = [{"vctrl": volts, "ok": False, "error": "no run"} for volts in (0.45, 0.55)]
    text = proof_text(none_run)
    assert "No unseen point was run, so no supply current was held to its bound." in text and "floor governs at" not in text


def test_committed_model_lists_its_errors_past_2_percent():
    text = proof_text(floor_run(), committed=floor_run()[:2])
    assert ("against the same runs. No frequency error was measured. No supply current error was measured. The relative "
            "current error exceeds 2% at 0.55 V (+2.16%), which passes only because of the floor.\n\nIts proof passed.") in text


def test_point_without_its_run_current_fails():
    points = floor_run()
    del points[2]["current_run_a"]
    with pytest.raises(KeyError):
        proof_text(points)


@pytest.mark.parametrize("full", [False, True])
def test_peer_simulation_gives_both_figures_and_the_verdict(full):
    text = report.datasheet_markdown(sample(), full=full)
    assert "\n## Peer simulation\n" in text and text.index("## Peer simulation") < text.index("## Reference figures")
    assert "at VCTRL 0.50, 0.90 and 1.50 V are simulated a second time" in text
    assert ("The runs used InSpice 1.6.3.3 with its ngspice-shared simulator (NgSpiceShared) on "
            "`/usr/local/lib/libngspice.so.0`, which reported ngspice-45.") in text
    assert ("| VCTRL (V) | Frequency, engine | Frequency, InSpice | Frequency difference | Supply current, engine | "
            "Supply current, InSpice | Current difference |") in text
    assert "| 0.50 | 1.48 MHz | 1.478 MHz | -0.088% | 3.587 uA | 3.586 uA | -0.050% |" in text
    assert "| 0.90 | 905.8 MHz | 905.8 MHz | +0.000% | 155.1 uA | 155.1 uA | +0.000% |" in text
    assert ("Each difference must stay within 1%. The largest frequency difference is -0.088% at 0.50 V. The largest supply "
            "current difference is -0.050% at 0.50 V.\n\nThe peer check passed.") in text
    assert ("| 1.50 | 10.84 ns | 400 fs | 12.8 |" in text and "took 25.1 s of worker time" in text) == full


def test_peer_failures_are_listed():
    data = sample()
    block = data["peer"]
    block["points"][1] = {"vctrl": 0.9, "ok": False, "error": "InSpice cannot be imported: ModuleNotFoundError"}
    block["points"][2] = compared(1.5, 1.817e9, 1.85e9, 415e-6, 415e-6)
    block |= {"ok": False, "frequency_limit_pct": 1.0, "current_limit_pct": 2.0, "worst_frequency": block["points"][2],
              "failures": ["0.900 V not compared: InSpice cannot be imported: ModuleNotFoundError",
                           "frequency at 1.500 V differs by +1.8162%, over 1%"]}
    text = report.datasheet_markdown(data, full=False)
    assert "| 0.90 | not compared |  |  |  |  |  |" in text
    assert "- 0.90 V was not compared: InSpice cannot be imported: ModuleNotFoundError" in text
    assert "The frequency difference must stay within 1% and the supply current difference within 2%." in text
    assert "The largest frequency difference is +1.816% at 1.50 V." in text
    assert ("The peer check failed:\n\n- 0.900 V not compared: InSpice cannot be imported: ModuleNotFoundError\n"
            "- frequency at 1.500 V differs by +1.8162%, over 1%") in text


def test_peer_without_inspice_names_no_version():
    data = sample()
    data["peer"] |= {"inspice": None, "ngspice": None, "points": [{"vctrl": 0.9, "ok": False, "error": "no InSpice result"}],
                     "worst_frequency": None, "worst_current": None, "ok": False, "failures": ["0.900 V not compared: no InSpice result"]}
    text = report.datasheet_markdown(data)
    assert "at VCTRL 0.90 V are simulated" in text and "InSpice could not be loaded, so no version of it is known." in text
    assert "No frequency difference was measured. No supply current difference was measured." in text


def test_missing_peer_gives_the_reason():
    data = sample()
    del data["peer"]
    text = report.datasheet_markdown(data, full=False)
    assert "## Peer simulation\n\nNo peer simulation was run. The run recorded these failures:" in text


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
    assert "| -18 | 1.80 | 0.80 | slowest | 4 ps | 3 | 1 | 0.0400% | within 0.2% |" in text
    assert "| -11 | 1.80 | 0.40 | only | 10 ns | 2 | 0 | not measured | halving the step moves frequency by 0.3% |" in text
    assert "The 3 proofs took 6 runs and 49.8 s of worker time" in text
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
