import dataclasses
import hashlib
import json
import math
import sqlite3
import time
from pathlib import Path

from .. import paths

def default_path():
    return paths.BUILD / "cache" / "results.sqlite"

# an older layout is dropped, not migrated, because every row can be run again
LAYOUT = 2

SCHEMA = """
create table if not exists results (
    key text primary key,
    name text not null,
    ok integer not null,
    value text,
    error text,
    temps text,
    supply real,
    seconds real not null,
    stored real not null
)
"""


def key(deck, digests, ngspice, reduction, version, options):
    """The SHA-256 that names one reduced run.

    digests maps every file that the deck includes to the SHA-256 of its content.
    """
    record = {
        "deck": deck,
        "includes": [[str(path), digest] for path, digest in digests.items()],
        "ngspice": ngspice,
        "reduction": reduction,
        "version": version,
        "options": sorted([str(name), value] for name, value in options),
    }
    text = json.dumps(record, sort_keys=True, default=repr)
    return hashlib.sha256(text.encode()).hexdigest()


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def conditions(temps, supply):
    """(temps, supply) of a run when both were read back as finite numbers, else None."""
    if not isinstance(temps, (list, tuple)) or not temps or not all(map(finite, temps)) or not finite(supply):
        return None
    return tuple(float(temp) for temp in temps), float(supply)


def parse_conditions(temps, supply):
    try:
        temps = json.loads(temps)
    except (TypeError, ValueError):
        return None
    return conditions(temps, supply)


@dataclasses.dataclass(frozen=True)
class Entry:
    name: str
    ok: bool
    value: dict | None
    error: str | None
    temps: tuple | None
    supply: float | None
    seconds: float
    stored: float


class Cache:
    def __init__(self, path=None):
        path = path or default_path()
        self.path = Path(path)
        self.path.parent.mkdir(parents=True, exist_ok=True)

        # other engines (a sweep and a test run) can share the file, so wait for their writes
        self.connection = sqlite3.connect(self.path, timeout=60)
        self.connection.execute("pragma journal_mode=wal")
        with self.connection:
            self.connection.execute("begin immediate")
            if self.connection.execute("pragma user_version").fetchone()[0] != LAYOUT:
                self.connection.execute("drop table if exists results")
                self.connection.execute(f"pragma user_version = {LAYOUT}")
            self.connection.execute(SCHEMA)

    def lookup(self, key):
        """The stored run of a key, with temps and supply None when they cannot be read."""
        row = self.connection.execute(
            "select name, ok, value, error, temps, supply, seconds, stored from results where key = ?",
            (key,)).fetchone()
        if row is None:
            return None
        name, ok, value, error, temps, supply, seconds, stored = row
        temps, supply = parse_conditions(temps, supply) or (None, None)
        return Entry(name, bool(ok), json.loads(value) if ok else None, error, temps, supply, seconds, stored)

    def value(self, key):
        """A stored value, or None when the key is unknown or its last run failed."""
        entry = self.lookup(key)
        return entry.value if entry and entry.ok else None

    def store(self, key, name, ok, value, error, seconds, temps, supply):
        """Keep one run. A pass needs the temperatures and supply read back from it, a failure keeps neither."""
        if ok:
            read_back = conditions(temps, supply)
            if read_back is None:
                raise ValueError(f"pass of {name} stored without its read-back temperature and supply")
            text, error = json.dumps(value, allow_nan=False), None
            temps, supply = json.dumps(read_back[0]), read_back[1]
        else:
            if not error:
                raise ValueError(f"failure of {name} stored without a message")
            text, temps, supply = None, None, None

        # a failure never replaces a pass, because under an equal key it comes from the job's temperature and
        # supply or from a lost worker, and the pass still holds for the jobs that match it
        with self.connection:
            self.connection.execute(
                "insert into results (key, name, ok, value, error, temps, supply, seconds, stored) "
                "values (?, ?, ?, ?, ?, ?, ?, ?, ?) "
                "on conflict (key) do update set name = excluded.name, ok = excluded.ok, value = excluded.value, "
                "error = excluded.error, temps = excluded.temps, supply = excluded.supply, "
                "seconds = excluded.seconds, stored = excluded.stored "
                "where excluded.ok or not results.ok",
                (key, name, int(bool(ok)), text, error, temps, supply, float(seconds), time.time()))

    def close(self):
        self.connection.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
