import contextlib
import dataclasses
import hashlib
import json
import math
import sqlite3
import time
from pathlib import Path

from .. import paths


class CacheError(Exception):
    pass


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
        self.connection = None

        # check every page before anything writes to the file, on a connection that is closed again so that
        # the pages it read are not held
        try:
            with contextlib.closing(sqlite3.connect(self.path, timeout=60)) as connection:
                faults = [row[0] for row in connection.execute("pragma quick_check") if row[0] != "ok"]
        except sqlite3.Error as error:
            raise self.unusable(error) from None
        if faults:
            raise self.unusable(f"SQLite's quick_check reports {faults[0].splitlines()[-1]}")

        # other engines (a sweep and a test run) can share the file, so wait for their writes
        try:
            self.connection = sqlite3.connect(self.path, timeout=60)
            self.connection.execute("pragma journal_mode=wal")
            with self.connection:
                self.connection.execute("begin immediate")
                layout = self.connection.execute("pragma user_version").fetchone()[0]
                if layout < LAYOUT:
                    self.connection.execute("drop table if exists results")
                    self.connection.execute(f"pragma user_version = {LAYOUT}")
                if layout <= LAYOUT:
                    self.connection.execute(SCHEMA)
        except sqlite3.Error as error:
            self.close()
            raise self.unusable(error) from None

        # a newer layout is left as it is, because the checkout that wrote it may still use it
        if layout > LAYOUT:
            self.close()
            raise self.unusable(f"it holds layout {layout}, newer than layout {LAYOUT} of this checkout")

    def unusable(self, cause):
        return CacheError(f"{self.path} cannot be used as the result cache ({cause}). "
                          "Run with --no-cache, or move the file aside to start an empty cache.")

    def lookup(self, key):
        """The stored run of a key, with temps and supply None when they cannot be read."""
        try:
            row = self.connection.execute(
                "select name, ok, value, error, temps, supply, seconds, stored from results where key = ?",
                (key,)).fetchone()
        except sqlite3.Error as error:
            raise self.unusable(error) from None
        if row is None:
            return None
        name, ok, value, error, temps, supply, seconds, stored = row
        temps, supply = parse_conditions(temps, supply) or (None, None)
        try:
            value = json.loads(value) if ok else None
        except (TypeError, ValueError) as error:
            raise self.unusable(f"the value of {name} is not JSON: {error}") from None
        return Entry(name, bool(ok), value, error, temps, supply, seconds, stored)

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
        try:
            with self.connection:
                self.connection.execute(
                    "insert into results (key, name, ok, value, error, temps, supply, seconds, stored) "
                    "values (?, ?, ?, ?, ?, ?, ?, ?, ?) "
                    "on conflict (key) do update set name = excluded.name, ok = excluded.ok, value = excluded.value, "
                    "error = excluded.error, temps = excluded.temps, supply = excluded.supply, "
                    "seconds = excluded.seconds, stored = excluded.stored "
                    "where excluded.ok or not results.ok",
                    (key, name, int(bool(ok)), text, error, temps, supply, float(seconds), time.time()))
        except sqlite3.Error as error:
            raise self.unusable(error) from None

    def close(self):
        if self.connection is not None:
            self.connection.close()
            self.connection = None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
