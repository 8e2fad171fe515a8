import hashlib
import subprocess

from . import kit
from .. import paths


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=paths.ROOT, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=paths.ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git checkout)"
    return head + (" with uncommitted changes" if dirty else "")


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
