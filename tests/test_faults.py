import shutil
import subprocess
from pathlib import Path

import pytest

from urchin_ring import paths
from urchin_ring.simulation import corners, netlist
from urchin_ring.vco import datasheet, fit, sweep

NOMINAL = corners.NOMINAL
FAULTS = Path(__file__).resolve().parent / "faults"
BIAS_NMOS_LENGTH = FAULTS / "bias_nmos_length.patch"

# the unseen points of signoff/vco.toml below 1.55 V
MOVED_AT = (0.45, 0.85, 1.25)
SMALLEST_MOVE = 0.05


def apply(patch, folder):
    """A copy of netlist/ under folder with the patch applied as signoff applies it."""
    shutil.copytree(paths.NETLIST, folder / "netlist")
    subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=folder, check=True, capture_output=True, text=True)
    return folder / "netlist" / f"{netlist.MACRO}.spice"


def test_patch_says_it_is_a_deliberate_test_bug():
    assert BIAS_NMOS_LENGTH.read_text().splitlines()[0].lower().startswith("deliberate test bug")


def test_patch_doubles_l_bias_n_and_nothing_else(tmp_path):
    clean = paths.NETLIST.joinpath(f"{netlist.MACRO}.spice").read_text().splitlines()
    patched = apply(BIAS_NMOS_LENGTH, tmp_path).read_text().splitlines()
    changed = [(before, after) for before, after in zip(clean, patched) if before != after]
    assert len(clean) == len(patched)
    assert changed == [(".param w_bias_n=2 l_bias_n=0.3", ".param w_bias_n=2 l_bias_n=0.6")]


@pytest.fixture(scope="module")
def moved(simulator, tmp_path_factory):
    """Frequency of the clean and the patched netlist at the same window and step."""
    folder = tmp_path_factory.mktemp("fault")
    flat = {"clean": netlist.write_flat(folder / "clean.spice"),
            "patched": netlist.write_flat(folder / "patched.spice", source=apply(BIAS_NMOS_LENGTH, folder))}
    model = fit.load(datasheet.model_path(NOMINAL), NOMINAL.name, NOMINAL.vdd, NOMINAL.temp, sweep.LOAD)
    settings = [(NOMINAL, vctrl) for vctrl in MOVED_AT]
    predicted = {setting: 1 / model.frequency(setting[1]) for setting in settings}
    points = {kind: sweep.plan(settings, predicted) for kind in flat}
    for kind, path in flat.items():
        sweep.settle(simulator, points[kind], path)
    for kind in flat:
        for point in points[kind]:
            assert point.ok, f"{kind} netlist at {point.vctrl:g} V: {point.error}"
    return {vctrl: (clean.settling.frequency, patched.settling.frequency)
            for vctrl, clean, patched in zip(MOVED_AT, points["clean"], points["patched"])}


@pytest.mark.slow
@pytest.mark.parametrize("vctrl", MOVED_AT)
def test_doubled_bias_length_moves_frequency_past_five_percent(moved, vctrl):
    clean, patched = moved[vctrl]
    move = abs(patched - clean) / clean
    print(f"vctrl {vctrl:g} V: clean {clean:.6g} Hz, patched {patched:.6g} Hz, move {move:.2%}")
    assert move > SMALLEST_MOVE
