import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
from bench import BenchError  # noqa: E402


@pytest.fixture
def decks(monkeypatch):
    """run_deck and deck_params replaced by stand-ins that log each deck's start
    and end and the figures that it was given."""
    log, lock = [], threading.Lock()
    given, failing = {}, set()

    def params(name, figures, whole, lock_band_only):
        given[name] = dict(figures)
        return None

    def run(deck, out, corner, params, priority=False):
        name = Path(deck).stem
        with lock:
            log.append(("start", name))
        time.sleep(0.05 if name in ("monitor_bias", "vco") else 0.01)
        if name in failing:
            raise BenchError(f"{name}.sp: ngspice exit 1")
        with lock:
            log.append(("end", name))
        return {f"{name}_figure": 1.0}, None

    monkeypatch.setattr(blocks, "deck_params", params)
    monkeypatch.setattr(blocks, "run_deck", run)
    monkeypatch.setattr(blocks, "ROOT", ROOT)
    return log, given, failing


def test_a_deck_starts_only_after_the_decks_it_needs(decks):
    log, given, _ = decks
    order = ["pfd", "monitor_bias", "vco", "vco_ring", "vco_isf", "pump_transfer"]
    figures = blocks.run_blocks(Path("unused"), "tt_025C_1v80", order)
    assert list(figures) == [f"{name}_figure" for name in order]
    for deck, needs in (("vco", ["monitor_bias"]), ("vco_ring", ["vco"]),
                        ("vco_isf", ["vco_ring", "vco", "monitor_bias"]),
                        ("pump_transfer", ["vco"])):
        for need in needs:
            assert log.index(("end", need)) < log.index(("start", deck))
        assert set(given[deck]) == {f"{name}_figure" for name in blocks.needed(deck)}
    assert given["pfd"] == {}


def test_independent_decks_run_side_by_side(decks):
    log, _, _ = decks
    blocks.run_blocks(Path("unused"), "tt_025C_1v80", ["monitor_bias", "pfd", "clkbuf"])
    assert log.index(("start", "pfd")) < log.index(("end", "monitor_bias"))


def test_a_deck_ahead_of_what_it_needs_is_refused(decks):
    with pytest.raises(BenchError, match="needs the figures of monitor_bias"):
        blocks.run_blocks(Path("unused"), "tt_025C_1v80", ["vco", "monitor_bias"])


def test_a_missing_deck_is_refused(decks):
    with pytest.raises(BenchError, match="missing"):
        blocks.run_blocks(Path("unused"), "tt_025C_1v80", ["pfd", "nodeck"])


def test_needed_follows_the_chain():
    assert blocks.needed("pump_noise") == ["monitor_bias", "vco", "vco_ring"]
    assert blocks.needed("pfd") == []


def test_a_failed_deck_fails_the_bench_and_its_followers(decks):
    log, _, failing = decks
    failing.add("vco")
    with pytest.raises(BenchError, match="vco.sp: ngspice exit 1"):
        blocks.run_blocks(Path("unused"), "tt_025C_1v80", ["monitor_bias", "vco", "vco_ring", "pfd"])
    assert ("start", "vco_ring") not in log
