import shutil
from pathlib import Path

import pytest

from urchin_ring.simulation import corners
from urchin_ring.vco import sdf_read, verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "playback"
LIBERTY = ROOT / "liberty" / "urchin_vco__tt_027C_1v80.lib"
EXPECTED = {"rise": 520.0, "fall": 300.0}


def row(first_edge="fall", latency=300.0, second=520.0):
    return {"corner": corners.NOMINAL.name, "vctrl": 0.9, "vctrl_mv": 900, "first_edge": first_edge, "latency_ps": latency,
            "second_ps": second, "first_half_ps": second - latency, "second_half_ps": 210.0, "half_ps": 215.0,
            "from_liberty": False}


def sdf(folder, text=None, **values):
    target = folder / "urchin_vco.sdf"
    target.write_text(text or verilog.render_sdf(row(**values), corners.NOMINAL, "test"))
    return target


def report(**edits):
    text = (CASES / "annotated.txt").read_text()
    for old, new in edits.values():
        assert old in text
        text = text.replace(old, new)
    return text


# sdf_delays

@pytest.mark.parametrize("first_edge, expected", [("fall", {"rise": 520.0, "fall": 300.0}),
                                                  ("rise", {"rise": 300.0, "fall": 520.0})])
def test_delays_are_the_iopath_rise_and_fall(first_edge, expected):
    assert sdf_read.sdf_delays(verilog.render_sdf(row(first_edge), corners.NOMINAL, "test")) == expected


@pytest.mark.parametrize("old, new", [
    ("(TIMESCALE 1ps)", "(TIMESCALE 1ns)"),
    ("(TIMESCALE 1ps)", "(TIMESCALE 10ps)"),
    ("(TIMESCALE 1ps)", ""),
    ("(IOPATH EN OUT (520.000) (300.000))", "(IOPATH EN OUT (520.000) (300.000))\n(IOPATH EN OUT (510.000) (290.000))"),
    ("(IOPATH EN OUT (520.000) (300.000))", ""),
    ("(IOPATH EN OUT (520.000) (300.000))", "(IOPATH EN OUT (510:520:530) (300.000))"),
], ids=["1ns", "10ps", "no timescale", "two iopaths", "no iopath", "triple"])
def test_sdf_that_is_not_one_iopath_in_ps_fails(tmp_path, old, new):
    text = verilog.render_sdf(row(), corners.NOMINAL, "test")
    assert old in text
    with pytest.raises(sdf_read.ReadError):
        sdf_read.read(LIBERTY, sdf(tmp_path, text.replace(old, new)))


# OpenSTA

@pytest.mark.parametrize("latency, second", [(300.0, 520.0), (2900000.375, 3000000.125)])
def test_right_instance_is_annotated_with_the_sdf_delays(tmp_path, latency, second):
    values = sdf_read.read(LIBERTY, sdf(tmp_path, latency=latency, second=second))
    assert values == pytest.approx({"rise": second, "fall": latency}, rel=1e-6)


def test_other_instance_name_fails(tmp_path):
    text = verilog.render_sdf(row(), corners.NOMINAL, "test")
    with pytest.raises(sdf_read.ReadError, match="Warning 195"):
        sdf_read.read(LIBERTY, sdf(tmp_path, text.replace("(INSTANCE u_vco)", "(INSTANCE u_clock)")))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(sdf_read.ReadError):
        sdf_read.read(tmp_path / "nolib.lib", sdf(tmp_path))


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(sdf_read.ReadError, match="not installed"):
        sdf_read.read(LIBERTY, sdf(tmp_path))


# judge on made-up reports

def test_report_with_both_arcs_passes():
    assert sdf_read.judge(0, report(), EXPECTED) == EXPECTED


def test_arcs_are_told_apart_by_name_not_order():
    head, rise, fall = report().split("Library:")
    assert sdf_read.judge(0, "Library:".join([head, fall, rise]), EXPECTED) == EXPECTED


@pytest.mark.parametrize("edit", [
    ("cell arcs                             2           2           0", "cell arcs 2 1 1"),
    ("cell arcs                             2           2           0", "cell arcs 3 3 0"),
    ("cell arcs                             2           2           0", ""),
    ("Delay type", "Warning 195: u.sdf line 12, instance u_clock not found.\nDelay type"),
    ("P = 1.000000", "Error: cannot read file nolib.lib.\nP = 1.000000"),
    ("Annotated value = 0.300000\n", ""),
    ("Annotated value = 0.300000\n", "Annotated value = 0.300000\nAnnotated value = 0.300000\n"),
    ("Annotated value = 0.300000", "Annotated value = 0.3x0000"),
    ("Annotated value = 0.300000", "Annotated value = nan"),
    ("Annotated value = 0.520000", "Annotated value = 0.520002"),
], ids=["1 of 2", "3 arcs", "no count", "warning", "error", "missing value", "twice", "garbled value", "nan", "differs"])
def test_bad_report_fails(edit):
    with pytest.raises(sdf_read.ReadError):
        sdf_read.judge(0, report(edit=edit), EXPECTED)


def test_nonzero_exit_fails():
    with pytest.raises(sdf_read.ReadError):
        sdf_read.judge(1, report(), EXPECTED)


@pytest.mark.parametrize("annotated, expected, ok", [
    ("0.520000", 520.0011, False),
    ("0.520000", 519.9989, False),
    ("0.520000", 520.0009, True),
    ("0.520000", 519.9991, True),
    ("3000.000000", 3000003.1, False),
    ("3000.000000", 2999996.9, False),
    ("3000.000000", 3000002.9, True),
    ("3000.000000", 2999997.1, True),
])
def test_annotated_value_limit(annotated, expected, ok):
    text = report(edit=("Annotated value = 0.520000", f"Annotated value = {annotated}"))
    if ok:
        assert sdf_read.judge(0, text, {"rise": expected, "fall": 300.0})["rise"] == float(annotated) * 1e3
    else:
        with pytest.raises(sdf_read.ReadError):
            sdf_read.judge(0, text, {"rise": expected, "fall": 300.0})
