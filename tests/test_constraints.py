# ------------------------------------------------------------------------------
# test_constraints.py    pass rule and bisection of constraint searches
# ------------------------------------------------------------------------------

import shutil

import pytest

from adroit.characterise import constraints, measure, spice, stimulus
from adroit.characterise import __main__ as characterise
from adroit.characterise.cell import CellView
from adroit.characterise.constraints import ConstraintError, Expected, Search, judge, worst
from adroit.characterise.grid import CONSTRAINT_SLEWS, ramp

VDD     = 1.2
START   = 2e-10        # the case data edge starts here, its 50% point is at 0.25 ns
END     = 9e-10        # and the output is judged here
SETTLED = 1e-10        # settled delay given to the delay cases

LATCH = CellView("made_up_latch", "made_up_latch.spice", ("D", "GATE", "Q", "VDD", "VSS"), ("D", "GATE"),
                 ("Q",), {}, 1, 10.0, {"enable": "GATE", "data_in": "D", "output": "Q"}, {"X": "!Q"})


def captures(settled=SETTLED):
    """A setup point: Q must rise after D does."""
    return Expected("v(q)", 1, True, START, END, "v(d)", "rise", settled)


def holds():
    """A hold point: Q must stay low."""
    return Expected("v(q)", 0, False, 0.0, END)


@pytest.fixture
def waves(cases):
    return lambda name: spice.read_waveforms(cases / f"constraint_{name}.txt")


# ------------------------------------------------------------------------------
# Each pass condition, just inside and just past
# ------------------------------------------------------------------------------

def test_output_ending_90p5_percent_up_is_correct(waves):
    assert judge(waves("ends_at_90p5pct"), VDD, captures(2e-10)) == (True, "")


def test_output_ending_89p5_percent_up_is_not_correct(waves):
    passed, reason = judge(waves("ends_at_89p5pct"), VDD, captures(2e-10))
    assert not passed and "not within 10%" in reason


def test_delay_9p5_percent_over_settled_passes(waves):
    assert judge(waves("delay_109p5ps"), VDD, captures()) == (True, "")


def test_delay_10p5_percent_over_settled_fails(waves):
    passed, reason = judge(waves("delay_110p5ps"), VDD, captures())
    assert not passed and "over 1.1 times its settled" in reason


def test_held_output_moving_49p5_percent_passes(waves):
    assert judge(waves("hold_glitch_49p5pct"), VDD, holds()) == (True, "")


def test_held_output_moving_50p5_percent_fails(waves):
    passed, reason = judge(waves("hold_glitch_50p5pct"), VDD, holds())
    assert not passed and "from the level it must hold" in reason


# ------------------------------------------------------------------------------
# Runts and turns
# ------------------------------------------------------------------------------

def test_runt_to_40_percent_that_falls_back_fails(waves):
    """R6: a capture that starts and falls back is a failure, though nothing passes half swing."""
    passed, reason = judge(waves("runt_40pct"), VDD, captures())
    assert not passed and "at the end" in reason


def test_output_turning_back_past_half_swing_after_its_change_fails(waves):
    passed, reason = judge(waves("turns_back"), VDD, captures())
    assert not passed and "turned back past half swing" in reason


def test_wrong_edge_of_the_trigger_fails(waves):
    expected = Expected("v(q)", 1, True, START, END, "v(d)", "fall", SETTLED)
    passed, reason = judge(waves("delay_109p5ps"), VDD, expected)
    assert not passed and "no fall" in reason


# ------------------------------------------------------------------------------
# The worse of two data edges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(42e-12, 57e-12), (57e-12, 42e-12)])
def test_worse_setup_of_rising_and_falling_data_is_taken_in_either_order(order):
    assert worst(list(order)) == 57e-12


@pytest.mark.parametrize("order", [(-30e-12, -12e-12), (-12e-12, -30e-12)])
def test_worse_of_two_negative_holds_is_the_greater(order):
    assert worst(list(order)) == -12e-12


def test_worst_of_nothing_fails():
    with pytest.raises(ConstraintError, match="no constraint was found"):
        worst([])


# ------------------------------------------------------------------------------
# Broken ngspice output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [("empty", "holds no waveform"), ("garbled", "unreadable number")])
def test_empty_or_garbled_trial_output_fails(cases, tmp_path, monkeypatch, name, message):
    def run(deck, folder, name_of_deck="deck"):
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(cases / f"constraint_{name}.txt", folder / "t0.txt")
        return ""
    monkeypatch.setattr(spice, "run", run)
    trial = (Search("setup", "rise", 6e-11, 6e-11, -1e-9, 1e-9), 5e-11)
    with pytest.raises(spice.SimulationError, match=message):
        constraints.judge_trials(LATCH, corner(), 1e-15, [trial], {}, tmp_path / "trial")


def test_trial_output_without_the_judged_column_fails(cases, tmp_path, monkeypatch):
    def run(deck, folder, name_of_deck="deck"):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "t0.txt").write_text((cases / "constraint_delay_109p5ps.txt").read_text().replace("v(q)", "v(x)"))
        return ""
    monkeypatch.setattr(spice, "run", run)
    trial = (Search("hold", "rise", 6e-11, 6e-11, -1e-9, 1e-9), 5e-11)
    with pytest.raises(measure.MeasureError, match=r"no waveform v\(q\)"):
        constraints.judge_trials(LATCH, corner(), 1e-15, [trial], {}, tmp_path / "trial")


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

def corner():
    from adroit.characterise.corners import Corner
    return Corner("tt", "tt", VDD, 25, "lib/made_up.lib")


def bisect_with(monkeypatch, boundary):
    """Runs the search against a made-up cell that passes every value at or above boundary."""
    def trials(cell, corner, load, tried, settled, folder, stimulus, initial=()):
        assert initial == (), "a latch's deck sets no stored state"
        return [(value >= boundary, "", (1e-10,)) for _, value in tried]
    monkeypatch.setattr(constraints, "judge_trials", trials)
    item = Search("setup", "rise", 6e-11, 6e-11, -1e-9, 1.5e-9)
    return constraints.search(LATCH, corner(), 1e-15, [item], "unused")[item]


def test_bisection_ends_on_the_passing_side_within_its_step(monkeypatch):
    found = bisect_with(monkeypatch, 123.4e-12)
    step = 2.5e-9 / 2 ** constraints.STEPS
    assert 123.4e-12 <= found < 123.4e-12 + step


@pytest.mark.parametrize("kind", ["setup", "hold", "pulse"])
def test_latch_searches_bisect_a_bracket_of_the_span(kind):
    for item in characterise.searches(kind, CONSTRAINT_SLEWS):
        if kind == "pulse":
            expected = (0.0, constraints.SPAN + 2 * ramp(item.clock_slew))
        else:
            edges = ramp(item.data_slew) + ramp(item.clock_slew)
            expected = (-constraints.SPAN / 2 - edges, constraints.SPAN + edges)
        assert (item.low, item.high) == pytest.approx(expected, rel=0, abs=1e-15)


def test_bracket_whose_loose_end_fails_is_refused(monkeypatch):
    with pytest.raises(ConstraintError, match="the loose end .* fails"):
        bisect_with(monkeypatch, 2e-9)


def test_bracket_whose_tight_end_passes_is_refused(monkeypatch):
    with pytest.raises(ConstraintError, match="the tight end .* passes"):
        bisect_with(monkeypatch, -2e-9)


# ------------------------------------------------------------------------------
# Energy windows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("current", [0.099e-6, -0.099e-6])
def test_window_edge_just_under_the_still_current_passes(current):
    stimulus.still({"time": [0, 1e-9], "i(vvdd)": [current, current]}, 0.5e-9, "made-up run")


@pytest.mark.parametrize("current", [0.101e-6, -0.101e-6])
def test_window_edge_just_over_the_still_current_fails(current):
    """An energy window that opens while the clock inverters still switch would bill their charge."""
    with pytest.raises(measure.MeasureError, match="made-up run: VDD still carries"):
        stimulus.still({"time": [0, 1e-9], "i(vvdd)": [current, current]}, 0.5e-9, "made-up run")
