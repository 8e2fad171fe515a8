import dataclasses
import hashlib
import json
import sqlite3
import time
from pathlib import Path

from . import paths

DEFAULT = paths.BUILD / "cache" / "results.sqlite"

SCHEMA = """
create table if not exists results (
    key text primary key,
    name text not null,
    ok integer not null,
    value text,
    error text,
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


@dataclasses.dataclass(frozen=True)
class Entry:
    name: str
    ok: bool
    value: dict | None
    error: str | None
    seconds: float
    stored: float


class Cache:
    def __init__(self, path=DEFAULT):
        self.path = Path(path)
        self.path.parent.mkdir(parents=True, exist_ok=True)

        # other engines (a sweep and a test run) can share the file, so wait for their writes
        self.connection = sqlite3.connect(self.path, timeout=60)
        self.connection.execute("pragma journal_mode=wal")
        with self.connection:
            self.connection.execute(SCHEMA)

    def lookup(self, key):
        row = self.connection.execute(
            "select name, ok, value, error, seconds, stored from results where key = ?", (key,)).fetchone()
        if row is None:
            return None
        name, ok, value, error, seconds, stored = row
        return Entry(name, bool(ok), json.loads(value) if ok else None, error, seconds, stored)

    def value(self, key):
        """A stored value, or None when the key is unknown or its last run failed."""
        entry = self.lookup(key)
        return entry.value if entry and entry.ok else None

    def store(self, key, name, ok, value, error, seconds):
        if ok:
            text, error = json.dumps(value, allow_nan=False), None
        else:
            text = None
            if not error:
                raise ValueError(f"failure of {name} stored without a message")
        with self.connection:
            self.connection.execute(
                "insert or replace into results (key, name, ok, value, error, seconds, stored) values (?, ?, ?, ?, ?, ?, ?)",
                (key, name, int(bool(ok)), text, error, float(seconds), time.time()))

    def close(self):
        self.connection.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
