import json
import math

import pytest
from scipy.interpolate import PchipInterpolator

from urchin_ring.vco import fit

EVERY_POINT = sorted(fit.GRID + fit.PROBES + fit.UNSEEN)
META = {"corner": "tt_027C_1v80", "vdd": 1.8, "temp": 27.0, "load_f": 2e-14, "run": {"command": "test"}}


def knee_frequency(vctrl):
    return 2e9 / (1 + math.exp(-(vctrl - 0.8) / 0.04))


def knee_current(vctrl):
    return 3e-6 + 3e-4 / (1 + math.exp(-(vctrl - 0.9) / 0.05))


def sweep(frequency=knee_frequency, current=knee_current, volts=EVERY_POINT):
    return {vctrl: {"frequency_hz": frequency(vctrl), "supply_current_a": current(vctrl)} for vctrl in volts}


def flat(frequency, current, probe=None):
    """Two knots at 0.5 V and 1.5 V with equal values, so the fit at 1.0 V is exactly exp of the stored log."""
    measured = {0.5: {"frequency_hz": frequency, "supply_current_a": current}, 1.5: {"frequency_hz": frequency, "supply_current_a": current}}
    if probe:
        measured[1.0] = {"frequency_hz": probe[0], "supply_current_a": probe[1]}
    return measured


@pytest.fixture(scope="module")
def refined():
    return fit.refine(sweep())


# constants and knots

def test_constants_are_the_rounded_steps():
    assert fit.GRID[:3] == (0.4, 0.5, 0.6) and fit.GRID[-1] == 1.6 and len(fit.GRID) == 13
    assert fit.PROBES[:3] == (0.425, 0.475, 0.525) and fit.PROBES[-1] == 1.575 and len(fit.PROBES) == 24
    assert fit.UNSEEN[:3] == (0.45, 0.55, 0.65) and fit.UNSEEN[-1] == 1.55 and len(fit.UNSEEN) == 12


def test_refined_knots_never_fall_on_unseen_points(refined):
    model, records = refined
    added = [record["vctrl"] for record in records if record["knot"]]
    assert added and set(added) <= set(model.knots)
    assert not set(model.knots) & set(fit.UNSEEN)
    with pytest.raises(fit.FitError, match="0.45 V"):
        fit.fit(sweep(), fit.GRID + (0.45,))
    with pytest.raises(fit.FitError, match="unseen"):
        fit.refine(sweep(), grid=fit.GRID + (1.55,))


@pytest.mark.parametrize("damage", [lambda entry: entry.pop("frequency_hz"), lambda entry: entry.update(supply_current_a=0.0),
                                    lambda entry: entry.update(frequency_hz=math.nan), lambda entry: entry.update(frequency_hz="1e9")])
@pytest.mark.parametrize("vctrl", [0.9, 0.925])
def test_a_bad_grid_or_probe_run_stops_the_refinement(damage, vctrl):
    measured = sweep()
    damage(measured[vctrl])
    with pytest.raises(fit.FitError, match=f"{vctrl:g} V"):
        fit.refine(measured)


def test_a_probe_on_the_grid_is_a_knot_from_the_start():
    model, records = fit.refine(sweep(), probes=(0.5, 1.175))
    assert [(record["vctrl"], record["knot"], record["round"]) for record in records] == [(0.5, True, 0), (1.175, False, 1)]


def test_a_missing_probe_stops_the_refinement():
    measured = sweep()
    del measured[1.475]
    with pytest.raises(fit.FitError, match="no run at 1.475 V"):
        fit.refine(measured)


# evaluation

def test_stored_hermite_matches_scipy_pchip():
    measured = sweep()
    model = fit.fit(measured, fit.GRID)
    for figure, evaluate in (("frequency_hz", model.frequency), ("supply_current_a", model.supply_current)):
        reference = PchipInterpolator(fit.GRID, [math.log(measured[vctrl][figure]) for vctrl in fit.GRID])
        for vctrl in (0.43, 0.77, 1.23, 1.57):
            assert evaluate(vctrl) == pytest.approx(math.exp(reference(vctrl)), rel=1e-12, abs=0)


def test_knot_values_are_exact_and_the_range_is_closed():
    measured = sweep()
    model = fit.fit(measured, fit.GRID)
    for index in (0, 5, 12):
        vctrl = fit.GRID[index]
        assert model.frequency(vctrl) == math.exp(model.frequency_log[index])
        assert model.supply_current(vctrl) == math.exp(model.current_log[index])
        assert model.frequency(vctrl) == pytest.approx(measured[vctrl]["frequency_hz"], rel=1e-14, abs=0)
    for vctrl in (0.399, 1.601, math.nan):
        with pytest.raises(fit.FitError):
            model.frequency(vctrl)
        with pytest.raises(fit.FitError):
            model.kvco(vctrl)


def test_kvco_is_the_slope_of_the_fitted_frequency(refined):
    model = refined[0]
    for vctrl in (0.63, 0.84, 1.05, 1.17):
        step = 1e-6
        difference = (model.frequency(vctrl + step) - model.frequency(vctrl - step)) / (2 * step)
        assert model.kvco(vctrl) == pytest.approx(difference, rel=1e-6)
    table = fit.kvco_table(model, [0.8, 1.25])
    assert [row["vctrl"] for row in table] == [0.8, 1.25]
    assert table[1]["kvco_hz_per_v"] == model.kvco(1.25) and table[1]["supply_current_a"] == model.supply_current(1.25)


def test_kvco_of_an_exponential_on_its_own_knots():
    model = fit.fit(sweep(lambda vctrl: 1e6 * math.exp(8 * vctrl), volts=fit.GRID), fit.GRID)
    for vctrl in (0.4, 0.57, 1.0, 1.56, 1.6):
        assert model.kvco(vctrl) == pytest.approx(8e6 * math.exp(8 * vctrl), rel=1e-6)


def test_dict_round_trip_gives_the_same_values(refined):
    model = refined[0]
    data = json.loads(json.dumps(model.to_dict(META)))
    assert data["form"] == "pchip_log" and data["corner"] == "tt_027C_1v80" and data["run"] == {"command": "test"}
    assert data["vctrl_v"] == list(model.knots)
    again = fit.Model.from_dict(data)
    for vctrl in (0.4, 0.45, 0.8125, 1.57, 1.6):
        assert again.frequency(vctrl) == model.frequency(vctrl)
        assert again.supply_current(vctrl) == model.supply_current(vctrl)
        assert again.kvco(vctrl) == model.kvco(vctrl)


# refinement

def probe_record(probe, figure, run):
    """Every probe follows the grid-only fit exactly except one, whose run is set from the fit."""
    measured = sweep()
    base = fit.fit(measured, fit.GRID)
    for vctrl in fit.PROBES:
        measured[vctrl] = {"frequency_hz": base.frequency(vctrl), "supply_current_a": base.supply_current(vctrl)}
    measured[probe][figure] = run(measured[probe][figure])
    model, records = fit.refine(measured)
    return model, records[fit.PROBES.index(probe)]


@pytest.mark.parametrize("probe, figure, run, knot", [
    (1.225, "frequency_hz", lambda fitted: fitted / 1.025025, True),
    (1.225, "frequency_hz", lambda fitted: fitted / 1.024975, False),
    (0.625, "frequency_hz", lambda fitted: fitted / 0.974975, True),
    (0.625, "frequency_hz", lambda fitted: fitted / 0.975025, False),
    (0.525, "supply_current_a", lambda fitted: fitted - 1.001e-6, True),
    (0.525, "supply_current_a", lambda fitted: fitted - 0.999e-6, False),
    (0.525, "supply_current_a", lambda fitted: fitted + 1.001e-6, True),
    (0.525, "supply_current_a", lambda fitted: fitted + 0.999e-6, False),
    (1.325, "supply_current_a", lambda fitted: fitted / 1.01001, True),
    (1.325, "supply_current_a", lambda fitted: fitted / 1.00999, False),
    (1.325, "supply_current_a", lambda fitted: fitted / 0.98999, True),
    (1.325, "supply_current_a", lambda fitted: fitted / 0.99001, False),
])
def test_a_probe_past_half_the_bound_becomes_a_knot(probe, figure, run, knot):
    model, record = probe_record(probe, figure, run)
    assert record["knot"] is knot and (probe in model.knots) is knot
    assert record["round"] == 1
    if figure == "supply_current_a":
        share = 0.01 * record["current_run_a"]
        assert record["current_limit_a"] == (pytest.approx(1e-6) if probe < 0.9 else pytest.approx(share))
        assert (share < 1e-6) is (probe < 0.9)


def test_a_probe_exactly_at_half_the_bound_stays_out():
    """Fit and run are small integers over powers of two, so the errors land exactly on half the bounds."""
    model, (record,) = fit.refine(flat(41 / 64, 0.5, (40 / 64, 0.5)), grid=(0.5, 1.5), probes=(1.0,))
    assert record["frequency_error_pct"] == 2.5 and not record["knot"]

    model, (record,) = fit.refine(flat(0.5, 101 / 128, (0.5, 100 / 128)), grid=(0.5, 1.5), probes=(1.0,))
    assert record["current_error_a"] == record["current_limit_a"] == 1 / 128 and not record["knot"]

    fitted = fit.fit(flat(0.5, 2.5e-6), (0.5, 1.5)).supply_current(1.0)
    model, (record,) = fit.refine(flat(0.5, 2.5e-6, (0.5, fitted - 1e-6)), grid=(0.5, 1.5), probes=(1.0,))
    assert record["current_error_a"] == record["current_limit_a"] == 1e-6 and not record["knot"]


def test_refinement_records_the_round_of_every_probe():
    measured = sweep()
    model, records = fit.refine(measured)
    assert [record["vctrl"] for record in records] == list(fit.PROBES)
    last = max(record["round"] for record in records)
    assert last >= 2
    for record in records:
        assert record["round"] == last or record["knot"]
        if record["knot"]:
            assert abs(record["frequency_error_pct"]) > 2.5 or abs(record["current_error_a"]) > record["current_limit_a"]
        else:
            assert model.frequency(record["vctrl"]) == record["frequency_fit_hz"]


# holdout

def unseen_check(vctrl, figure, run, model=None):
    model = model or fit.refine(sweep())[0]
    measured = sweep()
    measured[vctrl][figure] = run(model.frequency(vctrl) if figure == "frequency_hz" else model.supply_current(vctrl))
    return fit.holdout(model, measured)


@pytest.mark.parametrize("vctrl, figure, run, ok", [
    (0.85, "frequency_hz", lambda fitted: fitted / 1.05005, False),
    (0.85, "frequency_hz", lambda fitted: fitted / 1.04995, True),
    (1.25, "frequency_hz", lambda fitted: fitted / 0.94995, False),
    (1.25, "frequency_hz", lambda fitted: fitted / 0.95005, True),
    (0.55, "supply_current_a", lambda fitted: fitted + 2.002e-6, False),
    (0.55, "supply_current_a", lambda fitted: fitted + 1.998e-6, True),
    (1.35, "supply_current_a", lambda fitted: fitted / 1.02002, False),
    (1.35, "supply_current_a", lambda fitted: fitted / 1.01998, True),
])
def test_holdout_limits(refined, vctrl, figure, run, ok):
    result = unseen_check(vctrl, figure, run, refined[0])
    point = result["points"][fit.UNSEEN.index(vctrl)]
    assert result["ok"] is ok and point["ok"] is ok and point["error"] is None
    assert len(result["failures"]) == (0 if ok else 1) and all(f"at {vctrl:g} V" in failure for failure in result["failures"])
    if vctrl == 0.55:
        assert point["current_bound_a"] == 2e-6 and 2.5e-6 < point["current_run_a"] < 6e-6
    if vctrl == 1.35:
        assert point["current_bound_a"] == pytest.approx(0.02 * point["current_run_a"]) and point["current_run_a"] > 2.5e-4


def test_holdout_passes_exactly_at_the_limits():
    """Fit and run are small integers over powers of two, so the errors land exactly on the limits."""
    model = fit.fit(flat(21 / 32, 51 / 64), (0.5, 1.5))
    point = fit.holdout(model, flat(21 / 32, 51 / 64, (20 / 32, 50 / 64)), unseen=(1.0,))["points"][0]
    assert point["frequency_error_pct"] == 5.0 and point["current_error_ratio"] == 1.0 and point["ok"]

    model = fit.fit(flat(19 / 32, 4.5e-6), (0.5, 1.5))
    fitted = model.supply_current(1.0)
    point = fit.holdout(model, flat(19 / 32, 4.5e-6, (20 / 32, fitted - 2e-6)), unseen=(1.0,))["points"][0]
    assert point["frequency_error_pct"] == -5.0 and point["current_error_a"] == point["current_bound_a"] == 2e-6 and point["ok"]


@pytest.mark.parametrize("damage", [lambda measured: measured.pop(0.65), lambda measured: measured[0.65].pop("supply_current_a"),
                                    lambda measured: measured[0.65].update(frequency_hz=math.inf),
                                    lambda measured: measured[0.65].update(supply_current_a=-1e-6),
                                    lambda measured: measured[0.65].update(frequency_hz=None)])
def test_holdout_fails_on_a_missing_or_bad_run(refined, damage):
    measured = sweep()
    damage(measured)
    result = fit.holdout(refined[0], measured)
    point = result["points"][fit.UNSEEN.index(0.65)]
    assert not result["ok"] and not point["ok"] and point["error"]
    assert "frequency_error_pct" not in point and len(result["failures"]) == 1 and "0.65 V" in result["failures"][0]
    assert len(result["points"]) == 12


def test_holdout_fails_outside_the_fit_and_with_no_points():
    model = fit.fit(sweep(), fit.GRID[:4])
    result = fit.holdout(model, sweep())
    assert not result["ok"] and [point["ok"] for point in result["points"]] == [True] * 3 + [False] * 9
    assert "0.75 V lies outside the fitted range" in result["points"][3]["error"]
    assert not fit.holdout(model, sweep(), unseen=())["ok"]


def test_holdout_fails_on_a_model_that_overflows(refined):
    data = refined[0].to_dict(META)
    data["frequency_hz"]["log"][data["vctrl_v"].index(1.0)] = 5000.0
    result = fit.holdout(fit.Model.from_dict(data), sweep())
    assert not result["ok"] and "overflows" in result["points"][fit.UNSEEN.index(0.95)]["error"]


@pytest.mark.parametrize("errors", [(-6.0, 4.0), (6.0, -4.0)])
def test_worst_frequency_is_the_largest_absolute_error(refined, errors):
    model = refined[0]
    measured = sweep()
    for vctrl, error in zip((0.65, 1.15), errors):
        measured[vctrl]["frequency_hz"] = model.frequency(vctrl) / (1 + error / 100)
    worst = fit.holdout(model, measured)["worst_frequency"]
    assert worst["vctrl"] == 0.65 and worst["frequency_error_pct"] == pytest.approx(errors[0])
    measured[0.65]["frequency_hz"] = model.frequency(0.65) / (1 - errors[0] / 300)
    assert fit.holdout(model, measured)["worst_frequency"]["vctrl"] == 1.15


@pytest.mark.parametrize("errors", [(-0.03, 0.025), (0.03, -0.025)])
def test_worst_current_is_the_largest_ratio(refined, errors):
    model = refined[0]
    measured = sweep()
    for vctrl, error in zip((1.35, 1.45), errors):
        measured[vctrl]["supply_current_a"] = model.supply_current(vctrl) / (1 + error)
    result = fit.holdout(model, measured)
    assert result["worst_current"]["vctrl"] == 1.35 and result["worst_current"]["current_error_ratio"] == pytest.approx(1.5)
    assert len(result["failures"]) == 2
    measured[1.35]["supply_current_a"] = model.supply_current(1.35) / (1 + errors[0] / 3)
    assert fit.holdout(model, measured)["worst_current"]["vctrl"] == 1.45


@pytest.mark.parametrize("unseen", [(0.55, 1.45), (1.45, 0.55)])
def test_worst_current_is_the_largest_ratio_not_the_largest_error(refined, unseen):
    # fit minus run is -1.5 uA at 0.55 V, 0.75 of the 2 uA floor, and -1% at 1.45 V, 0.5 of 2% but about 3 uA
    model = refined[0]
    measured = sweep()
    measured[0.55]["supply_current_a"] = model.supply_current(0.55) + 1.5e-6
    measured[1.45]["supply_current_a"] = model.supply_current(1.45) / 0.99
    result = fit.holdout(model, measured, unseen=unseen)
    low, high = sorted(result["points"], key=lambda point: point["vctrl"])
    assert low["current_error_a"] == pytest.approx(-1.5e-6) and low["current_error_ratio"] == pytest.approx(0.75)
    assert high["current_error_pct"] == pytest.approx(-1.0) and high["current_error_ratio"] == pytest.approx(0.5)
    assert high["current_error_a"] < -2e-6 and result["ok"]
    assert result["worst_current"]["vctrl"] == 0.55 and result["worst_current"]["current_error_ratio"] == pytest.approx(0.75)


# linearity

def test_linearity_against_a_hand_calculation():
    table = {0.4: 10e6, 0.45: 500e6, 0.5: 20e6, 0.6: 30e6, 0.7: 60e6, 0.8: 90e6, 0.9: 900e6}
    result = fit.linearity({vctrl: {"frequency_hz": value} for vctrl, value in table.items()}, 0.4, 0.8)
    assert result["points"] == 5 and result["low_v"] == 0.4 and result["high_v"] == 0.8
    assert result["slope_hz_per_v"] == pytest.approx(200e6)
    assert result["intercept_hz"] == pytest.approx(-78e6)
    assert result["r_squared"] == pytest.approx(1 - 280 / 4280)
    assert result["max_deviation_share"] == pytest.approx(12 / 80)
    assert result["max_deviation_vctrl"] == 0.6


def test_linearity_spans_the_whole_sweep_by_default():
    result = fit.linearity(sweep(lambda vctrl: 1e8 + 1e9 * vctrl))
    assert (result["low_v"], result["high_v"], result["points"]) == (0.4, 1.6, 13)
    assert result["r_squared"] == pytest.approx(1) and result["max_deviation_share"] == pytest.approx(0, abs=1e-12)
    assert result["slope_hz_per_v"] == pytest.approx(1e9) and result["intercept_hz"] == pytest.approx(1e8)


def test_linearity_refuses_short_or_bad_tables():
    measured = sweep()
    with pytest.raises(fit.FitError, match="three"):
        fit.linearity(measured, 0.4, 0.5)
    measured[1.6]["frequency_hz"] = math.nan
    with pytest.raises(fit.FitError, match="1.6 V"):
        fit.linearity(measured)
    del measured[1.6]
    with pytest.raises(fit.FitError, match="no run at 1.6 V"):
        fit.linearity(measured)
    with pytest.raises(fit.FitError, match="does not change"):
        fit.linearity(sweep(lambda vctrl: 1e9))


# committed model file

@pytest.fixture
def model_file(refined, tmp_path):
    def write(damage=None):
        data = refined[0].to_dict(META)
        if damage:
            damage(data)
        path = tmp_path / "model.json"
        path.write_text(json.dumps(data))
        return path
    return write


def test_load_reads_back_the_written_model(refined, model_file):
    model = fit.load(model_file(), "tt_027C_1v80", 1.8, 27, 20e-15)
    assert model == refined[0]
    assert model.frequency(0.85) == refined[0].frequency(0.85)


@pytest.mark.parametrize("damage", [
    lambda data: data.pop("vctrl_v"),
    lambda data: data["frequency_hz"].pop("log_slope"),
    lambda data: data.pop("supply_current_a"),
    lambda data: data["supply_current_a"]["log"].pop(),
    lambda data: data["frequency_hz"]["log_slope"].append(0.0),
    lambda data: data["frequency_hz"]["log"].__setitem__(3, math.nan),
    lambda data: data["vctrl_v"].reverse(),
    lambda data: data["vctrl_v"].__setitem__(1, "0.5"),
    lambda data: data.update(form="linear"),
    lambda data: data.pop("temp"),
])
def test_load_refuses_a_garbled_model(model_file, damage):
    with pytest.raises(fit.FitError):
        fit.load(model_file(damage), "tt_027C_1v80", 1.8, 27.0, 2e-14)


@pytest.mark.parametrize("corner, vdd, temp, load_f", [("ss_100C_1v60", 1.8, 27.0, 2e-14), ("tt_027C_1v80", 1.6, 27.0, 2e-14),
                                                      ("tt_027C_1v80", 1.8, 85.0, 2e-14), ("tt_027C_1v80", 1.8, 27.0, 5e-14)])
def test_load_refuses_a_model_of_other_conditions(model_file, corner, vdd, temp, load_f):
    with pytest.raises(fit.FitError):
        fit.load(model_file(), corner, vdd, temp, load_f)


def fitted_on(knots):
    """Model of the sweep with knots at the given points, built without the guard of fit.fit."""
    measured = sweep(volts=knots)
    columns = []
    for figure in ("frequency_hz", "supply_current_a"):
        logs = [math.log(measured[vctrl][figure]) for vctrl in knots]
        slopes = PchipInterpolator(knots, logs).derivative()(knots)
        columns += [tuple(logs), tuple(float(slope) for slope in slopes)]
    return fit.Model(tuple(knots), *columns)


def test_a_model_with_knots_at_unseen_points_is_refused(tmp_path):
    model = fitted_on(sorted(fit.GRID + fit.UNSEEN))
    result = fit.holdout(model, sweep())
    assert result["ok"] and abs(result["worst_frequency"]["frequency_error_pct"]) < 1e-9
    data = model.to_dict(META)
    with pytest.raises(fit.FitError, match=r"knots at unseen points: 0\.45 V, 0\.55 V, .*, 1\.55 V$"):
        fit.Model.from_dict(data)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    with pytest.raises(fit.FitError, match="unseen points"):
        fit.load(path, "tt_027C_1v80", 1.8, 27.0, 2e-14)
    assert fit.Model.from_dict(fitted_on(list(fit.GRID)).to_dict(META)).knots == fit.GRID


@pytest.mark.parametrize("offset", [0.5e-9, -0.5e-9, 0.0])
def test_a_knot_within_a_nanovolt_of_an_unseen_point_is_refused(offset):
    data = fitted_on(sorted(fit.GRID + (0.85 + offset,))).to_dict(META)
    with pytest.raises(fit.FitError, match=r"knots at unseen points: 0\.8[45]\d* V$"):
        fit.Model.from_dict(data)


@pytest.mark.parametrize("knot", [0.43, 0.85 + 2e-9, 0.85 - 2e-9, 1.1 + 2e-9, 1.475 - 2e-9])
def test_a_knot_off_the_sweep_and_probes_is_refused(knot):
    data = fitted_on(sorted(fit.GRID + (knot,))).to_dict(META)
    with pytest.raises(fit.FitError, match="neither a sweep point nor a probe") as raised:
        fit.Model.from_dict(data)
    assert "unseen" not in str(raised.value)


@pytest.mark.parametrize("knot", [1.1 + 0.5e-9, 1.475 - 0.5e-9])
def test_a_knot_within_a_nanovolt_of_a_sweep_point_or_probe_is_read(knot):
    knots = sorted(set(fit.GRID) - {1.1} | {knot})
    model = fit.Model.from_dict(fitted_on(knots).to_dict(META))
    assert knot in model.knots


def test_load_refuses_a_missing_or_unreadable_file(tmp_path):
    with pytest.raises(fit.FitError, match="can't be read"):
        fit.load(tmp_path / "absent.json", "tt_027C_1v80", 1.8, 27.0, 2e-14)
    (tmp_path / "broken.json").write_text('{"form": "pchip_log", ')
    with pytest.raises(fit.FitError, match="not JSON"):
        fit.load(tmp_path / "broken.json", "tt_027C_1v80", 1.8, 27.0, 2e-14)
    (tmp_path / "list.json").write_text("[]")
    with pytest.raises(fit.FitError):
        fit.load(tmp_path / "list.json", "tt_027C_1v80", 1.8, 27.0, 2e-14)
