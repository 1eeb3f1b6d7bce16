# ---------------------------------------------------------------------------
# test_runner.py   Workers, session seconds, progress and keys
# ---------------------------------------------------------------------------
import hashlib
import os
import subprocess
import sys

import pytest

from conftest import CASES
from impact_scan import runner, spice
from impact_scan.corners import kit_file
from impact_scan.errors import ScanError
from impact_scan.spice import Deck, Usage, cache_key, run_deck


# ---------------------------------------------------------------------------
# Workers
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("processors", [{0}, {0, 2, 5}])
def test_default_workers_follow_the_affinity(monkeypatch, processors):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: processors)
    assert runner.default_workers() == len(processors)

    opened = []

    class Recording(runner.ThreadPoolExecutor):
        def __init__(self, max_workers):
            opened.append(max_workers)
            super().__init__(max_workers=max_workers)

    monkeypatch.setattr(runner, "ThreadPoolExecutor", Recording)
    monkeypatch.setattr(runner, "run_deck", lambda deck, usage: deck.name)
    assert runner.run_all([Deck("a", ""), Deck("b", "")]) == ["a", "b"]
    assert opened == [len(processors)]


def test_jobs_given_override_the_affinity(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert runner.workers_or_default(5) == 5


def test_no_processor_or_no_worker_is_an_error(monkeypatch):
    with pytest.raises(ScanError, match="IS-321"):
        runner.workers_or_default(0)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set())
    with pytest.raises(ScanError, match="IS-321"):
        runner.default_workers()


# ---------------------------------------------------------------------------
# Session seconds
# ---------------------------------------------------------------------------
def test_core_seconds_of_a_real_run_are_within_its_wall_seconds(one_point, typ, tmp_path):
    usage = Usage()
    run_deck(one_point(typ), tmp_path / "cache", tmp_path / "runs", usage)
    assert not usage.cached
    assert 0 < usage.core <= usage.wall * 1.1

    replayed = Usage()
    run_deck(one_point(typ), tmp_path / "cache", tmp_path / "runs", replayed)
    assert replayed.cached and replayed.core == 0


def test_failed_session_raises_its_number_with_its_seconds(one_point, typ, own_cache):
    deck = one_point(typ)
    broken = Deck("broken one", deck.text.replace(str(kit_file("netlist")), str(CASES / "broken_netlist.spice")))
    usage = Usage()
    with pytest.raises(ScanError, match=r"IS-31\d broken one"):
        run_deck(broken, usage=usage)
    assert usage.wall > 0 and usage.core > 0

    usages = []
    with runner.stage("test", own_cache / "times" / "test.sessions.tsv"):
        with pytest.raises(ScanError, match="IS-320 1 of 2 decks failed"):
            runner.run_all([deck, broken], workers=2, usages=usages)
    assert len(usages) == 2 and all(usage.wall > 0 for usage in usages)
    logged = {session["deck"]: session for session in runner.read_sessions(own_cache / "times" / "test.sessions.tsv")}
    assert logged["broken one"]["status"] == "failed" and logged["broken one"]["core"] > 0
    assert logged[deck.name]["status"] == "run"


@pytest.mark.parametrize("line", ["a\trun\t4\t1.0\n", "a\tslow\t4\t1.0\t0.5\n", "a\trun\t4\tfast\t0.5\n",
                                  "a\trun\t4\t1.0\t-0.5\n", "a\trun\t4\t1.0\t0.5\tmore\n"])
def test_garbled_session_line_is_an_error(tmp_path, line):
    path = tmp_path / "lib.sessions.tsv"
    path.write_text(runner.SESSION_COLUMNS + "\n" + line)
    with pytest.raises(ScanError, match="IS-323.*:2: unparsed"):
        runner.read_sessions(path)


def test_missing_or_headless_session_log_is_an_error(tmp_path):
    with pytest.raises(ScanError, match="IS-322"):
        runner.read_sessions(tmp_path / "none.tsv")
    (tmp_path / "bare.tsv").write_text("a\trun\t4\t1.0\t0.5\n")
    with pytest.raises(ScanError, match="IS-323"):
        runner.read_sessions(tmp_path / "bare.tsv")


# ---------------------------------------------------------------------------
# Progress
# ---------------------------------------------------------------------------
class Clock:
    def __init__(self):
        self.now = 0.0

    def __call__(self):
        return self.now


def progress(weights, every=10.0):
    clock, lines = Clock(), []
    return runner.Progress("lib", weights, clock, lines.append, every), clock, lines


def test_estimate_weighs_sessions_of_unequal_length_in_either_order():
    # weights 3 and 1 on one worker: 3 s then 1 s, or 1 s then 3 s
    long_first, clock, _ = progress([3, 1])
    clock.now = 3.0
    long_first.end(0, cached=False)
    assert long_first.left(3.0) == pytest.approx(1.0)

    short_first, clock, _ = progress([3, 1])
    clock.now = 1.0
    short_first.end(1, cached=False)
    assert short_first.left(1.0) == pytest.approx(3.0)


def test_cached_sessions_leave_the_estimate_to_the_sessions_run():
    tracker, clock, _ = progress([2, 2, 4])
    clock.now = 0.01
    tracker.end(0, cached=True)
    assert tracker.left(0.01) is None
    clock.now = 4.01
    tracker.end(2, cached=False)
    # 4 weight in 4.01 s leaves 2 weight, about 2 s
    assert tracker.left(4.01) == pytest.approx(2.005)


def test_lines_come_at_most_every_ten_seconds_and_after_the_last():
    tracker, clock, lines = progress([1] * 5)
    for index, now in enumerate((4.0, 9.9, 10.0, 19.9, 21.0)):
        clock.now = now
        tracker.end(index, cached=False)
    assert lines == ["lib: 3 of 5 sessions done, 10 s spent, about 7 s left",
                     "lib: 5 of 5 sessions done, 21 s spent"]


def test_clock_text_reads_seconds_minutes_and_hours():
    assert [runner.clock_text(seconds) for seconds in (59.4, 60, 754, 3600, 7325)] == \
        ["59 s", "1 min 00 s", "12 min 34 s", "1 h 00 min", "2 h 02 min"]


# ---------------------------------------------------------------------------
# Cache keys
# ---------------------------------------------------------------------------
def test_keys_agree_within_one_process_and_across_two(one_point, typ):
    text = one_point(typ).text
    first = cache_key(text)
    assert cache_key(text) == first
    script = "import sys; from impact_scan.spice import cache_key; print(cache_key(sys.stdin.read()))"
    other = subprocess.run([sys.executable, "-c", script], input=text, capture_output=True, text=True, check=True)
    assert other.stdout.strip() == first


def test_key_is_the_digest_of_deck_files_and_version_in_order(tmp_path):
    inner = tmp_path / "inner.lib"
    inner.write_text("* inner\n")
    outer = tmp_path / "outer.lib"
    outer.write_text(f".include {inner}\n")
    deck = f"* deck\n.lib {outer} tt\n.temp 25\n"
    init = tmp_path / ".spiceinit"
    init.write_text("set ngbehavior=hsa\n")
    expected = hashlib.sha256()
    for part in (deck, init.read_text(), str(outer), outer.read_text(), str(inner), inner.read_text(),
                 spice.ngspice_version()):
        expected.update(part.encode())
    assert cache_key(deck, init) == expected.hexdigest()


def test_model_file_is_read_again_when_its_time_changes(tmp_path):
    model = tmp_path / "model.lib"
    model.write_text("* one\n")
    first = spice.model_file(model)
    assert spice.model_file(model) is first
    stamp = model.stat().st_mtime_ns
    model.write_text("* two\n")
    os.utime(model, ns=(stamp + 10**9, stamp + 10**9))
    assert spice.model_file(model).data == b"* two\n"
