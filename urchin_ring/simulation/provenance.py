import hashlib
import os
import shutil
import subprocess
from pathlib import Path

from . import kit
from .. import paths

# folders that the project's own commands write, so a change there is a result of a run and not one of its sources
OUTPUTS = ("reports", "models", "liberty")

# changed files named in a record before the rest are only counted
NAMED = 3


def git(root, *arguments):
    # git's messages are read back into the record, so keep them in English
    run = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True, check=True,
                         env=dict(os.environ, LC_ALL="C"))
    return run.stdout


def output(path):
    folder, slash, _ = path.partition("/")
    return bool(slash) and folder in OUTPUTS


def changes(names):
    if len(names) <= 1:
        return "".join(names)
    if len(names) <= NAMED:
        return f"{', '.join(names[:-1])} and {names[-1]}"
    return f"{len(names)} files ({', '.join(names[:NAMED])} and {len(names) - NAMED} more)"


def commit(root=None):
    """The short head of the checkout at root, naming the sources that differ from it, new files that git does not
    ignore among them."""
    root = Path(root or paths.ROOT)
    if shutil.which("git") is None:
        return "unknown (git is not on PATH)"
    try:
        head = git(root, "rev-parse", "--short=12", "HEAD").strip()
        listed = git(root, "diff", "--name-only", "-z", "--no-renames", "HEAD", "--")
        listed += git(root, "ls-files", "--others", "--exclude-standard", "-z", "--")
    except OSError as error:
        return f"unknown (git cannot be run in {root.name}: {error.strerror})"
    except subprocess.CalledProcessError as error:
        said = [line.removeprefix("fatal: ") for line in error.stderr.splitlines() if line.strip()]
        if any(line.startswith("not a git repository") for line in said):
            return "unknown (not a git checkout)"
        return f"unknown (git {error.cmd[1]} failed: {said[0] if said else f'exit status {error.returncode}'})"

    changed = sorted(name for name in listed.split("\0") if name and not output(name))
    return head + (f" with uncommitted changes to {changes(changed)}" if changed else "")


def pdk_digest(process="tt"):
    models = kit.models(process)
    files = [models.library, *models.includes, kit.cell_spice()]
    total = hashlib.sha256()
    for path in files:
        total.update(f"{path}\n{kit.digest(path)}\n".encode())
    return total.hexdigest()[:16]


def run_record(command, ngspice, process="tt"):
    return {"commit": commit(), "command": command, "ngspice": ngspice, "pdk_digest": pdk_digest(process)}


def run_line(record):
    return (f"Made by `{record['command']}` at commit {record['commit']}, with {record['ngspice']} "
            f"and PDK files of digest {record['pdk_digest']}.")
