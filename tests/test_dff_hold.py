# ------------------------------------------------------------------------------
# test_dff_hold.py    Liberty holds, groups and figures of the dff_hold bench
# ------------------------------------------------------------------------------

import pytest

from adroit import hold, liberty
from adroit.characterise import constraints, corners
from adroit.characterise.constraints import CHANGING, ConstraintError, Search, flip_flop_groups
from adroit.characterise.grid import CONSTRAINT_SLEWS
from test_flip_flop_liberty import CORNER, GRID, made_up_flip_flop

FAST, SLOW = CONSTRAINT_SLEWS
LIMITS     = "signoff/adroit.limits.toml"


def written(tmp_path, text=None):
    """The made-up flip-flop's Liberty, or its text changed by a function."""
    path = liberty.write(tmp_path / "made_up_tt.lib", CORNER, [made_up_flip_flop()], {"ad_dff_1": GRID},
                         "test_dff_hold.py")
    if text:
        path.write_text(text(path.read_text()))
    return path


def item(kind, edge, data_slew=FAST, clock_slew=FAST):
    return Search(kind, edge, data_slew, clock_slew, -1e-9, 2e-9)


def holds(value=-40e-12):
    """A Liberty hold of value at every point."""
    return {(edge, data, clock): value for edge in ("rise", "fall") for data in CONSTRAINT_SLEWS
            for clock in CONSTRAINT_SLEWS}


# ------------------------------------------------------------------------------
# Liberty holds
# ------------------------------------------------------------------------------

def test_holds_are_read_by_d_edge_d_slew_and_clk_slew(tmp_path):
    # made_up_flip_flop's hold is -40 ps, 1 ps more for the slow D, 2 ps for the slow CLK and 15 ps for falling D
    found = hold.liberty_holds(written(tmp_path))
    assert found[("rise", FAST, FAST)] == pytest.approx(-40e-12)
    assert found[("rise", SLOW, FAST)] == pytest.approx(-39e-12)
    assert found[("rise", FAST, SLOW)] == pytest.approx(-38e-12)
    assert found[("fall", SLOW, SLOW)] == pytest.approx(-22e-12)
    assert len(found) == 8


def test_committed_liberty_gives_every_point_at_each_corner():
    for corner in corners.load(LIMITS):
        assert len(hold.liberty_holds(corner.lib)) == 8


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("timing_type : hold_rising;", "timing_type : hold_falling;"),
     "0 hold_rising groups"),
    (lambda text: text.replace("cell (ad_dff_1)", "cell (made_up_dff)"), "0 cell ad_dff_1"),
    (lambda text: text.replace('index_1 ("0.06, 1.5");\n          index_2 ("0.06, 1.5");\n          values ( \\\n'
                               '            "-0.04', 'index_1 ("0.06, 0.5");\n          index_2 ("0.06, 1.5");\n'
                               '          values ( \\\n            "-0.04', 1), "not by the searches'"),
    (lambda text: text.replace('"-0.04, ', '"-0.04x, ', 1), "not a number"),
    (lambda text: text.replace("fall_constraint (constraint_template_2x2)", "fall_made_up (constraint_template_2x2)"),
     "0 fall_constraint tables"),
])
def test_wrong_liberty_fails(tmp_path, change, message):
    path = written(tmp_path, change)
    with pytest.raises(hold.HoldError, match=message):
        hold.liberty_holds(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(hold.HoldError, match="is missing"):
        hold.liberty_holds(tmp_path / "made_up_tt.lib")


def test_the_written_liberty_changes_as_the_cases_need(tmp_path):
    """Each change of the wrong Liberty cases meets the text it changes."""
    text = written(tmp_path).read_text()
    assert text.count("timing_type : hold_rising;") == 1 and text.count('"-0.04, ') == 1
    assert 'index_1 ("0.06, 1.5");\n          index_2 ("0.06, 1.5");\n          values ( \\\n            "-0.04' in text


# ------------------------------------------------------------------------------
# Groups of searches by stored level
# ------------------------------------------------------------------------------

def test_holding_searches_share_their_start_with_the_other_edges_changing_searches():
    every = flip_flop_groups(tuple(hold.STATES.values()), CONSTRAINT_SLEWS)
    assert {(found.kind, found.edge) for found in every[0]} == {("hold", "rise"), (CHANGING, "fall")}
    assert {(found.kind, found.edge) for found in every[1]} == {("hold", "fall"), (CHANGING, "rise")}
    assert all(len(searches) == 8 for searches in every.values())


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_give_each_point_in_ps_and_count_no_loss():
    least = {item("hold", "rise"): -50e-12, item(CHANGING, "rise"): 25e-12}
    found = hold.figures(least, {key: True for key in least}, holds(30e-12))
    assert found["least_holding_rise_60ps_60ps_ps"] == pytest.approx(-50)
    assert found["least_changing_rise_60ps_60ps_ps"] == pytest.approx(25)
    assert found["liberty_rise_60ps_60ps_ps"] == pytest.approx(30)
    assert found["over_liberty_holding_ps"] == pytest.approx(-80)
    assert found["over_liberty_changing_ps"] == pytest.approx(-5)
    assert found["lost_holds"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_excess_is_taken_in_either_order(order):
    # the slow D's least hold lies 10 ps over the Liberty and the fast one's 20 ps under it
    pair = [(item(CHANGING, "rise", SLOW), -30e-12), (item(CHANGING, "rise", FAST), -60e-12)][::order]
    least = dict(pair + [(item("hold", "rise"), -90e-12)])
    found = hold.figures(least, {key: True for key in least}, holds())
    assert found["over_liberty_changing_ps"] == pytest.approx(10)


def test_one_point_lost_just_past_the_limit_counts():
    least = {item("hold", "rise"): -50e-12, item(CHANGING, "rise"): 25e-12, item(CHANGING, "fall"): -20e-12}
    kept = {key: key != item(CHANGING, "fall") for key in least}
    assert hold.figures(least, kept, holds())["lost_holds"] == 1


def test_figures_of_unlike_points_fail():
    least = {item("hold", "rise"): -50e-12, item(CHANGING, "rise"): 25e-12}
    with pytest.raises(hold.HoldError, match="different points"):
        hold.figures(least, {item("hold", "rise"): True}, holds())


def test_figures_without_a_changing_search_fail():
    least = {item("hold", "rise"): -50e-12}
    with pytest.raises(hold.HoldError, match="no search with Q changing"):
        hold.figures(least, {key: True for key in least}, holds())


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_prints_the_figures(settings, capsys):
    least = {item("hold", "rise"): -50e-12, item(CHANGING, "rise"): 25e-12}
    settings.setattr(hold, "own_view", lambda name, netlist, template: name)
    settings.setattr(hold, "liberty_holds", lambda path: holds())
    settings.setattr(hold, "run", lambda cell, corner, found, folder: (least, {key: False for key in least}))
    assert hold.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["lost_holds"] == "2" and printed["over_liberty_changing_ps"] == "65"


def test_command_fails_when_a_search_fails(settings, capsys):
    def run(cell, corner, found, folder):
        raise ConstraintError("made-up bracket whose loose end fails")
    settings.setattr(hold, "own_view", lambda name, netlist, template: name)
    settings.setattr(hold, "run", run)
    assert hold.main([]) == 1
    assert "dff_hold: made-up bracket" in capsys.readouterr().err


def test_command_without_signoff_fails(settings, capsys):
    settings.delenv("SIGNOFF_DIR")
    settings.setattr(hold, "own_view", lambda name, netlist, template: name)
    assert hold.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_search_of_the_holds_uses_the_characterisers_bracket():
    """The bench's searches are the characteriser's, so their figures are the Liberty's definition."""
    every = flip_flop_groups(tuple(hold.STATES.values()), CONSTRAINT_SLEWS)
    for found in every[0] + every[1]:
        low, high = constraints.bracket("hold", found.data_slew, found.clock_slew, constraints.FLIP_FLOP_SPAN)
        assert (found.low, found.high) == (low, high)
