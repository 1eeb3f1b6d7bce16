# ---------------------------------------------------------------------------
# test_spice.py   Deck filling, runs, output parsing and the cache
# ---------------------------------------------------------------------------
import shutil

import pytest

from conftest import CASES
from impact_scan import corners, runner, spice
from impact_scan.corners import kit_file
from impact_scan.errors import ScanError
from impact_scan.spice import Deck, cache_key, fill, parse_output, run_deck


# ---------------------------------------------------------------------------
# Filling
# ---------------------------------------------------------------------------
def test_deck_without_temp_is_refused(monkeypatch):
    monkeypatch.setattr(spice, "DECKS", CASES)
    with pytest.raises(ScanError, match="sets no .temp"):
        fill("no_temp.sp", {"models": "m.lib", "section": "mos_tt", "netlist": "n.spice", "vdd": "1.2"})


def test_deck_missing_a_value_is_refused():
    with pytest.raises(ScanError, match="needs a value for 'cell'"):
        fill("arc.sp", {"corner": "typ_1p20V_25C"})


def test_control_variables_are_left_to_ngspice(one_point, typ):
    text = one_point(typ).text
    assert "alterparam level0 = $&value" in text and "${" not in text


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
GOOD = "point/0/0/0/t1 = 1E-10\npoint/0/0/0/t2 = 2.5E-10\nsession/complete = 1\n"


def test_result_lines_are_read():
    assert parse_output("deck", "Circuit: x\n" + GOOD) == {
        "point/0/0/0/t1": 1e-10, "point/0/0/0/t2": 2.5e-10, "session/complete": 1.0}


@pytest.mark.parametrize("line", ["point/0/0/0/cross_mid_1 =", "point/0/0/0/t1 = 1E-10 trig=3",
                                  "point/0/x/0/t1 = 1", "point/0/0/0/t1 = fast"])
def test_garbled_result_line_is_an_error(line):
    with pytest.raises(ScanError, match="unparsed"):
        parse_output("deck", GOOD.replace("point/0/0/0/t2 = 2.5E-10", line))


def test_error_line_is_an_error():
    with pytest.raises(ScanError, match="error at line 2"):
        parse_output("deck", "point/0/0/0/t1 = 1\nError: measure level_3 find(AT) : out of interval\n"
                             "session/complete = 1\n")


def test_session_cut_short_is_an_error():
    with pytest.raises(ScanError, match="did not complete"):
        parse_output("deck", GOOD.replace("session/complete = 1\n", ""))


# ---------------------------------------------------------------------------
# Cache key
# ---------------------------------------------------------------------------
def test_two_corners_never_share_a_key(one_point):
    keys = {cache_key(one_point(corner).text) for corner in corners.corners().values()
            if corner.shipped}
    assert len(keys) == 6


def test_changed_model_file_changes_the_key(one_point, typ, tmp_path):
    models = tmp_path / "models"
    shutil.copytree(kit_file("models").parent, models)
    text = one_point(typ).text.replace(str(kit_file("models")), str(models / "cornerMOSlv.lib"))
    before = cache_key(text)
    with open(models / "sg13g2_moslv_mod.lib", "a") as stream:
        stream.write("* one more line\n")
    assert cache_key(text) != before


def test_changed_netlist_changes_the_key(one_point, typ, tmp_path):
    netlist = tmp_path / "cells.spice"
    shutil.copy(kit_file("netlist"), netlist)
    text = one_point(typ).text.replace(str(kit_file("netlist")), str(netlist))
    before = cache_key(text)
    netlist.write_text(netlist.read_text().replace("w=740.00n", "w=750.00n", 1))
    assert cache_key(text) != before


def test_missing_included_file_is_an_error():
    with pytest.raises(ScanError, match="missing file"):
        cache_key(".include /nonexistent/cells.spice\n.temp 25\n")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def test_broken_netlist_fails_and_is_not_cached(one_point, typ, tmp_path):
    deck = one_point(typ)
    broken = Deck(deck.name, deck.text.replace(str(kit_file("netlist")), str(CASES / "broken_netlist.spice")),
                  deck.check)
    with pytest.raises(ScanError, match="sg13g2_inv_1 at typ_1p20V_25C"):
        run_deck(broken, tmp_path / "cache", tmp_path / "runs")
    assert not (tmp_path / "cache").exists() or not any((tmp_path / "cache").iterdir())


def test_complete_run_is_cached_and_replayed(one_point, typ, tmp_path):
    deck = one_point(typ)
    first = run_deck(deck, tmp_path / "cache", tmp_path / "runs")
    assert len(list((tmp_path / "cache").glob("*.json"))) == 1
    shutil.rmtree(tmp_path / "runs")
    assert run_deck(deck, tmp_path / "cache", tmp_path / "runs") == first
    assert not (tmp_path / "runs").exists()


def test_runner_reports_every_failed_deck(one_point, typ, own_cache):
    deck = one_point(typ)
    broken = Deck("broken one", deck.text.replace(str(kit_file("netlist")), str(CASES / "broken_netlist.spice")))
    with pytest.raises(ScanError, match="1 of 2 decks failed:\n  .*broken one"):
        runner.run_all([deck, broken], workers=2)


def test_grouped_runs_come_back_to_their_own_group(monkeypatch):
    monkeypatch.setattr(runner, "run_deck", lambda deck, usage: deck.name)
    groups = [[Deck("a1", ""), Deck("a2", ""), Deck("a3", "")], [Deck("b1", "")], [Deck("c1", ""), Deck("c2", "")]]
    assert runner.run_groups(groups, workers=2) == [["a1", "a2", "a3"], ["b1"], ["c1", "c2"]]
