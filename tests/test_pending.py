import shutil
import subprocess
import sys

import pytest

from urchin_ring import paths, pending

CONFIGURATIONS = ["cells_plain", "vco"]


def test_present_list_holds_no_accuracy_check():
    assert pending.accuracy_rows(pending.path().read_text(), pending.configurations(paths.ROOT / "signoff")) == []


def test_configurations_leave_out_locked_limits(tmp_path):
    for name in ("vco.toml", "vco.limits.toml", "cells_plain.toml", "cells_plain.limits.toml", "pending"):
        (tmp_path / name).write_text("")
    assert pending.configurations(tmp_path) == CONFIGURATIONS


def test_folder_without_a_configuration_fails(tmp_path):
    (tmp_path / "vco.limits.toml").write_text("")
    with pytest.raises(pending.PendingError, match="no sign-off configuration"):
        pending.configurations(tmp_path)


@pytest.mark.parametrize("row", ["vco:spec:frequency_unseen", "vco:spec:frequency_swept", "vco:spec", "vco:spec:*",
                                 "v*:spec:frequency_unseen", "vco-base:spec:frequency_unseen", "cells_plain:arcs",
                                 "cells_plain:arcs:sky130_fd_sc_hd__inv_2/tt_025C_1v80/delay/A-Y/fall",
                                 "cells_plain:reference", "cells_*:reference:tt_025C_1v80", "*:arcs:x"])
def test_rows_that_hold_an_accuracy_check(row):
    assert pending.accuracy_rows(f"urchin:vdd_sweep  not built\n{row}  not built yet\n", CONFIGURATIONS) == [row]


@pytest.mark.parametrize("row", ["vco:models:frequency_unseen", "cells_plain:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present",
                                 "vcox:spec:frequency_unseen", "cells_extracted:reference", "urchin:spec",
                                 "urchin:cells_plain:sky130_fd_sc_hd__inv_2", "vco:fault:bias_nmos_length"])
def test_rows_that_hold_no_accuracy_check(row):
    assert pending.accuracy_rows(f"{row}  other work\n", CONFIGURATIONS) == []


@pytest.mark.parametrize("text", ["vco:spec:frequency_unseen\n", "frequency_unseen  no check named\n", "vco::x  empty check\n",
                                  "a:b:c:d  four parts\n"])
def test_garbled_row_fails(text):
    with pytest.raises(pending.PendingError):
        pending.accuracy_rows(text, CONFIGURATIONS)


def copy_signoff(tmp_path):
    project = tmp_path / "project"
    for marker in paths.MARKERS:
        source = paths.ROOT / marker
        (project / marker).parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, project / marker)
        else:
            shutil.copy(source, project / marker)
    shutil.copytree(paths.ROOT / "signoff", project / "signoff")
    return project


def check(project):
    return subprocess.run([sys.executable, "-m", "urchin_ring.cli", "pending"], cwd=project, capture_output=True, text=True,
                          timeout=120)


def test_command_passes_the_present_list_and_fails_a_copy_with_an_accuracy_row(tmp_path):
    project = copy_signoff(tmp_path)
    done = check(project)
    assert done.returncode == 0, done.stderr

    listed = project / "signoff" / "pending"
    listed.write_text(listed.read_text() + "vco:spec:frequency_unseen  3 of 4 points miss\n")
    done = check(project)
    assert done.returncode == 1
    assert "vco:spec:frequency_unseen" in done.stderr


@pytest.mark.parametrize("damage", ["garbled", "missing"])
def test_command_fails_a_garbled_or_missing_list(tmp_path, damage):
    project = copy_signoff(tmp_path)
    listed = project / "signoff" / "pending"
    if damage == "garbled":
        listed.write_text(listed.read_text() + "vco:spec:frequency_unseen\n")
    else:
        listed.unlink()
    done = check(project)
    assert done.returncode == 1
    assert "pending" in done.stderr
