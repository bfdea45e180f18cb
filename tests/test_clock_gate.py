# ------------------------------------------------------------------------------
# test_clock_gate.py    clock gate judging, searches, states and assembly
# ------------------------------------------------------------------------------

import shutil
from dataclasses import replace

import pytest

from adroit.characterise import CharacteriseError, clockgate, combinational, constraints, leakage, logic, measure, spice
from adroit.characterise import __main__ as characterise
from adroit.characterise.cell import CellView, describe
from adroit.characterise.corners import Corner
from adroit.characterise.grid import CONSTRAINT_SLEWS, Grid, ramp
from adroit.characterise.constraints import ConstraintError, Search
from adroit.characterise.power import PinPower
from adroit.characterise.stimulus import STORE_SLEW

VDD    = 1.2
SLEW   = 60e-12        # every edge of the recorded cases, 20% to 80%
CORNER = Corner("tt", "tt", VDD, 25, "lib/made_up.lib")
GATE   = {"enable": "GATE", "clock": "CLK", "output": "GCLK"}

ICG = CellView("made_up_icg", "made_up_icg.spice", ("GATE", "CLK", "GCLK", "VDD", "VSS"), ("GATE", "CLK"), ("GCLK",),
               {}, 1, 20.0, None, {"X": "!IQ", "EN": "IQ"}, GATE)


def trial(kind, edge, value):
    """A search at the cases' slews and the value that the recorded case was drawn for."""
    return Search(kind, edge, SLEW, SLEW, -1e-9, 3e-9), value


def judged(cases, monkeypatch, tmp_path, name, kind, edge, value, settled=None):
    """(passed, reason, delays) of one trial whose run leaves the recorded case."""
    def run(deck, folder, name_of_deck="deck"):
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(cases / name, folder / "t0.txt")
        return ""
    monkeypatch.setattr(spice, "run", run)
    item, value = trial(kind, edge, value)
    found = constraints.judge_trials(ICG, CORNER, 1e-15, [(item, value)], {item: settled} if settled else {},
                                     tmp_path / "trial", clockgate.stimulus)
    return found[0]


@pytest.fixture
def judge(cases, monkeypatch, tmp_path):
    return lambda *words, **settings: judged(cases, monkeypatch, tmp_path, *words, **settings)


# ------------------------------------------------------------------------------
# Setup and hold, each pass condition just inside and just past
# ------------------------------------------------------------------------------

def test_setup_gclk_delay_9p5_percent_over_settled_passes(judge):
    passed, reason, delays = judge("icg_setup_delay_109p5ps.txt", "setup", "rise", 100e-12, settled=(100e-12,))
    assert (passed, reason) == (True, "")
    assert delays[0] == pytest.approx(109.5e-12, abs=0.01e-12)


def test_setup_gclk_delay_10p5_percent_over_settled_fails(judge):
    passed, reason, _ = judge("icg_setup_delay_110p5ps.txt", "setup", "rise", 100e-12, settled=(100e-12,))
    assert not passed and "over 1.1 times its settled" in reason


def test_setup_gclk_ending_90p5_percent_up_passes(judge):
    assert judge("icg_setup_ends_at_90p5pct.txt", "setup", "rise", 100e-12)[:2] == (True, "")


def test_setup_gclk_ending_89p5_percent_up_fails(judge):
    passed, reason, _ = judge("icg_setup_ends_at_89p5pct.txt", "setup", "rise", 100e-12)
    assert not passed and "not within 10%" in reason


def test_setup_of_a_falling_gate_passes_a_gclk_runt_to_49p5_percent(judge):
    assert judge("icg_setup_runt_49p5pct.txt", "setup", "fall", 100e-12)[:2] == (True, "")


def test_setup_of_a_falling_gate_fails_a_gclk_runt_to_50p5_percent(judge):
    """R6: GCLK must not move half its swing when the edge is due to pass nothing."""
    passed, reason, delays = judge("icg_setup_runt_50p5pct.txt", "setup", "fall", 100e-12)
    assert not passed and "from the level it must hold" in reason and delays == (None,)


def test_hold_of_a_falling_gate_passes_a_dip_of_49p5_percent(judge):
    assert judge("icg_hold_dip_49p5pct.txt", "hold", "fall", 100e-12, settled=(100e-12,))[:2] == (True, "")


def test_hold_of_a_falling_gate_fails_a_dip_of_50p5_percent(judge):
    passed, reason, _ = judge("icg_hold_dip_50p5pct.txt", "hold", "fall", 100e-12, settled=(100e-12,))
    assert not passed and "turned back past half swing" in reason


def test_hold_of_a_rising_gate_fails_where_gclk_passes_the_new_enable(judge):
    """The old enable governs the edge in hold, so a GCLK that rises is a failure."""
    passed, reason, _ = judge("icg_hold_dip_49p5pct.txt", "hold", "rise", 100e-12)
    assert not passed and "at the end" in reason


# ------------------------------------------------------------------------------
# Pulse widths
# ------------------------------------------------------------------------------

def test_low_pulse_with_gate_fallen_passes_a_bump_of_49p5_percent(judge):
    assert judge("icg_low_bump_49p5pct.txt", "low", "fall", 200e-12, settled=(100e-12,))[:2] == (True, "")


def test_low_pulse_with_gate_fallen_fails_a_bump_of_50p5_percent(judge):
    passed, reason, _ = judge("icg_low_bump_50p5pct.txt", "low", "fall", 200e-12, settled=(100e-12,))
    assert not passed and "turned back past half swing" in reason


def test_low_pulse_with_gate_risen_times_gclk_from_the_clock_rising_again(judge):
    passed, reason, delays = judge("icg_low_delay_109p5ps.txt", "low", "rise", 200e-12, settled=(100e-12,))
    assert (passed, reason) == (True, "")
    assert delays[0] == pytest.approx(109.5e-12, abs=0.01e-12)


def test_low_pulse_with_gate_risen_fails_a_delay_10p5_percent_over_settled(judge):
    passed, reason, _ = judge("icg_low_delay_110p5ps.txt", "low", "rise", 200e-12, settled=(100e-12,))
    assert not passed and "over 1.1 times its settled" in reason


def test_high_pulse_peaking_at_90p5_percent_is_whole(judge):
    passed, reason, delays = judge("icg_high_peak_90p5pct.txt", "high", "rise", 200e-12)
    assert (passed, reason) == (True, "")
    assert len(delays) == 2 and all(delay == pytest.approx(100e-12, abs=6e-12) for delay in delays)


def test_high_pulse_peaking_at_89p5_percent_is_a_runt(judge):
    passed, reason, _ = judge("icg_high_peak_89p5pct.txt", "high", "rise", 200e-12)
    assert not passed and "not within 10%" in reason


def test_high_pulse_with_gate_fallen_must_leave_gclk_low(judge):
    passed, reason, _ = judge("icg_high_peak_90p5pct.txt", "high", "fall", 200e-12)
    assert not passed and "from the level it must hold" in reason


# ------------------------------------------------------------------------------
# Broken ngspice output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [("constraint_empty.txt", "holds no waveform"),
                                           ("constraint_garbled.txt", "unreadable number")])
def test_empty_or_garbled_trial_output_fails(judge, name, message):
    with pytest.raises(spice.SimulationError, match=message):
        judge(name, "setup", "rise", 100e-12)


def test_trial_output_without_the_gated_clock_fails(cases, monkeypatch, tmp_path):
    def run(deck, folder, name_of_deck="deck"):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "t0.txt").write_text((cases / "icg_high_peak_90p5pct.txt").read_text().replace("v(gclk)", "v(x)"))
        return ""
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(measure.MeasureError, match=r"no waveform v\(gclk\)"):
        constraints.judge_trials(ICG, CORNER, 1e-15, [trial("high", "rise", 200e-12)], {}, tmp_path / "trial",
                                 clockgate.stimulus)


def test_unknown_search_kind_fails():
    with pytest.raises(CharacteriseError, match="no clock gate search of kind pulse"):
        clockgate.stimulus(ICG, Search("pulse", "rise", SLEW, SLEW, 0, 1e-9), 1e-10, VDD)


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def search_with(monkeypatch, boundary, falling_passes=True):
    """Every search against a made-up cell that passes from boundary on, and a high pulse with GATE
    falling that passes or fails at any width."""
    def trials(cell, corner, load, tried, settled, folder, stimulus, initial=()):
        assert initial == (), "a clock gate's deck sets no stored state"
        return [(falling_passes if (item.kind, item.edge) == ("high", "fall") else value >= boundary,
                 "made-up reason", (1e-10, 1e-10)) for item, value in tried]
    monkeypatch.setattr(constraints, "judge_trials", trials)
    return clockgate.search(ICG, CORNER, 1e-15, CONSTRAINT_SLEWS[:1], "unused")


def test_search_bisects_every_kind_and_gives_the_falling_gate_of_a_high_pulse_its_width(monkeypatch):
    found = search_with(monkeypatch, 123.4e-12)
    kinds = sorted((item.kind, item.edge) for item in found)
    assert kinds == sorted((kind, edge) for kind in clockgate.KINDS for edge in ("rise", "fall"))
    for item, value in found.items():
        assert 123.4e-12 <= value < 123.4e-12 + (item.high - item.low) / 2 ** constraints.STEPS
    high = [value for item, value in found.items() if item.kind == "high"]
    assert len(high) == 2 and high[0] == high[1]


def test_high_pulse_that_fails_with_a_falling_gate_at_the_width_found_stops(monkeypatch):
    with pytest.raises(ConstraintError, match="the width found for a rising GATE, made-up reason"):
        search_with(monkeypatch, 123.4e-12, falling_passes=False)


def test_search_kinds_and_their_edges():
    slews = CONSTRAINT_SLEWS
    assert len(clockgate.searches("setup", slews)) == len(clockgate.searches("hold", slews)) == 8
    assert [item.edge for item in clockgate.searches("high", slews)] == ["rise"] * 2
    assert sorted(item.edge for item in clockgate.searches("low", slews)) == ["fall", "fall", "rise", "rise"]
    assert {item.data_slew for item in clockgate.searches("low", slews)} == {STORE_SLEW}


@pytest.mark.parametrize("kind", clockgate.KINDS)
def test_clock_gate_searches_bisect_a_bracket_of_the_span(kind):
    for item in clockgate.searches(kind, CONSTRAINT_SLEWS):
        if kind in ("setup", "hold"):
            edges = ramp(item.data_slew) + ramp(item.clock_slew)
            expected = (-constraints.SPAN / 2 - edges, constraints.SPAN + edges)
        else:
            expected = (0.0, constraints.SPAN + 2 * ramp(item.clock_slew))
        assert (item.low, item.high) == pytest.approx(expected, rel=0, abs=1e-15)


# ------------------------------------------------------------------------------
# States held for energy and leakage
# ------------------------------------------------------------------------------

def test_energy_states_and_their_when():
    states = clockgate.held_states(ICG)
    assert {pin: list(whens) for pin, whens in states.items()} == {"CLK": ["!GATE"], "GATE": ["!CLK", "CLK"]}
    assert states["GATE"]["CLK"]["CLK"].last == 1 and states["GATE"]["!CLK"]["CLK"].last == 0
    assert all(setup["GATE"].last == 0 for whens in states.values() for setup in whens.values())


def test_six_leakage_states_with_their_held_nets():
    states = {when: (levels, held) for when, levels, held in clockgate.leakage_states(ICG)}
    assert len(states) == 6
    assert states["!CLK&GATE&!GCLK"] == ({"CLK": 0, "GATE": 1}, {"X": 0, "EN": 1, "GCLK": 0})
    assert states["CLK&!GATE&GCLK"] == ({"CLK": 1, "GATE": 0}, {"X": 0, "EN": 1, "GCLK": 1})
    assert states["CLK&GATE&!GCLK"] == ({"CLK": 1, "GATE": 1}, {"X": 1, "EN": 0, "GCLK": 0})


def test_leakage_deck_sets_inner_nets_and_the_output(monkeypatch, tmp_path):
    netlist = tmp_path / "made_up_icg.spice"
    netlist.write_text(".subckt made_up_icg GATE CLK GCLK VDD VSS\n.ends made_up_icg\n")
    cell = replace(ICG, netlist=netlist)
    monkeypatch.setattr(spice, "header", lambda corner: "* models\n")
    deck = leakage.leakage_deck(cell, CORNER, clockgate.leakage_states(cell))
    assert ".nodeset v(xdut3.en)=1.2" in deck and ".nodeset v(xdut3.x)=0" in deck and ".nodeset v(gclk3)=1.2" in deck
    assert "let held3_1 = v(xdut3.en)" in deck


def printed(held_en):
    """A leakage log of the six states, in which state 3 holds EN at held_en volts."""
    lines = []
    for index, (_, _, held) in enumerate(clockgate.leakage_states(ICG)):
        lines.append(f"power{index} = 1.5e-10")
        for number, (net, level) in enumerate(held.items()):
            volts = held_en if (index, net) == (3, "EN") else level * VDD
            lines.append(f"held{index}_{number} = {volts}")
    return "\n".join(lines)


@pytest.mark.parametrize("volts, holds", [(1.081, True), (1.079, False)])
def test_leakage_state_whose_stored_enable_is_lost_fails(monkeypatch, tmp_path, volts, holds):
    monkeypatch.setattr(spice, "run", lambda deck, folder: printed(volts))
    monkeypatch.setattr(leakage, "leakage_deck", lambda cell, corner, states: "")
    if holds:
        assert len(clockgate.leakage(ICG, CORNER, tmp_path)) == 6
    else:
        with pytest.raises(measure.MeasureError, match="state CLK&!GATE&GCLK settled with EN at 1.08 V"):
            clockgate.leakage(ICG, CORNER, tmp_path)


# ------------------------------------------------------------------------------
# Cell view
# ------------------------------------------------------------------------------

DIRECTIONS = {"GATE": "INPUT", "CLK": "INPUT", "GCLK": "OUTPUT"}


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "ad_icg_1.spice"
    path.write_text(".subckt ad_icg_1 GATE CLK GCLK VDD VSS\n.ends ad_icg_1\n")
    return path


def test_clock_gate_view_of_its_netlist(netlist):
    view = describe("ad_icg_1", netlist, DIRECTIONS, {}, 1, 22.6, None, {"X": "!IQ"}, GATE)
    assert view.inputs == ("GATE", "CLK") and view.outputs == ("GCLK",) and view.clock_gate == GATE


@pytest.mark.parametrize("gate, storage, message", [
    (dict(GATE, clock="CK"), {"X": "!IQ"}, "do not match inputs"),
    ({"enable": "GATE", "clock": "CLK"}, {"X": "!IQ"}, "clock gate lacks output"),
    (GATE, None, "needs its storage nets"),
    (GATE, {"X": "!GCLK"}, "is given by GCLK, not by IQ"),
])
def test_clock_gate_view_refuses_a_wrong_description(netlist, gate, storage, message):
    with pytest.raises(CharacteriseError, match=message):
        describe("ad_icg_1", netlist, DIRECTIONS, {}, 1, 22.6, None, storage, gate)


# ------------------------------------------------------------------------------
# Assembly takes the greater pulse width of the two GATE edges
# ------------------------------------------------------------------------------

def made_up_results(rise_wider):
    """Finished jobs of a made-up clock gate whose low pulse is wider for one GATE edge."""
    tables = {kind: [[1e-10] * 5 for _ in range(5)] for kind in combinational.TABLES}
    arc = combinational.ArcResult(logic.Arc("CLK", "GCLK", "positive_unate", ()), tables, rise_capacitance=2.1e-15,
                                  fall_capacitance=1.9e-15)
    results = {("clock",): arc, ("leakage",): {"!CLK&!GATE&!GCLK": 1e-10}}
    for pin, whens in clockgate.held_states(ICG).items():
        for when in whens:
            capacitance = 2.3e-15 if pin == "CLK" else 1.0e-15
            results["power", pin, when] = PinPower(pin, when, [1e-15] * 5, [1e-15] * 5, capacitance, 1.0e-15)
    results["search",] = {}
    for kind in clockgate.KINDS:
        found = {}
        for number, item in enumerate(clockgate.searches(kind, CONSTRAINT_SLEWS)):
            found[item] = 50e-12 + 10e-12 * number
        if kind == "high":
            found |= {replace(item, edge="fall"): value for item, value in found.items()}
        if kind == "low":
            for item in found:
                wider = (item.edge == "rise") == rise_wider
                found[item] = (130e-12 if wider else 110e-12) * (1 if item.clock_slew == SLEW else 4)
        results["search",] |= found
    return {(ICG.name, what): result for what, result in results.items()}


@pytest.mark.parametrize("rise_wider", [True, False], ids=["rise_wider", "fall_wider"])
def test_assembled_clock_gate_takes_the_greater_low_pulse_in_either_order(rise_wider):
    results = made_up_results(rise_wider)
    cell = characterise.assemble_clock_gate(ICG, results, False)
    clock = next(pin for pin in cell.inputs if pin.name == "CLK")
    assert clock.pulse.low == pytest.approx([130e-12, 520e-12], rel=1e-6, abs=0)
    assert clock.rise_capacitance == pytest.approx(2.3e-15, rel=1e-6, abs=0)
    assert clock.fall_capacitance == pytest.approx(1.9e-15, rel=1e-6, abs=0)
    assert [pin.name for pin in cell.inputs] == ["GATE", "CLK"] and cell.clock_gate == GATE
    enable = cell.inputs[0]
    assert [constraint.kind for constraint in enable.constraints] == ["setup_rising", "hold_rising"]
    assert cell.outputs[0].function == "CLK&IQ"


# ------------------------------------------------------------------------------
# Clock to gated clock takes the slower fall and the fall energy with GATE at 1
# ------------------------------------------------------------------------------

POINT = Grid((SLEW,), (12e-15,))
BUMP  = 80e-12         # currents flow this long about an edge's 50% point, clear of every window's ends


def ramp_at(time, edges, level):
    """The level of straight ramps (50% point, duration, new level) at a time, from a first level."""
    for middle, duration, new in edges:
        if time >= middle + duration / 2:
            level = new
        elif time > middle - duration / 2:
            return level + (new - level) * (time - middle + duration / 2) / duration
    return level


def clock_waves(delay_fall, delay_gated):
    """A run of the clock arc's schedule in which GCLK follows each CLK edge after the given delays.

    VDD gives 10 uA while GCLK falls with GATE at 1 and 30 uA after GATE fell, and CLK's source
    gives 2 uA about its rise and 3 uA and 4 uA about the two falls that are measured."""
    at = clockgate.clock_schedule(SLEW, 12e-15, 1)
    length = SLEW / 0.6
    half = length / 2
    clk = [(at["rise"] + half, length, 1), (at["fall"] + half, length, 0), (at["again"] + half, length, 1),
           (at["gated"] + half, length, 0)]
    gclk = [(at["rise"] + half + 100e-12, length, 1), (at["fall"] + half + delay_fall, length, 0),
            (at["again"] + half + 100e-12, length, 1), (at["gated"] + half + delay_gated, length, 0)]
    gate = [(at["gate"] + half, length, 0)]
    supply = [(at["fall"] + half + delay_fall, 10e-6), (at["gated"] + half + delay_gated, 30e-6)]
    feed = [(at["rise"] + half, -2e-6), (at["fall"] + half, 3e-6), (at["gated"] + half, 4e-6)]
    times = sorted({round(step * 5e-12, 15) for step in range(int(at["stop"] / 5e-12) + 1)} | {at["stop"]})

    def bump(time, bumps):
        return sum(-amperes for middle, amperes in bumps if abs(time - middle) < BUMP / 2)

    lines = [" time v(gate) v(clk) v(gclk) i(vvdd) i(vgate) i(vclk)"]
    for time in times:
        lines.append(f" {time:.6e} {VDD * ramp_at(time, gate, 1):.6g} {VDD * ramp_at(time, clk, 0):.6g} "
                     f"{VDD * ramp_at(time, gclk, 0):.6g} {bump(time, supply):.6g} 0 {bump(time, feed):.6g}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("delay_fall, delay_gated", [(130e-12, 110e-12), (110e-12, 130e-12)])
def test_clock_arc_writes_the_slower_fall_and_the_energy_with_gate_at_1(monkeypatch, tmp_path, delay_fall,
                                                                        delay_gated):
    def run(deck, folder, name="deck"):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "i0_j0.txt").write_text(clock_waves(delay_fall, delay_gated))
        return ""
    monkeypatch.setattr(spice, "run", run)
    result = clockgate.clock_arc(ICG, CORNER, POINT, tmp_path / "arc")
    assert result.tables["cell_fall"][0][0] == pytest.approx(130e-12, abs=0.5e-12)
    assert result.tables["cell_rise"][0][0] == pytest.approx(100e-12, abs=0.5e-12)
    assert result.tables["fall_power"][0][0] == pytest.approx(VDD * 10e-6 * BUMP, rel=0.1, abs=0)
    assert result.rise_capacitance == pytest.approx(2e-6 * BUMP / VDD, rel=0.1, abs=0)
    assert result.fall_capacitance == pytest.approx(4e-6 * BUMP / VDD, rel=0.1, abs=0)
    assert (result.arc.sense, result.kind) == ("positive_unate", "combinational")
