import subprocess

import pytest

from urchin_ring.simulation import provenance

FILES = ["decks/ring.sp", "decks/inv.sp", "decks/nand.sp", "decks/buf.sp", "decks/mux.sp", "reports/datasheet.md",
         "models/vco.json", "liberty/cells.lib", "reportsx/file", "liberty_old.txt"]


def git(root, *arguments):
    return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True, check=True).stdout


@pytest.fixture
def checkout(tmp_path, monkeypatch):
    # keep the user's git settings and any enclosing repository out of the scratch checkout
    for name in ("GIT_DIR", "GIT_WORK_TREE", "GIT_INDEX_FILE", "GIT_CEILING_DIRECTORIES"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("GIT_CONFIG_GLOBAL", "/dev/null")
    monkeypatch.setenv("GIT_CONFIG_NOSYSTEM", "1")

    root = tmp_path / "checkout"
    for name in FILES:
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"{name}\n")
    git(root, "init", "--quiet")
    git(root, "add", ".")
    git(root, "-c", "user.name=urchin", "-c", "user.email=urchin@example.invalid", "commit", "--quiet", "-m", "start")
    return root


def head(root):
    return git(root, "rev-parse", "--short=12", "HEAD").strip()


def edit(root, *names):
    for name in names:
        (root / name).write_text("edited\n")


def test_clean_checkout_gives_its_head(checkout):
    assert provenance.commit(checkout) == head(checkout)
    assert len(head(checkout)) == 12


@pytest.mark.parametrize("names", [["reports/datasheet.md"], ["liberty/cells.lib"], ["models/vco.json"],
                                   ["reports/datasheet.md", "liberty/cells.lib", "models/vco.json"]])
def test_written_outputs_leave_the_checkout_clean(checkout, names):
    edit(checkout, *names)
    assert provenance.commit(checkout) == head(checkout)


def test_changed_deck_is_named(checkout):
    edit(checkout, "decks/ring.sp")
    assert provenance.commit(checkout) == f"{head(checkout)} with uncommitted changes to decks/ring.sp"


def test_only_the_deck_is_named_beside_outputs(checkout):
    edit(checkout, "reports/datasheet.md", "decks/ring.sp", "liberty/cells.lib", "models/vco.json")
    assert provenance.commit(checkout) == f"{head(checkout)} with uncommitted changes to decks/ring.sp"


@pytest.mark.parametrize("name", ["reportsx/file", "liberty_old.txt"])
def test_name_that_only_starts_like_an_output_is_a_change(checkout, name):
    edit(checkout, name)
    assert provenance.commit(checkout) == f"{head(checkout)} with uncommitted changes to {name}"


def test_deleted_and_staged_files_are_named(checkout):
    git(checkout, "mv", "decks/ring.sp", "reports/ring.sp")
    (checkout / "decks/inv.sp").unlink()
    assert provenance.commit(checkout) == f"{head(checkout)} with uncommitted changes to decks/inv.sp and decks/ring.sp"


def test_new_source_is_named_and_an_ignored_one_is_not(checkout):
    (checkout / ".gitignore").write_text("build/\n")
    git(checkout, "add", ".gitignore")
    git(checkout, "-c", "user.name=urchin", "-c", "user.email=urchin@example.invalid", "commit", "--quiet", "-m", "ignore")
    (checkout / "decks" / "new.sp").write_text("new\n")
    (checkout / "build").mkdir()
    (checkout / "build" / "run.json").write_text("{}\n")
    (checkout / "models" / "new.json").write_text("{}\n")
    assert provenance.commit(checkout) == f"{head(checkout)} with uncommitted changes to decks/new.sp"


def test_many_changes_are_counted(checkout):
    edit(checkout, "decks/ring.sp", "decks/inv.sp", "decks/nand.sp", "decks/buf.sp", "decks/mux.sp", "reports/datasheet.md")
    assert provenance.commit(checkout) == (f"{head(checkout)} with uncommitted changes to 5 files "
                                           "(decks/buf.sp, decks/inv.sp, decks/mux.sp and 2 more)")

    git(checkout, "checkout", "--quiet", "--", "decks/buf.sp", "decks/mux.sp")
    assert provenance.commit(checkout) == (f"{head(checkout)} with uncommitted changes to "
                                           "decks/inv.sp, decks/nand.sp and decks/ring.sp")


def test_folder_outside_git_says_so(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    folder = tmp_path / "plain"
    folder.mkdir()
    assert provenance.commit(folder) == "unknown (not a git checkout)"


def test_missing_git_says_so(checkout, tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert provenance.commit(checkout) == "unknown (git is not on PATH)"


def test_failed_status_is_not_clean(checkout):
    (checkout / ".git" / "index").write_bytes(b"garbage\n")
    record = provenance.commit(checkout)
    assert record.startswith("unknown (git diff failed: ") and head(checkout) not in record


def test_run_line_keeps_its_shape():
    record = {"commit": "0123456789ab with uncommitted changes to decks/ring.sp", "command": "urchin cells",
              "ngspice": "ngspice-45", "pdk_digest": "410b8e34b7cbbc7d"}
    assert provenance.run_line(record) == ("Made by `urchin cells` at commit 0123456789ab with uncommitted changes to "
                                           "decks/ring.sp, with ngspice-45 and PDK files of digest 410b8e34b7cbbc7d.")


@pytest.mark.parametrize("path, written", [("reports/a.md", True), ("liberty/sub/cells.lib", True), ("models", False),
                                           ("reports", False), ("reportsx/a.md", False), ("decks/reports/a", False)])
def test_only_output_folders_at_the_top_are_outputs(path, written):
    assert provenance.output(path) is written
