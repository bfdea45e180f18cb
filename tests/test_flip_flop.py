# ------------------------------------------------------------------------------
# test_flip_flop.py    flip-flop judging, schedules, states, ties and assembly
# ------------------------------------------------------------------------------

import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from adroit.characterise import (CharacteriseError, clocking, combinational, constraints, leakage, logic, measure,
                                 power, spice, stimulus)
from adroit.characterise import __main__ as characterise
from adroit.characterise.cell import CellView, describe
from adroit.characterise.constraints import (CHANGING, FLIP_FLOP_KINDS, FLIP_FLOP_SPAN, FLIP_FLOP_STEPS, Search,
                                             flip_flop_stimulus)
from adroit.characterise.corners import Corner
from adroit.characterise.grid import CONSTRAINT_SLEWS, LEAD, Grid, ramp
from adroit.characterise.power import PinPower
from adroit.characterise.stimulus import PHASE, STORE_SLEW
from test_clock_gate import BUMP, ramp_at

VDD     = 1.2
SLEW    = 60e-12        # every edge of the recorded cases, 20% to 80%
CORNER  = Corner("tt", "tt", VDD, 25, "lib/made_up.lib")
PINS    = {"clock": "CLK", "next_state": "D", "output": "Q"}
STORAGE = {"M": "IQM", "MB": "!IQM", "S": "!IQ", "SB": "IQ"}

FLOP = CellView("made_up_dff", "made_up_dff.spice", ("D", "CLK", "Q", "VDD", "VSS"), ("D", "CLK"), ("Q",), {}, 1,
                40.0, storage=STORAGE, flip_flop=PINS, ties={})
KIT  = replace(FLOP, name="made_up_kit_dff", ports=("Q", "CLK", "D", "RESET_B", "VDD", "VSS"),
               storage={"net4": "IQM", "net5": "IQ"}, ties={"RESET_B": 1})

READY    = LEAD + ramp(STORE_SLEW) + PHASE    # a trial proper starts here, after CLK's preparing edge
ROUNDING = 1e-15         # seconds lost in sums of edge times

# .ic lines of the decks that start from D stored at 0 and at 1, by the levels of STORAGE
STORED = {0: ".ic v(xdut.m)=0 v(xdut.mb)=1.2 v(xdut.s)=1.2 v(xdut.sb)=0",
          1: ".ic v(xdut.m)=1.2 v(xdut.mb)=0 v(xdut.s)=0 v(xdut.sb)=1.2"}


def half_swing_times(points, vdd=VDD):
    """Times at which a source's straight segments pass half swing, in order."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - vdd / 2) * (v1 - vdd / 2) < 0 or (v1 == vdd / 2 and v0 != v1):
            found.append(t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0))
    return found


def moves(points):
    """(start, end) of each of a source's edges, in order."""
    return [(t0, t1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def directions(points):
    """rise or fall for each of a source's edges, in order."""
    return ["rise" if v1 > v0 else "fall" for (_, v0), (_, v1) in zip(points, points[1:]) if v0 != v1]


def first_move(points, after=0.0):
    """Start of a source's first edge from a time on."""
    return next(start for start, _ in moves(points) if start >= after - ROUNDING)


def trial(kind, edge, value, clock_slew=SLEW):
    return Search(kind, edge, SLEW, clock_slew, -1e-9, 3e-9), value


def old_level(edge):
    """The D level stored before a trial of a D edge."""
    return 0 if edge == "rise" else 1


def netlist_part(deck):
    """The lines of a deck before its control block, where the .ic line belongs."""
    return deck.split(".control")[0].splitlines()


# ------------------------------------------------------------------------------
# Recorded trials, each pass condition just inside and just past
# ------------------------------------------------------------------------------

# Each ff_ case is a trial of the tt search of ad_dff_1 on its extracted netlist, started from D
# stored at 0 by the deck's .ic line and CLK's preparing edge, with 1 fF on Q, and thinned to the
# samples that straight segments need within 3 mV. The end-level cases are the setup capture with Q
# clipped at a share of the rail, and the hold cases the held Q with a triangle of 100 ps base
# peaking at a share of the rail 200 ps after the judged CLK rise's 50% point. Every edge is 60 ps
# from 20% to 80%, and each value below is the search's value of that trial. tests/cases/ff_cases.py
# records the cases and prints these values.
SETUP_VALUE  = 68.115234375e-12        # the setup capture, D rising, the search's passing end
HOLD_VALUE   = -50.74462890625e-12     # the held Q, D rising, the search's passing end
LOW_SHORT    = 181.25e-12              # a low pulse too short for the master to take D
LOW_WIDE     = 195.41015625e-12        # a low pulse just wide enough
HIGH_VALUE   = 147.9736328125e-12      # a high pulse after which Q falls back
CAPTURED     = 296.804e-12             # CLK to Q of the setup capture as thinned
LOW_SETTLED  = 270.500e-12             # CLK to Q at the passing end of the low pulse search
HIGH_SETTLED = 270.532e-12             # and of the high pulse search
TURNED_BACK  = 273.464e-12             # CLK to Q of the high pulse case as thinned


def judged(cases, monkeypatch, tmp_path, name, kind, edge, value, settled=None):
    """(passed, reason, delays) of one flip-flop trial whose run leaves the recorded case."""
    def run(deck, folder, name_of_deck="deck"):
        assert STORED[old_level(edge)] in netlist_part(deck)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(cases / name, folder / "t0.txt")
        return ""
    monkeypatch.setattr(spice, "run", run)
    item = next(item for item in constraints.flip_flop_searches(kind, CONSTRAINT_SLEWS)
                if (item.edge, item.data_slew, item.clock_slew) == (edge, SLEW, SLEW))
    found = constraints.judge_trials(FLOP, CORNER, 1e-15, [(item, value)], {item: settled} if settled else {},
                                     tmp_path / "trial", flip_flop_stimulus,
                                     stimulus.stored_state(FLOP, old_level(edge), VDD))
    return found[0]


@pytest.fixture
def judge(cases, monkeypatch, tmp_path):
    return lambda *words, **settings: judged(cases, monkeypatch, tmp_path, *words, **settings)


def test_setup_capture_delay_109p5_percent_of_its_settled_value_passes(judge):
    passed, reason, delays = judge("ff_setup_capture.txt", "setup", "rise", SETUP_VALUE,
                                   settled=(CAPTURED / 1.095,))
    assert (passed, reason) == (True, "")
    assert delays[0] == pytest.approx(CAPTURED, abs=0.01e-12)


def test_setup_capture_delay_110p5_percent_of_its_settled_value_fails(judge):
    passed, reason, _ = judge("ff_setup_capture.txt", "setup", "rise", SETUP_VALUE, settled=(CAPTURED / 1.105,))
    assert not passed and "over 1.1 times its settled" in reason


def test_setup_capture_ending_90p5_percent_up_passes(judge):
    assert judge("ff_setup_ends_at_90p5pct.txt", "setup", "rise", SETUP_VALUE, settled=(CAPTURED,))[:2] == (True, "")


def test_setup_capture_ending_89p5_percent_up_fails(judge):
    passed, reason, _ = judge("ff_setup_ends_at_89p5pct.txt", "setup", "rise", SETUP_VALUE, settled=(CAPTURED,))
    assert not passed and "not within 10%" in reason


def test_held_q_moving_49p5_percent_passes(judge):
    assert judge("ff_hold_moves_49p5pct.txt", "hold", "rise", HOLD_VALUE)[:2] == (True, "")


def test_held_q_moving_50p5_percent_fails(judge):
    passed, reason, _ = judge("ff_hold_moves_50p5pct.txt", "hold", "rise", HOLD_VALUE)
    assert not passed and "from the level it must hold" in reason


def test_hold_fails_where_the_edge_passes_the_new_d(judge):
    """The old D governs the edge in hold, so a Q that takes the new D is a failure."""
    passed, reason, _ = judge("ff_setup_capture.txt", "hold", "rise", -SETUP_VALUE)
    assert not passed and "at the end" in reason


def test_low_pulse_that_loses_the_masters_value_fails(judge):
    passed, reason, delays = judge("ff_low_pulse_loses_the_master.txt", "low", "rise", LOW_SHORT,
                                   settled=(LOW_SETTLED,))
    assert not passed and "not within 10%" in reason and delays == (None,)


def test_low_pulse_just_wide_enough_passes_the_new_d(judge):
    passed, reason, delays = judge("ff_low_pulse_passes.txt", "low", "rise", LOW_WIDE, settled=(LOW_SETTLED,))
    assert (passed, reason) == (True, "")
    assert 1.09 < delays[0] / LOW_SETTLED < 1.1


def test_high_pulse_after_which_q_falls_back_fails(judge):
    """Q takes the new D within 1.1 times its settled delay, then loses it when CLK falls."""
    passed, reason, delays = judge("ff_high_pulse_turns_back.txt", "high", "rise", HIGH_VALUE,
                                   settled=(HIGH_SETTLED,))
    assert not passed and "not within 10%" in reason
    assert delays[0] == pytest.approx(TURNED_BACK, abs=1e-12) and delays[0] < 1.1 * HIGH_SETTLED


@pytest.mark.parametrize("name, message", [("constraint_empty.txt", "holds no waveform"),
                                           ("constraint_garbled.txt", "unreadable number")])
def test_empty_or_garbled_trial_output_fails(judge, name, message):
    with pytest.raises(spice.SimulationError, match=message):
        judge(name, "setup", "rise", SETUP_VALUE)


def test_trial_output_without_q_fails(cases, monkeypatch, tmp_path):
    def run(deck, folder, name_of_deck="deck"):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "t0.txt").write_text((cases / "ff_setup_capture.txt").read_text().replace("v(q)", "v(x)"))
        return ""
    monkeypatch.setattr(spice, "run", run)
    search, value = trial("setup", "rise", SETUP_VALUE)
    with pytest.raises(measure.MeasureError, match=r"no waveform v\(q\)"):
        constraints.judge_trials(FLOP, CORNER, 1e-15, [(search, value)], {}, tmp_path / "trial", flip_flop_stimulus)


# ------------------------------------------------------------------------------
# Stimulus schedules
# ------------------------------------------------------------------------------

KINDS_AND_EDGES = [(kind, edge) for kind in FLIP_FLOP_KINDS for edge in ("rise", "fall")]
PREPARING       = {"setup": "fall", "hold": "fall", "high": "fall", "low": "rise"}
CONSTRAINED     = {"setup": ["rise"], "hold": ["rise"], "high": ["rise", "fall"], "low": ["fall", "rise"]}


@pytest.mark.parametrize("kind, edge", KINDS_AND_EDGES)
@pytest.mark.parametrize("clock_slew", CONSTRAINT_SLEWS)
def test_every_trial_starts_from_the_old_d_that_the_decks_ic_line_stores(kind, edge, clock_slew, monkeypatch):
    monkeypatch.setattr(spice, "header", lambda corner: "* models\n")
    search, value = trial(kind, edge, 80e-12, clock_slew)
    old = old_level(edge)
    deck = constraints.search_deck(FLOP, CORNER, 1e-15, [(search, value)], flip_flop_stimulus,
                                   stimulus.stored_state(FLOP, old, VDD))
    assert netlist_part(deck).count(STORED[old]) == 1 and "uic" not in deck

    # CLK starts in the other phase and makes one edge into the phase before the constrained edges
    points, stop, (expected,) = flip_flop_stimulus(FLOP, search, value, VDD)
    assert points["CLK"][0] == (0.0, 0.0 if kind == "low" else VDD)
    assert directions(points["CLK"]) == [PREPARING[kind]] + CONSTRAINED[kind]
    assert len(half_swing_times(points["CLK"])) == 1 + len(CONSTRAINED[kind])
    (start, end), *constrained = moves(points["CLK"])
    assert (start, end) == pytest.approx((LEAD, LEAD + ramp(STORE_SLEW)), abs=ROUNDING)

    # no other source moves before the trial proper
    assert points["D"][0] == (0.0, old * VDD)
    assert min(start for start, _ in constrained + moves(points["D"])) >= READY - ROUNDING

    # Q watched from the start, or from a pulse's first edge
    assert expected.start == (0.0 if kind in ("setup", "hold") else first_move(points["CLK"], READY))
    assert expected.end == stop
    assert stop >= max(time for time, _ in points["CLK"] + points["D"]) + 1e-9


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind, ahead", [("setup", 70e-12), ("setup", -40e-12), ("hold", 70e-12), ("hold", -40e-12)])
def test_setup_and_hold_move_d_about_the_rise_after_the_preparing_fall(kind, ahead, edge):
    search, value = trial(kind, edge, ahead)
    points, _, (expected,) = flip_flop_stimulus(FLOP, search, value, VDD)
    fall, rise = half_swing_times(points["CLK"])
    (moved,) = half_swing_times(points["D"])
    assert rise - moved == pytest.approx(ahead if kind == "setup" else -ahead, abs=1e-15)
    assert fall == pytest.approx(LEAD + ramp(STORE_SLEW) / 2, abs=ROUNDING)
    assert min(first_move(points["D"]), first_move(points["CLK"], fall)) >= READY - ROUNDING
    new = 1 - old_level(edge)
    if kind == "setup":
        assert (expected.final, expected.moves, expected.trigger, expected.edge) == (new, True, "v(clk)", "rise")
    else:
        assert (expected.final, expected.moves) == (1 - new, False)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("clock_slew", CONSTRAINT_SLEWS)
def test_changing_hold_starts_from_the_new_d_which_turns_old_while_clk_is_low(edge, clock_slew, monkeypatch):
    monkeypatch.setattr(spice, "header", lambda corner: "* models\n")
    search, value = trial(CHANGING, edge, 30e-12, clock_slew)
    new = 1 - old_level(edge)
    deck = constraints.search_deck(FLOP, CORNER, 1e-15, [(search, value)], flip_flop_stimulus,
                                   stimulus.stored_state(FLOP, new, VDD))
    assert netlist_part(deck).count(STORED[new]) == 1

    # D leaves the new level for the old while CLK is low, a phase before the rise, and returns after it
    points, stop, (expected,) = flip_flop_stimulus(FLOP, search, value, VDD)
    assert points["D"][0] == (0.0, new * VDD) and points["CLK"][0] == (0.0, VDD)
    assert directions(points["CLK"]) == ["fall", "rise"]
    assert directions(points["D"]) == (["fall", "rise"] if new else ["rise", "fall"])
    (fall_start, fall_end), (rise_start, _) = moves(points["CLK"])
    (turn_start, turn_end), _ = moves(points["D"])
    assert turn_start >= READY - ROUNDING and fall_end < turn_start
    assert rise_start - turn_end >= PHASE - ROUNDING
    fall, rise = half_swing_times(points["CLK"])
    _, moved = half_swing_times(points["D"])
    assert moved - rise == pytest.approx(value, abs=1e-15)

    # the rise must change Q to the old D with its settled delay from CLK
    assert (expected.output, expected.final, expected.moves) == ("v(q)", old_level(edge), True)
    assert (expected.trigger, expected.edge, expected.start, expected.end) == ("v(clk)", "rise", 0.0, stop)
    assert stop >= max(time for time, _ in points["CLK"] + points["D"]) + 1e-9


def test_changing_hold_before_the_rise_moves_d_back_a_phase_after_its_turn():
    """A negative hold sets the return of D before the rise, still a phase after D turned old."""
    search, value = trial(CHANGING, "rise", -200e-12)
    points, _, _ = flip_flop_stimulus(FLOP, search, value, VDD)
    (_, turn_end), (back_start, _) = moves(points["D"])
    _, rise = half_swing_times(points["CLK"])
    _, moved = half_swing_times(points["D"])
    assert back_start - turn_end == pytest.approx(PHASE, abs=ROUNDING)
    assert rise - moved == pytest.approx(200e-12, abs=1e-15)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_low_pulse_follows_a_d_change_while_clk_is_high(edge):
    search, value = trial("low", edge, 120e-12)
    points, _, (expected,) = flip_flop_stimulus(FLOP, search, value, VDD)
    _, fall, rise = half_swing_times(points["CLK"])
    assert rise - fall == pytest.approx(120e-12, abs=1e-15)
    assert first_move(points["D"]) >= READY - ROUNDING
    assert points["D"][-1][0] + PHASE <= first_move(points["CLK"], READY) + ROUNDING
    assert (expected.final, expected.moves, expected.edge) == (1 - old_level(edge), True, "rise")
    assert expected.start == pytest.approx(fall - ramp(SLEW) / 2)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_high_pulse_follows_a_d_change_while_clk_is_low(edge):
    search, value = trial("high", edge, 120e-12)
    points, stop, (expected,) = flip_flop_stimulus(FLOP, search, value, VDD)
    _, rise, fall = half_swing_times(points["CLK"])
    assert fall - rise == pytest.approx(120e-12, abs=1e-15)
    assert first_move(points["D"]) >= READY - ROUNDING
    assert points["D"][-1][0] + PHASE <= rise - ramp(SLEW) / 2 + ROUNDING
    assert (expected.final, expected.moves) == (1 - old_level(edge), True)
    assert expected.start == pytest.approx(rise - ramp(SLEW) / 2)
    assert stop > fall


def test_pulse_under_a_whole_edge_is_a_clipped_triangle_past_half_swing():
    search, value = trial("high", "rise", 30e-12)
    points, _, _ = flip_flop_stimulus(FLOP, search, value, VDD)
    peak = max(volts for time, volts in points["CLK"] if time >= READY)
    assert VDD / 2 < peak < VDD
    assert half_swing_times(points["CLK"])[-1] - half_swing_times(points["CLK"])[-2] == pytest.approx(30e-12)


def test_unknown_flip_flop_search_kind_fails():
    with pytest.raises(CharacteriseError, match="no flip-flop search of kind pulse"):
        flip_flop_stimulus(FLOP, Search("pulse", "rise", SLEW, SLEW, 0, 1e-9), 1e-10, VDD)


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def test_search_kinds_and_their_edges():
    slews = CONSTRAINT_SLEWS
    assert len(constraints.flip_flop_searches("setup", slews)) == len(constraints.flip_flop_searches("hold", slews)) == 8
    for kind in ("high", "low"):
        found = constraints.flip_flop_searches(kind, slews)
        assert sorted((item.edge, item.clock_slew) for item in found) == sorted(
            (edge, slew) for edge in ("rise", "fall") for slew in slews)
        assert {item.data_slew for item in found} == {STORE_SLEW} and {item.low for item in found} == {0.0}


@pytest.mark.parametrize("kind", FLIP_FLOP_KINDS)
def test_flip_flop_searches_bisect_a_bracket_of_the_flip_flop_span(kind):
    assert FLIP_FLOP_SPAN == pytest.approx(constraints.SPAN / 2, rel=1e-12, abs=0)
    for item in constraints.flip_flop_searches(kind, CONSTRAINT_SLEWS):
        if kind in ("setup", "hold"):
            edges = ramp(item.data_slew) + ramp(item.clock_slew)
            assert (item.low, item.high) == pytest.approx((-FLIP_FLOP_SPAN / 2 - edges, FLIP_FLOP_SPAN + edges),
                                                          rel=0, abs=ROUNDING)
        else:
            assert (item.low, item.high) == pytest.approx((0.0, FLIP_FLOP_SPAN + 2 * ramp(item.clock_slew)),
                                                          rel=0, abs=ROUNDING)


def test_search_bisects_every_kind_in_one_process_per_step_and_per_stored_level(monkeypatch):
    calls = []

    def trials(cell, corner, load, tried, settled, folder, made, initial):
        calls.append((Path(folder), made, tuple(initial), {(item.kind, item.edge) for item, _ in tried}))
        return [(value >= 123.4e-12, "made-up reason", (1e-10,)) for _, value in tried]
    monkeypatch.setattr(constraints, "judge_trials", trials)
    found = constraints.flip_flop_search(FLOP, CORNER, 1e-15, CONSTRAINT_SLEWS, "unused")
    assert sorted({item.kind for item in found}) == sorted(FLIP_FLOP_KINDS) and len(found) == 24
    for item, value in found.items():
        assert 123.4e-12 <= value < 123.4e-12 + (item.high - item.low) / 2 ** FLIP_FLOP_STEPS
    assert len(calls) == 2 * (1 + FLIP_FLOP_STEPS) and {made for _, made, _, _ in calls} == {flip_flop_stimulus}

    # each level starts the searches of the D edge whose old D it is and the other edge's changing holds
    for folder, _, initial, searched in calls:
        (stored,) = {old_level(edge) for kind, edge in searched if kind != CHANGING}
        assert folder.parent == Path("unused", f"stored_{stored}") and initial == (STORED[stored],)
        assert searched == ({(kind, "rise" if stored == 0 else "fall") for kind in FLIP_FLOP_KINDS}
                            | {(CHANGING, "fall" if stored == 0 else "rise")})
    assert sum(folder.parent.name == "stored_0" for folder, _, _, _ in calls) == 1 + FLIP_FLOP_STEPS


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("holding, changing", [(-50e-12, 26e-12), (-20e-12, -110e-12)])
def test_each_hold_is_the_worse_of_q_holding_and_q_changing(order, holding, changing):
    held, turned = Search("hold", "rise", SLEW, SLEW, -1e-9, 2e-9), Search(CHANGING, "rise", SLEW, SLEW, -1e-9, 2e-9)
    setup = Search("setup", "rise", SLEW, SLEW, -1e-9, 2e-9)
    found = dict([(held, holding), (turned, changing), (setup, 68e-12)][::order])
    assert constraints.either_state(found) == {held: max(holding, changing), setup: 68e-12}


def test_changing_hold_without_its_holding_search_fails():
    with pytest.raises(constraints.ConstraintError, match="no hold of Q holding beside it"):
        constraints.either_state({Search(CHANGING, "fall", SLEW, SLEW, -1e-9, 2e-9): -100e-12})


def test_stored_state_holds_every_storage_net_at_its_level_for_either_d():
    assert stimulus.stored_state(FLOP, 0, VDD) == [STORED[0]]
    assert stimulus.stored_state(FLOP, 1, VDD) == [STORED[1]]
    assert stimulus.stored_state(KIT, 1, VDD) == [".ic v(xdut.net4)=1.2 v(xdut.net5)=1.2"]


@pytest.mark.parametrize("storage, message", [({"M": "D"}, "no level given for D"),
                                              ({"M": "IQM&"}, "function 'IQM&' ends early"),
                                              ({"M-1": "IQM"}, "port 'M-1' can't be a node name")])
def test_stored_state_of_a_wrong_storage_description_fails(storage, message):
    with pytest.raises(CharacteriseError, match=message):
        stimulus.stored_state(replace(FLOP, storage=storage), 0, VDD)


# ------------------------------------------------------------------------------
# States held for energy and leakage
# ------------------------------------------------------------------------------

def test_energy_states_and_their_when():
    states = power.flip_flop_held_states(FLOP)
    assert {pin: list(whens) for pin, whens in states.items()} == {"CLK": ["!D&!Q", "D&Q"], "D": ["!CLK", "CLK"]}
    store = ramp(STORE_SLEW)
    for pin, whens in states.items():
        for when, (setup, stored) in whens.items():
            assert setup["CLK"].edges[0] == (LEAD, store, 1), when
    assert [setup["D"].level for setup, _ in states["CLK"].values()] == [0, 1]
    assert [stored for _, stored in states["CLK"].values()] == [0, 1]
    assert states["D"]["!CLK"][0]["CLK"].last == 0 and states["D"]["CLK"][0]["CLK"].last == 1
    assert all(setup["CLK"].last == 1 for setup, _ in states["CLK"].values())


def test_energy_runs_start_after_the_last_set_up_edge():
    store = ramp(STORE_SLEW)
    low = power.flip_flop_held_states(FLOP)["D"]["!CLK"][0]
    high = power.flip_flop_held_states(FLOP)["D"]["CLK"][0]
    assert power.power_schedule(SLEW, low)[0] == pytest.approx(LEAD + 2 * store + 2 * constraints.PREPARE)
    assert power.power_schedule(SLEW, high)[0] == pytest.approx(LEAD + store + constraints.PREPARE)


def test_eight_leakage_states_with_the_master_from_d_or_the_stored_value():
    states = {when: (levels, held) for when, levels, held in leakage.flip_flop_leakage_states(FLOP)}
    assert len(states) == 8
    assert states["D&!CLK&!Q"] == ({"D": 1, "CLK": 0}, {"M": 1, "MB": 0, "S": 1, "SB": 0, "Q": 0})
    assert states["!D&!CLK&Q"] == ({"D": 0, "CLK": 0}, {"M": 0, "MB": 1, "S": 0, "SB": 1, "Q": 1})
    assert states["D&CLK&!Q"] == ({"D": 1, "CLK": 1}, {"M": 0, "MB": 1, "S": 1, "SB": 0, "Q": 0})
    assert states["!D&CLK&Q"] == ({"D": 0, "CLK": 1}, {"M": 1, "MB": 0, "S": 0, "SB": 1, "Q": 1})


def printed(states, held_net, volts):
    """A leakage log of the states, in which held_net of the fourth state stands at volts."""
    lines = []
    for index, (_, _, held) in enumerate(states):
        lines.append(f"power{index} = 2.5e-10")
        for number, (net, level) in enumerate(held.items()):
            lines.append(f"held{index}_{number} = {volts if (index, net) == (3, held_net) else level * VDD}")
    return "\n".join(lines)


@pytest.mark.parametrize("volts, holds", [(1.081, True), (1.079, False)])
def test_leakage_state_whose_stored_value_is_lost_fails(monkeypatch, tmp_path, volts, holds):
    states = leakage.flip_flop_leakage_states(FLOP)
    assert states[3][0] == "!D&CLK&Q" and states[3][2]["SB"] == 1
    monkeypatch.setattr(spice, "run", lambda deck, folder: printed(states, "SB", volts))
    monkeypatch.setattr(leakage, "leakage_deck", lambda cell, corner, states: "")
    if holds:
        assert len(leakage.leakage(FLOP, CORNER, tmp_path)) == 8
    else:
        with pytest.raises(measure.MeasureError, match="state !D&CLK&Q settled with SB at 1.08 V"):
            leakage.leakage(FLOP, CORNER, tmp_path)


# ------------------------------------------------------------------------------
# Tied ports
# ------------------------------------------------------------------------------

@pytest.fixture
def kit(tmp_path, monkeypatch):
    netlist = tmp_path / "made_up_kit_dff.spice"
    netlist.write_text(".subckt made_up_kit_dff Q CLK D RESET_B VDD VSS\n.ends made_up_kit_dff\n")
    monkeypatch.setattr(spice, "header", lambda corner: "* models\n")
    return replace(KIT, netlist=netlist)


def test_tied_port_has_a_dc_source_in_the_transient_circuit(kit):
    lines = combinational.circuit(kit, CORNER)
    assert "vreset_b reset_b 0 1.2" in lines
    assert not any(line.startswith("vreset_b reset_b 0 pwl") for line in lines)
    assert "xdut q clk d reset_b vdd vss made_up_kit_dff" in lines
    assert stimulus.saved(kit)[-1] == "i(vreset_b)"


def test_tied_port_is_held_and_billed_in_every_leakage_copy(kit):
    states = leakage.flip_flop_leakage_states(kit)
    deck = leakage.leakage_deck(kit, CORNER, states)
    for index in range(8):
        assert f"vreset_b{index} reset_b{index} 0 1.2" in deck
        assert f"1.2 * i(vreset_b{index})" in deck.split(f"let power{index} = ")[1].splitlines()[0]
    assert ".nodeset v(xdut3.net5)=1.2" in deck and ".nodeset v(xdut4.net4)=1.2" in deck


def test_combinational_leakage_bills_a_tied_port(kit):
    view = replace(kit, inputs=("A",), outputs=("Y",), ports=("A", "Y", "RESET_B", "VDD", "VSS"))
    deck = combinational.leakage_deck(view, CORNER)
    assert "let power0 = -(1.2 * i(vvdd) + 1.2 * i(vreset_b) + 0 * i(va))" in deck


def test_current_of_a_port_tied_high_is_counted_with_vdd(kit, tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(clk) i(vvdd) i(vreset_b)\n 0 0 -1e-6 -2e-7\n 1e-9 1.2 -3e-6 5e-7\n")
    waves = stimulus.waveforms(kit, path)
    assert waves["i(vvdd)"] == pytest.approx([-1.2e-6, -2.5e-6])
    path.write_text(" time v(clk) i(vvdd)\n 0 0 -1e-6\n 1e-9 1.2 -3e-6\n")
    with pytest.raises(measure.MeasureError, match=r"no waveform i\(vreset_b\) of tied RESET_B"):
        stimulus.waveforms(kit, path)


def test_current_of_a_port_tied_low_is_not_counted(kit, tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time i(vvdd) i(vreset_b)\n 0 -1e-6 -2e-7\n 1e-9 -3e-6 5e-7\n")
    waves = stimulus.waveforms(replace(kit, ties={"RESET_B": 0}), path)
    assert waves["i(vvdd)"] == pytest.approx([-1e-6, -3e-6])


# ------------------------------------------------------------------------------
# Cell view
# ------------------------------------------------------------------------------

DIRECTIONS = {"D": "INPUT", "CLK": "INPUT", "Q": "OUTPUT"}


@pytest.fixture
def netlists(tmp_path):
    own = tmp_path / "ad_dff_1.spice"
    own.write_text(".subckt ad_dff_1 D CLK Q VDD VSS\n.ends ad_dff_1\n")
    peer = tmp_path / "sg13g2_dfrbpq_1.spice"
    peer.write_text(".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS\n.ends sg13g2_dfrbpq_1\n")
    return own, peer


def test_flip_flop_views_of_the_cell_and_of_the_kit_cell_with_its_tie(netlists):
    own, peer = netlists
    view = describe("ad_dff_1", own, DIRECTIONS, {}, 1, 40.3, None, STORAGE, None, PINS)
    assert view.inputs == ("D", "CLK") and view.outputs == ("Q",) and view.flip_flop == PINS and view.ties == {}
    kit = describe("sg13g2_dfrbpq_1", peer, DIRECTIONS, {}, 1, 40.8, None, {"net4": "IQM", "net2": "!IQ"}, None,
                   PINS, {"RESET_B": 1})
    assert kit.inputs == ("CLK", "D") and kit.ports[3] == "RESET_B" and kit.ties == {"RESET_B": 1}


@pytest.mark.parametrize("pins, storage, ties, message", [
    (PINS, STORAGE, {"RESET_B": 1}, "tied RESET_B must be a port of the netlist and no pin of the cell"),
    (PINS, STORAGE, {"D": 1}, "tied D must be a port of the netlist and no pin of the cell"),
    (PINS, STORAGE, {"VDD": 1}, "tied VDD must be a port"),
    (dict(PINS, clock="CK"), STORAGE, None, "flip-flop pins .* do not match inputs"),
    ({"clock": "CLK", "next_state": "D"}, STORAGE, None, "flip-flop lacks output"),
    (PINS, None, None, "needs its storage nets"),
    (PINS, {"M": "D"}, None, "storage net M is given by D, not by IQ or IQM"),
])
def test_flip_flop_view_refuses_a_wrong_description(netlists, pins, storage, ties, message):
    own, _ = netlists
    with pytest.raises(CharacteriseError, match=message):
        describe("ad_dff_1", own, DIRECTIONS, {}, 1, 40.3, None, storage, None, pins, ties)


def test_tie_at_a_level_other_than_0_or_1_fails(netlists):
    _, peer = netlists
    with pytest.raises(CharacteriseError, match="tied RESET_B must be held at 0 or 1"):
        describe("sg13g2_dfrbpq_1", peer, DIRECTIONS, {}, 1, 40.8, None, STORAGE, None, PINS, {"RESET_B": 0.5})


# ------------------------------------------------------------------------------
# Assembly takes the greater pulse width of the two D edges
# ------------------------------------------------------------------------------

def made_up_results(rise_wider):
    """Finished jobs of a made-up flip-flop whose pulse widths are wider for one D edge."""
    tables = {kind: [[1e-10] * 5 for _ in range(5)] for kind in combinational.TABLES}
    arc = combinational.ArcResult(logic.Arc("CLK", "Q", "non_unate", ()), tables, "rising_edge",
                                  rise_capacitance=1.7e-15)
    results = {("clock",): arc, ("leakage",): {"!D&!CLK&!Q": 1e-10}}
    for pin, whens in power.flip_flop_held_states(FLOP).items():
        for when in whens:
            capacitance = 1.5e-15 if pin == "CLK" else 1.1e-15
            results["power", pin, when] = PinPower(pin, when, [1e-15] * 5, [1e-15] * 5, capacitance, capacitance)
    results["search",] = {}
    for kind in FLIP_FLOP_KINDS:
        for number, item in enumerate(constraints.flip_flop_searches(kind, CONSTRAINT_SLEWS)):
            wider = (item.edge == "rise") == rise_wider
            if kind in ("high", "low"):
                value = (130e-12 if wider else 110e-12) * (1 if item.clock_slew == SLEW else 4)
            else:
                value = (40e-12 if wider else 25e-12) + 1e-12 * number
            results["search",][item] = value
    return {(FLOP.name, what): result for what, result in results.items()}


@pytest.mark.parametrize("rise_wider", [True, False], ids=["rise_wider", "fall_wider"])
def test_assembled_flip_flop_takes_the_greater_pulse_widths_in_either_order(rise_wider):
    cell = characterise.assemble_flip_flop(FLOP, made_up_results(rise_wider), False)
    data, clock = cell.inputs
    assert (data.name, clock.name) == ("D", "CLK") and clock.clock and not data.clock
    assert clock.pulse.high == pytest.approx([130e-12, 520e-12], rel=1e-6, abs=0)
    assert clock.pulse.low == pytest.approx([130e-12, 520e-12], rel=1e-6, abs=0)
    assert clock.rise_capacitance == pytest.approx(1.7e-15) and clock.fall_capacitance == pytest.approx(1.5e-15)
    assert [constraint.kind for constraint in data.constraints] == ["setup_rising", "hold_rising"]
    assert {constraint.related for constraint in data.constraints} == {"CLK"}
    assert cell.flip_flop == {"clocked_on": "CLK", "next_state": "D"} and cell.outputs[0].function == "IQ"
    assert [power.when for power in clock.powers] == ["!D&!Q", "D&Q"]
    assert [power.when for power in data.powers] == ["!CLK", "CLK"]


@pytest.mark.parametrize("rise_wider", [True, False], ids=["rise_worse", "fall_worse"])
def test_setup_and_hold_keep_each_d_edge_in_its_own_table_in_either_order(rise_wider):
    cell = characterise.assemble_flip_flop(FLOP, made_up_results(rise_wider), False)
    setup, hold = cell.inputs[0].constraints
    for constraint in (setup, hold):
        worse, better = (constraint.rise, constraint.fall) if rise_wider else (constraint.fall, constraint.rise)
        assert worse[0][0] - better[0][0] == pytest.approx(15e-12, abs=2e-12)
        assert constraints.worst([constraint.rise[0][0], constraint.fall[0][0]]) == worse[0][0]
        assert constraints.worst([constraint.fall[0][0], constraint.rise[0][0]]) == worse[0][0]


def test_flip_flops_are_logic_cells(monkeypatch):
    from adroit import cells
    module = type("made_up_module", (), {"FLIP_FLOP": PINS})
    monkeypatch.setitem(cells.CELLS, "made_up_dff", module)
    assert "made_up_dff" in cells.logic_cells()


# ------------------------------------------------------------------------------
# CLK to Q reads each edge from its own window
# ------------------------------------------------------------------------------

def clock_waves(delay_rise, delay_fall):
    """A run of the flip-flop's CLK to Q schedule, from Q stored at 0, in which Q follows the two CLK rises.

    VDD gives 10 uA while Q rises and 20 uA while it falls, and CLK's source takes 2 uA about the
    first measured rise and 3 uA about the second."""
    at = clocking.flip_flop_schedule(SLEW, 12e-15, 1)
    length, store = ramp(SLEW), ramp(STORE_SLEW)
    clk = [(at["rise"] + length / 2, length, 1), (at["fall"] + length / 2, length, 0),
           (at["rise_again"] + length / 2, length, 1)]
    d = [(at["data_rise"] + store / 2, store, 1), (at["data_fall"] + store / 2, store, 0)]
    q = [(at["rise"] + length / 2 + delay_rise, length, 1), (at["rise_again"] + length / 2 + delay_fall, length, 0)]
    supply = [(q[0][0], 10e-6), (q[1][0], 20e-6)]
    feed = [(clk[0][0], 2e-6), (clk[2][0], 3e-6)]
    times = sorted({round(step * 5e-12, 15) for step in range(round(at["stop"] / 5e-12))} | {at["stop"]})

    def bump(time, bumps):
        return sum(-amperes for middle, amperes in bumps if abs(time - middle) < BUMP / 2)

    lines = [" time v(d) v(clk) v(q) i(vvdd) i(vd) i(vclk)"]
    for time in times:
        lines.append(f" {time:.9e} {VDD * ramp_at(time, d, 0):.6g} {VDD * ramp_at(time, clk, 0):.6g} "
                     f"{VDD * ramp_at(time, q, 0):.6g} {bump(time, supply):.6g} 0 {bump(time, feed):.6g}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("delay_rise, delay_fall", [(150e-12, 130e-12), (130e-12, 150e-12)])
def test_clock_arc_takes_q_rising_then_falling_from_the_two_measured_rises(monkeypatch, tmp_path, delay_rise,
                                                                          delay_fall):
    def run(deck, folder, name="deck"):
        assert netlist_part(deck).count(STORED[0]) == 1 and "uic" not in deck
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "i0_j0.txt").write_text(clock_waves(delay_rise, delay_fall))
        return ""
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "header", lambda corner: "* models\n")
    grid = Grid((SLEW,), (12e-15,))

    # the first CLK edge is the measured rise, on D already at 1
    waves, _, windows = clocking.clock_edges(FLOP, SLEW, 12e-15)
    assert waves["CLK"].level == 0 and waves["CLK"].edges[0][0] == windows["rise"][0]
    assert waves["D"].level == 0 and waves["D"].edges[0][0] + ramp(STORE_SLEW) < windows["rise"][0]

    result = clocking.clock_arc(FLOP, CORNER, grid, tmp_path / "arc")
    assert result.tables["cell_rise"][0][0] == pytest.approx(delay_rise, abs=0.5e-12)
    assert result.tables["cell_fall"][0][0] == pytest.approx(delay_fall, abs=0.5e-12)
    assert result.tables["fall_power"][0][0] == pytest.approx(VDD * 20e-6 * BUMP, rel=0.1, abs=0)
    assert result.tables["rise_power"][0][0] == pytest.approx(VDD * 10e-6 * BUMP - 12e-15 * VDD ** 2, rel=0.1, abs=0)
    assert result.rise_capacitance == pytest.approx(3e-6 * BUMP / VDD, rel=0.1, abs=0)
    assert (result.arc.related, result.arc.sense, result.kind) == ("CLK", "non_unate", "rising_edge")
