# ------------------------------------------------------------------------------
# test_flow.py    platform tracks, power grid and taps against the template
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from adroit import flow
from adroit.flow import FlowError, differences

ROOT     = Path(__file__).parent.parent
PLATFORM = ROOT / "flow" / "platform"
CONFIG   = ROOT / "flow" / "designs" / "inv_chain" / "config.mk"


@pytest.fixture
def platform(tmp_path, cases):
    """The committed platform folder with one file replaced by a case."""
    def make(case, name):
        folder = tmp_path / "platform"
        shutil.copytree(PLATFORM, folder)
        shutil.copy(cases / "flow" / case, folder / name)
        return folder
    return make


# ------------------------------------------------------------------------------
# Committed files
# ------------------------------------------------------------------------------

def test_committed_platform_follows_the_template(template):
    assert differences(PLATFORM, CONFIG, template) == []


def test_tracks_by_hand():
    wanted = (240, 480, 0, 420)
    assert flow.read_tracks(PLATFORM / "make_tracks.tcl") == {layer: wanted for layer in flow.ROUTING_LAYERS}


def test_tap_distance_by_hand(template):
    # 20 um of LU.a and LU.b, less half of a 3.36 um row, down to 0.48 um sites
    assert flow.tap_distance(template) == 18240


# ------------------------------------------------------------------------------
# Departures from the template
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, name, says", [
    ("make_tracks_metal2_one_pitch_over.tcl", "make_tracks.tcl", "Metal2 tracks"),
    ("make_tracks_kit_metal1.tcl",            "make_tracks.tcl", "Metal1 tracks"),
    ("make_tracks_no_metal5.tcl",             "make_tracks.tcl", "Metal5 tracks are None"),
    ("pdn_kit_followpins.tcl",                "pdn.tcl",         "followpins"),
    ("pdn_metal2_straps.tcl",                 "pdn.tcl",         "straps are on"),
    ("pdn_ring.tcl",                          "pdn.tcl",         "rings"),
    ("tapcell_double_distance.tcl",           "tapcell.tcl",     "tapcell -distance is 36480"),
])
def test_platform_departure_is_found(template, platform, case, name, says):
    found = differences(platform(case, name), CONFIG, template)
    assert len(found) == 1 and says in found[0], found


@pytest.mark.parametrize("case, says", [
    ("config_core_one_track_up.mk",    "row grid"),
    ("config_core_half_site_right.mk", "site grid"),
])
def test_core_off_the_grid_is_found(template, cases, case, says):
    found = differences(PLATFORM, cases / "flow" / case, template)
    assert len(found) == 1 and says in found[0], found


# ------------------------------------------------------------------------------
# Unreadable inputs
# ------------------------------------------------------------------------------

def test_garbled_tracks_fail(template, platform):
    with pytest.raises(FlowError, match="not a length"):
        differences(platform("make_tracks_garbled.tcl", "make_tracks.tcl"), CONFIG, template)


def test_unknown_power_grid_command_fails(template, platform):
    with pytest.raises(FlowError, match="unread line 'add_pdn_strip"):
        differences(platform("pdn_misspelt_command.tcl", "pdn.tcl"), CONFIG, template)


def test_second_tap_command_fails(template, platform):
    with pytest.raises(FlowError, match="2 commands, not one tapcell"):
        differences(platform("tapcell_with_cut_rows.tcl", "tapcell.tcl"), CONFIG, template)


def test_missing_core_area_fails(template, cases):
    with pytest.raises(FlowError, match="no CORE_AREA"):
        differences(PLATFORM, cases / "flow" / "config_no_core_area.mk", template)


def test_missing_platform_file_fails(template, tmp_path):
    shutil.copytree(PLATFORM, tmp_path / "platform")
    (tmp_path / "platform" / "pdn.tcl").unlink()
    with pytest.raises(FlowError, match="pdn.tcl is missing"):
        differences(tmp_path / "platform", CONFIG, template)


def test_empty_chain_is_refused():
    with pytest.raises(FlowError, match="at least one chain"):
        flow.chain_netlist(0, 100)
