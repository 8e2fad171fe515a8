import shutil
import subprocess
from pathlib import Path

import pytest

from urchin_ring import paths

FAULTS = Path(__file__).resolve().parent / "faults"
WRITER = Path("urchin_ring") / "vco" / "macro.py"


def patched(name, folder):
    """The macro writer before and after the patch, applied to a copy as signoff applies it."""
    target = folder / WRITER
    target.parent.mkdir(parents=True)
    shutil.copyfile(paths.ROOT / WRITER, target)
    subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(FAULTS / f"{name}.patch")], cwd=folder, check=True,
                   capture_output=True, text=True)
    return (paths.ROOT / WRITER).read_text().splitlines(), target.read_text().splitlines()


def added(before, after):
    return [line.strip() for line in after if line not in before]


@pytest.mark.parametrize("name", ["vctrl_capacitance_unit", "en_out_sense"])
def test_patch_says_it_is_a_deliberate_test_bug(name):
    assert (FAULTS / f"{name}.patch").read_text().splitlines()[0].lower().startswith("deliberate test bug")


def test_vctrl_patch_scales_vctrl_alone(tmp_path):
    before, after = patched("vctrl_capacitance_unit", tmp_path)
    assert len(after) == len(before) + 3
    assert added(before, after) == ["# deliberate test bug: VCTRL is written in fF under the header's pF",
                                    'if pin == "VCTRL":', "rise, fall = rise * 1000, fall * 1000"]


def test_sense_patch_flips_both_senses(tmp_path):
    before, after = patched("en_out_sense", tmp_path)
    assert len(after) == len(before) + 2
    changed = added(before, after)
    assert changed[1] == 'flipped = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}'
    assert 'flipped[group["timing_sense"]]' in changed[2]
