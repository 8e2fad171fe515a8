import contextlib
import sqlite3

import pytest

from conftest import rc_job
from urchin_ring import cli
from urchin_ring.simulation import cache, engine

BASE = dict(deck="* deck\n.end\n", digests={"/models/a.spice": "1" * 64}, ngspice="ngspice-45",
            reduction="urchin_ring.vco.sweep:reduce_wave", version=1, options=(("edges", 4),))


@pytest.mark.parametrize("name, changed", [
    ("deck", "* deck\n.temp 85\n.end\n"),
    ("digests", {"/models/a.spice": "2" * 64}),
    ("ngspice", "ngspice-44"),
    ("reduction", "urchin_ring.vco.sweep:reduce_bias"),
    ("version", 2),
    ("options", (("edges", 6),)),
])
def test_key_covers_every_input(name, changed):
    assert cache.key(**BASE) == cache.key(**BASE)
    assert cache.key(**{**BASE, name: changed}) != cache.key(**BASE)


def test_failure_is_never_a_value(tmp_path):
    with cache.Cache(tmp_path / "results.sqlite") as store:
        store.store("good", "good", True, {"vout": 1.0}, None, 0.5, [27.0], 1.8)
        store.store("bad", "bad", False, None, "job bad failed: no analysis ran", 0.5, None, None)
        assert store.value("good") == {"vout": 1.0}
        assert store.value("bad") is None
        assert store.lookup("bad").error == "job bad failed: no analysis ran"
        with pytest.raises(ValueError):
            store.store("bad", "bad", True, {"vout": float("nan")}, None, 0.5, [27.0], 1.8)


@pytest.mark.parametrize("temps, supply", [
    (None, 1.8), ([], 1.8), ([27.0, float("nan")], 1.8), (["27"], 1.8), ([True], 1.8),
    ([27.0], None), ([27.0], float("inf")), ([27.0], "1.8"),
])
def test_pass_needs_its_conditions(tmp_path, temps, supply):
    with cache.Cache(tmp_path / "results.sqlite") as store:
        with pytest.raises(ValueError, match="read-back temperature and supply"):
            store.store("good", "good", True, {"vout": 1.0}, None, 0.5, temps, supply)
        assert store.lookup("good") is None


def test_failure_never_replaces_a_pass(tmp_path):
    with cache.Cache(tmp_path / "results.sqlite") as store:
        store.store("rc", "good", True, {"vout": 1.0}, None, 0.5, [27.0], 1.8)
        store.store("rc", "hot", False, None, "job hot failed: TEMP", 0.5, [27.0], 1.8)
        assert store.lookup("rc") == cache.Entry("good", True, {"vout": 1.0}, None, (27.0,), 1.8, 0.5,
                                                 store.lookup("rc").stored)

        store.store("other", "bad", False, None, "job bad failed: no analysis ran", 0.5, None, None)
        store.store("other", "good", True, {"vout": 2.0}, None, 0.5, [85.0, 85.0], 1.62)
        entry = store.lookup("other")
        assert entry.ok and entry.value == {"vout": 2.0} and entry.temps == (85.0, 85.0) and entry.supply == 1.62


def test_older_layout_is_dropped(tmp_path):
    path = tmp_path / "results.sqlite"
    with sqlite3.connect(path) as connection:
        connection.execute("create table results (key text primary key, name text not null, ok integer not null, "
                           "value text, error text, seconds real not null, stored real not null)")
        connection.execute("insert into results values ('rc', 'good', 1, '{\"vout\": 1.0}', null, 0.5, 0.0)")
    connection.close()

    with cache.Cache(path) as store:
        assert store.lookup("rc") is None
        store.store("rc", "good", True, {"vout": 1.0}, None, 0.5, [27.0], 1.8)
    with cache.Cache(path) as store:
        assert store.lookup("rc").temps == (27.0,)
        assert store.connection.execute("pragma user_version").fetchone()[0] == cache.LAYOUT


def test_engine_cache_follows_included_files(tmp_path):
    parameters = tmp_path / "load.spice"
    parameters.write_text(".param rload=1k\n")
    job = rc_job("rc", resistance="{rload}", includes=[parameters])
    broken = rc_job("broken", reduction="conftest:missing_vector")
    settings = dict(jobs=2, cache=tmp_path / "results.sqlite", run_root=tmp_path / "runs", log=None)

    with engine.Engine(**settings) as running:
        first, failed = running.run([job, broken])
    assert first.ok and not first.cached
    assert not failed.ok and "no vector nosuch in plot tran1" in failed.error

    # unchanged
    with engine.Engine(**settings) as running:
        second, failed_again = running.run([job, broken])
        stored = running.cache.lookup(running.key(broken))
    assert second.cached and second.value == first.value
    assert not failed_again.cached and not failed_again.ok
    assert not stored.ok and stored.value is None and stored.error == failed_again.error

    # edited include
    parameters.write_text(".param rload=2k\n")
    with engine.Engine(**settings) as running:
        [third] = running.run([job])
    assert third.ok and not third.cached
    assert third.value["vout"] < first.value["vout"]


# read-back conditions on a hit

def test_mismatched_job_fails_on_a_hit(tmp_path):
    good = rc_job("good")
    hot = rc_job("hot", temp=85.0, deck_temp=27.0)
    low = rc_job("low", vdd=1.62, deck_vdd=1.8)
    runs = tmp_path / "runs"
    with engine.Engine(jobs=1, cache=False, run_root=runs, log=None) as running:
        fresh = running.run([hot, low])
    with engine.Engine(jobs=1, cache=tmp_path / "results.sqlite", run_root=runs, log=None) as running:
        [filled] = running.run([good])
        served = running.run([hot, low, good])
        stored = running.cache.lookup(running.key(good))

    assert filled.ok and not filled.cached
    assert "TEMP = 27 C" in fresh[0].error and "85 C" in fresh[0].error
    assert "vpwr is 1.8 V" in fresh[1].error and "1.62 V" in fresh[1].error
    for result, expected in zip(served[:2], fresh):
        assert not result.ok and result.cached and result.value is None
        assert result.error == expected.error

    # the failed hits leave the pass in place
    assert served[2].ok and served[2].cached and served[2].value == filled.value
    assert stored.ok and stored.value == filled.value and stored.temps == (27.0,) and stored.supply == 1.8


NEAR = [
    (dict(temp=27 + 2e-6), False),
    (dict(temp=27 - 2e-6), False),
    (dict(temp=27 + 0.5e-6), True),
    (dict(temp=27 - 0.5e-6), True),
    (dict(vdd=1.8 + 2e-9), False),
    (dict(vdd=1.8 - 2e-9), False),
    (dict(vdd=1.8 + 0.5e-9), True),
    (dict(vdd=1.8 - 0.5e-9), True),
]


def test_hit_is_compared_at_the_tolerance(tmp_path):
    jobs = [rc_job(f"near{index}", deck_temp=27.0, deck_vdd=1.8, **values) for index, (values, _) in enumerate(NEAR)]
    runs = tmp_path / "runs"
    with engine.Engine(jobs=1, cache=False, run_root=runs, log=None) as running:
        fresh = running.run(jobs)
    with engine.Engine(jobs=1, cache=tmp_path / "results.sqlite", run_root=runs, log=None) as running:
        [filled] = running.run([rc_job("good")])
        served = running.run(jobs)

    assert filled.ok
    assert [result.ok for result in fresh] == [passes for _, passes in NEAR]
    assert [result.ok for result in served] == [passes for _, passes in NEAR]
    assert all(result.cached for result in served)
    assert [result.error for result in served] == [result.error for result in fresh]


def test_failed_run_leaves_the_pass_of_its_batch(tmp_path):
    good, hot = rc_job("good"), rc_job("hot", temp=85.0, deck_temp=27.0)
    with engine.Engine(jobs=1, cache=tmp_path / "results.sqlite", run_root=tmp_path / "runs", log=None) as running:
        first = running.run([good, hot])
        [again] = running.run([good])
    assert [result.ok for result in first] == [True, False] and not any(result.cached for result in first)
    assert again.ok and again.cached


@pytest.mark.parametrize("temps, supply", [
    (None, 1.8), ("[]", 1.8), ("27", 1.8), ("[27", 1.8), ('["27"]', 1.8), ("[NaN]", 1.8), ("[1e999]", 1.8),
    ('{"tran": 27}', 1.8), ("[27.0]", None), ("[27.0]", "1.8 V"), ("[27.0]", b"1.8"),
])
def test_unreadable_conditions_are_run_again(tmp_path, temps, supply):
    good, hot = rc_job("good"), rc_job("hot", temp=85.0, deck_temp=27.0)
    with engine.Engine(jobs=1, cache=tmp_path / "results.sqlite", run_root=tmp_path / "runs", log=None) as running:
        [filled] = running.run([good])
        key = running.key(good)
        with running.cache.connection as connection:
            connection.execute("update results set temps = ?, supply = ? where key = ?", (temps, supply, key))
        garbled = running.cache.lookup(key)
        served = running.run([hot, good])
        repaired = running.cache.lookup(key)

    assert filled.ok and garbled.ok and garbled.temps is None and garbled.supply is None
    hot_result, good_result = served
    assert not hot_result.ok and not hot_result.cached and "TEMP = 27 C" in hot_result.error
    assert good_result.ok and not good_result.cached and good_result.value == filled.value
    assert repaired.temps == (27.0,) and repaired.supply == 1.8


# damaged files

def filled(path, count=4):
    with cache.Cache(path) as store:
        for number in range(count):
            store.store(f"key{number}", f"job{number}", True, {"vout": float(number)}, None, 0.5, [27.0], 1.8)
    return path


def page_offset(path, name):
    """Byte offset of the root page of a table or index."""
    with contextlib.closing(sqlite3.connect(path)) as connection:
        page = connection.execute("select rootpage from sqlite_schema where name = ?", (name,)).fetchone()[0]
        size = connection.execute("pragma page_size").fetchone()[0]
    return (page - 1) * size, size


def overwrite(path, offset, count=8):
    data = bytearray(path.read_bytes())
    data[offset:offset + count] = b"\xff" * count
    path.write_bytes(bytes(data))
    return path.read_bytes()


# the SQLite header, the b-tree headers of the table and its key index, and the last rows of the table
SPOTS = {
    "header": lambda path: (0, 16),
    "table page": lambda path: (page_offset(path, "results")[0], 8),
    "index page": lambda path: (page_offset(path, "sqlite_autoindex_results_1")[0], 8),
    "rows": lambda path: (sum(page_offset(path, "results")) - 16, 16),
}


def unusable(message, path):
    assert str(path) in message and "--no-cache" in message and "move the file aside" in message


@pytest.mark.parametrize("spot", SPOTS)
def test_damaged_cache_is_named_and_kept(tmp_path, spot):
    path = filled(tmp_path / "results.sqlite")
    assert path.stat().st_size > 2 * 4096
    before = overwrite(path, *SPOTS[spot](path))

    with pytest.raises(cache.CacheError) as raised:
        cache.Cache(path)
    unusable(str(raised.value), path)
    assert path.read_bytes() == before
    assert list(tmp_path.iterdir()) == [path]


def test_damage_after_opening_fails_lookup_and_store(tmp_path):
    path = filled(tmp_path / "results.sqlite")
    store = cache.Cache(path)
    before = overwrite(path, *SPOTS["index page"](path))

    with pytest.raises(cache.CacheError) as looked_up:
        store.lookup("key1")
    with pytest.raises(cache.CacheError) as stored:
        store.store("key9", "job9", True, {"vout": 9.0}, None, 0.5, [27.0], 1.8)
    store.close()
    unusable(str(looked_up.value), path)
    unusable(str(stored.value), path)
    assert path.read_bytes() == before


def test_value_that_is_not_json_is_named(tmp_path):
    path = filled(tmp_path / "results.sqlite")
    with contextlib.closing(sqlite3.connect(path)) as connection, connection:
        connection.execute("update results set value = '{\"vout\": 1.' where key = 'key1'")
    before = path.read_bytes()

    with cache.Cache(path) as store:
        assert store.value("key2") == {"vout": 2.0}
        with pytest.raises(cache.CacheError) as raised:
            store.lookup("key1")
    unusable(str(raised.value), path)
    assert "job1" in str(raised.value)
    assert path.read_bytes() == before


def test_file_that_is_not_sqlite_is_kept(tmp_path):
    path = tmp_path / "results.sqlite"
    path.write_text("key,value\nkey1,1.0\n" * 40)
    before = path.read_bytes()
    with pytest.raises(cache.CacheError, match="file is not a database") as raised:
        cache.Cache(path)
    unusable(str(raised.value), path)
    assert path.read_bytes() == before


def test_empty_file_starts_an_empty_cache(tmp_path):
    # SQLite reads a file of no bytes as a new database, and there is nothing in it to lose
    path = tmp_path / "results.sqlite"
    path.touch()
    with cache.Cache(path) as store:
        assert store.lookup("key1") is None
        store.store("key1", "job1", True, {"vout": 1.0}, None, 0.5, [27.0], 1.8)
    with cache.Cache(path) as store:
        assert store.value("key1") == {"vout": 1.0}


def test_newer_layout_is_kept(tmp_path):
    path = filled(tmp_path / "results.sqlite")
    with contextlib.closing(sqlite3.connect(path)) as connection:
        connection.execute(f"pragma user_version = {cache.LAYOUT + 1}")
    before = path.read_bytes()
    with pytest.raises(cache.CacheError, match=f"layout {cache.LAYOUT + 1}, newer than layout {cache.LAYOUT}") as raised:
        cache.Cache(path)
    unusable(str(raised.value), path)
    assert path.read_bytes() == before
    with contextlib.closing(sqlite3.connect(path)) as connection:
        assert connection.execute("select count(*) from results").fetchone()[0] == 4


@pytest.mark.parametrize("spot", ["header", "table page", "rows", "not sqlite"])
def test_cells_command_names_a_damaged_cache(tmp_path, monkeypatch, capsys, spot):
    path = tmp_path / "cache" / "results.sqlite"
    path.parent.mkdir()
    if spot == "not sqlite":
        path.write_text("not a database\n" * 100)
        before = path.read_bytes()
    else:
        before = overwrite(filled(path), *SPOTS[spot](path))
    monkeypatch.setattr(cache, "default_path", lambda: path)

    # nothing may reach ngspice, whatever the cache does
    monkeypatch.setattr(engine.Engine, "ngspice_version", lambda self: "ngspice-test")
    monkeypatch.setattr(engine.Engine, "_supervise", lambda self, jobs: pytest.fail("a job was sent to ngspice"))

    code = cli.main(["cells", "--cell", "sky130_fd_sc_hd__inv_2", "--jobs", "1", "--out", str(tmp_path / "liberty")])
    printed = capsys.readouterr()
    assert code == 1
    assert printed.err.startswith(f"urchin: {path} cannot be used as the result cache (")
    unusable(printed.err, path)
    assert "Traceback" not in printed.err + printed.out
    assert path.read_bytes() == before
    assert sorted(path.parent.iterdir()) == [path]
