import shutil
import subprocess
from pathlib import Path

import pytest

from urchin_ring import paths
from urchin_ring.simulation import corners
from urchin_ring.vco import playback, verilog

PATCH = Path(__file__).resolve().parent / "faults" / "verilog_edge_race.patch"
TEMPLATE = Path("urchin_ring") / "vco" / "templates" / "urchin_vco.v.j2"

# the Liberty setting, whose latency (700 ps) exceeds every half period
ROWS = [{"corner": corners.NOMINAL.name, "vctrl": 0.9, "vctrl_mv": 900, "first_edge": "fall", "latency_ps": 700.0,
         "second_ps": 1290.0, "first_half_ps": 590.0, "second_half_ps": 560.0, "half_ps": 550.0, "from_liberty": True}]


@pytest.fixture
def patched(tmp_path, monkeypatch):
    """The model template after the patch, applied to a copy as signoff applies it, and rendered from there."""
    copy = tmp_path / "copy"
    shutil.copytree((paths.ROOT / TEMPLATE).parent, (copy / TEMPLATE).parent)
    subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True,
                   text=True)
    monkeypatch.setattr(verilog, "TEMPLATES", (copy / TEMPLATE).parent)
    return copy / TEMPLATE


def played(folder, mode):
    model, sdf = folder / "urchin_vco.v", folder / "urchin_vco.sdf"
    model.write_text(verilog.render_model(ROWS, "test"))
    sdf.write_text(verilog.render_sdf(ROWS[0], corners.NOMINAL, "test"))
    return playback.parse(*playback.play(model, sdf, corners.NOMINAL.name, 900, 3000.0, 20000.0, folder, mode))


def test_patch_says_it_is_a_deliberate_test_bug():
    assert PATCH.read_text().splitlines()[0].lower().startswith("deliberate test bug")


def test_patch_changes_the_later_edge_wait_alone(patched):
    before = (paths.ROOT / TEMPLATE).read_text().splitlines()
    after = patched.read_text().splitlines()
    removed = [line.strip() for line in before if line not in after]
    added = [line.strip() for line in after if line not in before]
    assert len(after) == len(before) and removed[-1] == "wait (OUT === level);" and added[-1] == "@(OUT);"


def test_patched_model_fails_the_plain_playback(patched, tmp_path):
    with pytest.raises(playback.PlaybackError, match="OUT showed 1 edges before the run's limit, not 8"):
        played(tmp_path, "plain")


def test_patched_model_still_passes_with_specify(patched, tmp_path):
    # the path delay holds OUT back, so the event wait sees every edge
    found = played(tmp_path, "specify")
    assert found["latency"] == pytest.approx(700e-12, abs=1e-18) and found["half_7"] == pytest.approx(550e-12, abs=1e-18)
