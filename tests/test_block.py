# ------------------------------------------------------------------------------
# test_block.py    routed block figures read from DEF
# ------------------------------------------------------------------------------

import re
from collections import Counter
from pathlib import Path

import pytest

from adroit import block
from adroit.block import BlockError

ROOT = Path(__file__).parent.parent
LEFS = sorted((ROOT / "lef").glob("*.lef"))


@pytest.fixture
def read(cases):
    return lambda name: block.read(cases / "block" / name, 3.36)


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

def test_wires_by_track_in_both_row_orientations(read):
    small = read("small.def")
    assert small.wires == Counter({1: 2, 3: 1, 7: 2})
    assert small.off_track == 1


def test_rail_tracks_missing_in_either_order():
    assert block.missing_tracks(_wires({1: 3})) == [7]
    assert block.missing_tracks(_wires({7: 3})) == [1]
    assert block.missing_tracks(_wires({1: 1, 7: 1})) == []


def run(cases, name, pending):
    return block.main([str(cases / "block" / name), "--lef", *map(str, LEFS),
                       "--pending", str(cases / "block" / pending)])


def test_block_without_track_7_fails(cases, capsys):
    assert run(cases, "no_track_7.def", "pending_none") == 1
    assert "track 7" in capsys.readouterr().err


def test_block_with_both_rail_tracks_passes(cases, capsys):
    assert run(cases, "small.def", "pending_none") == 0
    assert "utilisation                    40.0 %" in capsys.readouterr().out


def test_bare_track_listed_in_the_open_list_is_a_listed_miss(cases, capsys):
    assert run(cases, "no_track_7.def", "pending_track_7") == 0
    assert "listed miss: no Metal1 wire runs on track 7" in capsys.readouterr().out


def test_listed_track_that_carries_wires_fails(cases, capsys):
    assert run(cases, "small.def", "pending_track_7") == 1
    assert "names track 7 of small as bare, but it carries wires" in capsys.readouterr().err


@pytest.mark.parametrize("pending, says", [
    ("pending_track_3",   "names track 3, which is not beside a rail"),
    ("pending_no_reason", "gives no reason"),
    ("pending_absent",    "open list .* is missing"),
])
def test_unreadable_open_list_fails(cases, capsys, pending, says):
    assert run(cases, "no_track_7.def", pending) == 1
    assert re.search(says, capsys.readouterr().err)


def _wires(counts):
    return block.Block("b", 1000, (0, 0, 1, 1), [], Counter(), Counter(counts))


# ------------------------------------------------------------------------------
# Areas by hand
# ------------------------------------------------------------------------------

def test_utilisation_by_hand(read):
    numbers = block.figures(read("small.def"), block.sizes(LEFS), "adroit_site")

    # two inverters of 1.44 um and a tap of 0.96 um, 3.36 um high, in 10 sites by 2 rows
    cells = (2 * 1.44 + 0.96) * 3.36
    assert numbers["cells_um2"] == pytest.approx(cells)
    assert numbers["core_um2"] == pytest.approx(4.8 * 6.72)
    assert numbers["utilisation"] == pytest.approx(cells / (4.8 * 6.72))


# ------------------------------------------------------------------------------
# Unreadable inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, says", [
    ("cut_off.def",        "cut off"),
    ("count_mismatch.def", "COMPONENTS says 7 and holds 6"),
    ("row_two_high.def",   "unread row"),
    ("no_nets.def",        "no NETS section"),
    ("absent.def",         "missing"),
    ("garbled_wire.def",   "unread Metal1 wire at y '42O'"),
])
def test_unreadable_block_fails(read, name, says):
    with pytest.raises(BlockError, match=says):
        read(name)


def test_master_without_lef_fails(read):
    with pytest.raises(BlockError, match="ad_welltap"):
        block.figures(read("unknown_master.def"), block.sizes(LEFS), "adroit_site")


def test_lef_without_size_fails(cases):
    with pytest.raises(BlockError, match="adroit_site has no SIZE"):
        block.sizes([cases / "block" / "no_size.lef"])


def test_lef_without_the_site_fails(cases, capsys):
    lefs = [str(path) for path in LEFS if path.name != "adroit_site.lef"]
    assert block.main([str(cases / "block" / "small.def"), "--lef", *lefs,
                       "--pending", str(cases / "block" / "pending_none")]) == 1
    assert "no LEF gives the site adroit_site" in capsys.readouterr().err
