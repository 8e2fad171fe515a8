import pytest

from conftest import rc_job
from urchin_ring import cache, engine

BASE = dict(deck="* deck\n.end\n", digests={"/models/a.spice": "1" * 64}, ngspice="ngspice-45",
            reduction="urchin_ring.vco:reduce_wave", version=1, options=(("edges", 4),))


@pytest.mark.parametrize("name, changed", [
    ("deck", "* deck\n.temp 85\n.end\n"),
    ("digests", {"/models/a.spice": "2" * 64}),
    ("ngspice", "ngspice-44"),
    ("reduction", "urchin_ring.vco:reduce_bias"),
    ("version", 2),
    ("options", (("edges", 6),)),
])
def test_key_covers_every_input(name, changed):
    assert cache.key(**BASE) == cache.key(**BASE)
    assert cache.key(**{**BASE, name: changed}) != cache.key(**BASE)


def test_failure_is_never_a_value(tmp_path):
    with cache.Cache(tmp_path / "results.sqlite") as store:
        store.store("good", "good", True, {"vout": 1.0}, None, 0.5)
        store.store("bad", "bad", False, None, "job bad failed: no analysis ran", 0.5)
        assert store.value("good") == {"vout": 1.0}
        assert store.value("bad") is None
        assert store.lookup("bad").error == "job bad failed: no analysis ran"
        with pytest.raises(ValueError):
            store.store("bad", "bad", True, {"vout": float("nan")}, None, 0.5)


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
