import shutil
import subprocess
import sys
import zipfile
from pathlib import Path

import pytest

from urchin_ring import paths

PROJECT = Path(__file__).resolve().parent.parent
PACKAGE = PROJECT / "urchin_ring"


def source_modules():
    return sorted(".".join(path.relative_to(PROJECT).with_suffix("").parts).removesuffix(".__init__")
                  for path in PACKAGE.rglob("*.py"))


@pytest.fixture(scope="module")
def wheel(tmp_path_factory):
    # a copy, so that setuptools' build/lib of an earlier layout cannot leak into the wheel
    source = tmp_path_factory.mktemp("source")
    shutil.copy(PROJECT / "pyproject.toml", source)
    shutil.copytree(PACKAGE, source / "urchin_ring", ignore=shutil.ignore_patterns("__pycache__"))
    out = tmp_path_factory.mktemp("wheel")
    built = subprocess.run([sys.executable, "-m", "pip", "wheel", "--no-deps", "--no-build-isolation", "--quiet",
                            "--wheel-dir", str(out), str(source)], capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stdout + built.stderr

    # newer setuptools still ships a package missing from the configuration, with this warning
    assert "absent from the `packages` configuration" not in built.stdout + built.stderr
    [found] = out.glob("urchin_ring-*.whl")
    unpacked = tmp_path_factory.mktemp("site")
    with zipfile.ZipFile(found) as archive:
        archive.extractall(unpacked)
    return unpacked


def run_from(folder, site, code):
    return subprocess.run([sys.executable, "-P", "-c", code], cwd=folder, env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(site)},
                          capture_output=True, text=True, timeout=120)


def test_wheel_holds_every_module_and_template(wheel):
    shipped = sorted(".".join(path.relative_to(wheel).with_suffix("").parts).removesuffix(".__init__")
                     for path in (wheel / "urchin_ring").rglob("*.py"))
    assert shipped == source_modules()
    templates = sorted(path.relative_to(PACKAGE) for path in PACKAGE.rglob("templates/*.j2"))
    assert templates and all((wheel / "urchin_ring" / name).is_file() for name in templates)


def test_every_module_imports_from_the_wheel_in_an_empty_folder(wheel, tmp_path):
    modules = source_modules()
    code = ("import importlib\n"
            f"for name in {modules!r}:\n"
            "    module = importlib.import_module(name)\n"
            "    print(module.__file__)\n")
    done = run_from(tmp_path, wheel, code)
    assert done.returncode == 0, done.stderr
    files = done.stdout.split()
    assert len(files) == len(modules)
    assert all(Path(name).is_relative_to(wheel) for name in files)


def test_installed_command_refuses_a_folder_outside_a_checkout(wheel, tmp_path):
    done = run_from(tmp_path, wheel, "import sys, urchin_ring.cli; sys.exit(urchin_ring.cli.main(['cells-report']))")
    assert done.returncode == 1
    assert "is not inside an urchin-ring checkout" in done.stderr
    assert all(marker in done.stderr for marker in paths.MARKERS)
    assert "Traceback" not in done.stderr


def test_installed_command_finds_the_checkout_from_a_subfolder(wheel):
    done = run_from(PROJECT / "doc", wheel, "from urchin_ring import paths; print(paths.ROOT); print(paths.DECKS)")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == [str(PROJECT), str(PROJECT / "decks")]


def test_root_is_the_nearest_folder_holding_every_marker(tmp_path):
    for marker in paths.MARKERS[:-1]:
        (tmp_path / marker).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / marker).write_text("")
    deep = tmp_path / "build" / "cells"
    deep.mkdir(parents=True)
    with pytest.raises(paths.RootError, match="decks"):
        paths.find_root(deep)
    (tmp_path / "decks").mkdir()
    assert paths.find_root(deep) == tmp_path
