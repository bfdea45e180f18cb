# ------------------------------------------------------------------------------
# test_lector_settled.py    the lector_settled bench and its figures
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from adroit import liberty, settled
from adroit.characterise import corners, measure
from adroit.characterise.__main__ import own_view
from adroit.characterise.grid import LEAD, LOADS, SLEWS, ramp
from adroit.tech.template import Template
from test_second_simulation import extracted, kit_ngspice, run_deck

MAIN    = Path(__file__).parent.parent
NETLIST = MAIN / "build" / "extracted" / "ad_lector_and2_1.spice"
DECK    = Path(__file__).parent / "cases" / "lector_settled_energy.sp"
LIMITS  = "signoff/adroit.limits.toml"
TYPICAL = MAIN / "lib" / "adroit_tt_1p20V_25C.lib"

VDD     = 1.2          # volts, tt corner
TEMP    = 25           # degrees C
REST    = 100e-6       # time between B's rise and its fall, and after the fall, in the one-run deck

POINTS  = [(pin, point) for pin in settled.SIDES for point in settled.FALL_POINTS]


def falls(value=300e-12):
    return {key: value for key in POINTS}


def energy(value=12e-15, longer=12.1e-15):
    return {settled.WINDOW: value, settled.LONGER: longer}


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def test_committed_liberty_gives_every_fall_and_the_energy_at_each_corner():
    for corner in corners.load(LIMITS):
        table_falls, table_energy = settled.liberty_figures(corner.lib)
        assert set(table_falls) == set(POINTS)
        assert all(100e-12 < value < 1e-9 for value in table_falls.values())
        assert 1e-15 < table_energy < 50e-15


def test_liberty_reads_the_table_point_of_each_fall():
    table_falls, _ = settled.liberty_figures(TYPICAL)
    output = liberty.read(TYPICAL).named("cell", settled.CELL).named("pin", "X")
    timing = next(timing for timing in output.all("timing") if timing.get("related_pin") == "B")
    assert table_falls["B", (1, 2)] == pytest.approx(timing.table("cell_fall")[2][1][2] * 1e-9, rel=1e-9)
    assert table_falls["B", (1, 2)] != pytest.approx(table_falls["A", (1, 2)], rel=1e-3)


def garbled(tmp_path, change):
    path = tmp_path / "made_up_tt.lib"
    path.write_text(change(TYPICAL.read_text()))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("cell (ad_lector_and2_1)", "cell (made_up_and2)"), "0 cell ad_lector_and2_1"),
    (lambda text: text.replace('related_pin : "B";\n        timing_sense', 'related_pin : "C";\n        timing_sense'),
     "0 timing groups of B"),
    (lambda text: text.replace('index_1 ("0.02, 0.06, 0.15, 0.5, 1.5")', 'index_1 ("0.02, 0.07, 0.15, 0.5, 1.5")'),
     "not by the characteriser's grid"),
    (lambda text: text.replace('index_2 ("0.001, 0.004, 0.012, 0.04, 0.15")',
                               'index_2 ("0.001, 0.004, 0.012x, 0.04, 0.15")'), "not numbers"),
])
def test_wrong_liberty_fails(tmp_path, change, message):
    path = garbled(tmp_path, change)
    assert path.read_text() != TYPICAL.read_text()
    with pytest.raises(settled.SettledError, match=message):
        settled.liberty_figures(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(settled.SettledError, match="is missing"):
        settled.liberty_figures(tmp_path / "made_up_tt.lib")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_error_is_the_liberty_against_the_simulation():
    assert settled.error(95.0, 100.0) == pytest.approx(-5.0)
    assert settled.error(105.0, 100.0) == pytest.approx(5.0)


@pytest.mark.parametrize("simulated", [0.0, -1e-12])
def test_error_against_no_simulated_figure_fails(simulated):
    with pytest.raises(settled.SettledError):
        settled.error(1e-12, simulated)


@pytest.mark.parametrize("errors, chosen", [([-5.1, 4.9], -5.1), ([4.9, -5.1], -5.1), ([5.1, -4.9], 5.1),
                                            ([-4.9, 5.1], 5.1), ([2.0, -2.0], 2.0)])
def test_widest_error_in_either_order(errors, chosen):
    assert settled.widest(errors) == chosen


def test_widest_of_no_error_fails():
    with pytest.raises(settled.SettledError):
        settled.widest([])


@pytest.mark.parametrize("ratio, inside", [(0.9505, True), (0.9495, False), (1.0495, True), (1.0505, False)])
def test_fall_errors_just_inside_and_past_five_percent(ratio, inside):
    table_falls = falls()
    table_falls["B", (0, 0)] = 300e-12 * ratio
    found = settled.figures(falls(), energy(), table_falls, 12e-15)
    assert (abs(found["fall_error_b_pct"]) <= 5) == inside
    assert found["fall_error_a_pct"] == pytest.approx(0.0, abs=1e-9)


def test_figures_give_each_fall_beside_the_liberty():
    simulated = falls()
    simulated["A", (1, 2)] = 320e-12
    table_falls = falls()
    table_falls["A", (1, 2)] = 310e-12
    found = settled.figures(simulated, energy(), table_falls, 11e-15)
    assert found["fall_a_60ps_12ff_ps"] == pytest.approx(320)
    assert found["liberty_fall_a_60ps_12ff_ps"] == pytest.approx(310)
    assert found["fall_error_a_pct"] == pytest.approx((310 - 320) / 320 * 100)
    assert found["energy_b_fj"] == pytest.approx(12) and found["liberty_energy_b_fj"] == pytest.approx(11)
    assert found["energy_error_b_pct"] == pytest.approx(-100 / 12)
    assert found["energy_window_change_pct"] == pytest.approx(0.1 / 12 * 100)


def test_figures_of_missing_falls_fail():
    simulated = falls()
    del simulated["A", (0, 0)]
    with pytest.raises(settled.SettledError, match="different falls"):
        settled.figures(simulated, energy(), falls(), 12e-15)


def test_figures_without_the_longer_window_fail():
    with pytest.raises(settled.SettledError, match="longer window"):
        settled.figures(falls(), {settled.WINDOW: 12e-15}, falls(), 12e-15)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_prints_the_figures(settings, capsys):
    simulated = falls()
    simulated["B", (0, 0)] = 320e-12
    settings.setattr(settled, "own_view", lambda name, netlist, template: name)
    settings.setattr(settled, "liberty_figures", lambda path: (falls(), 12e-15))
    settings.setattr(settled, "run", lambda cell, corner, folder: (simulated, energy()))
    assert settled.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["fall_error_b_pct"] == "-6.25" and printed["fall_error_a_pct"] == "0"
    assert printed["fall_b_20ps_1ff_ps"] == "320" and printed["energy_window_change_pct"] == "0.833333"


def test_command_fails_when_a_run_fails(settings, capsys):
    def run(cell, corner, folder):
        raise measure.MeasureError("made-up fall that never crosses half swing")
    settings.setattr(settled, "own_view", lambda name, netlist, template: name)
    settings.setattr(settled, "run", run)
    assert settled.main([]) == 1
    assert "lector_settled: made-up fall" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Energy by hand
# ------------------------------------------------------------------------------

def supply(standing, charge, span=1e-6):
    """A VDD current at standing, with charge drawn as a square pulse of 1 ns after LEAD."""
    time = [0.0, LEAD, LEAD + 1e-12, LEAD + 1e-9, LEAD + 1e-9 + 1e-12, LEAD + span]
    pulse = -charge / 1e-9
    return {"time": time, "i(vvdd)": [standing, standing, standing + pulse, standing + pulse, standing, standing]}


def test_edge_energy_is_the_charge_beyond_the_state_after_less_cv2_on_a_rise():
    waves = supply(-1e-9, 10e-15)
    # 10 fC drawn at 1.2 V is 12 fJ, less 1 fF times 1.44 V2 on the rise
    assert settled.edge_energy(waves, -1e-9, VDD, 1e-15, "fall", 1e-6) == pytest.approx(12e-15, rel=2e-3, abs=0)
    assert settled.edge_energy(waves, -1e-9, VDD, 1e-15, "rise", 1e-6) == pytest.approx(10.56e-15, rel=2e-3,
                                                                                       abs=0)


def test_each_edge_takes_the_standing_current_of_the_other_runs_start():
    # the rise ends in the state the fall run starts in, at -2 nA, and the fall in the rise run's, at -1 nA
    rise = supply(-1e-9, 10e-15)
    rise["i(vvdd)"][-1] = -2e-9
    rise["i(vvdd)"][-2] = -2e-9
    fall = supply(-2e-9, 5e-15)
    fall["i(vvdd)"][-1] = -1e-9
    fall["i(vvdd)"][-2] = -1e-9
    assert settled.energies(rise, fall, VDD, 0.0, 1e-6) == pytest.approx(18e-15, rel=2e-3, abs=0)

    # the rise alone, beyond its own start's current, would take 1 fC of standing charge for its own
    assert settled.edge_energy(rise, -2e-9, VDD, 0.0, "rise", 1e-6) == pytest.approx(12e-15, rel=2e-3, abs=0)
    assert settled.edge_energy(rise, -1e-9, VDD, 0.0, "rise", 1e-6) == pytest.approx(13.2e-15, rel=2e-3, abs=0)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in corners.load(LIMITS) if corner.name == "tt")


def test_deck_starts_each_run_from_the_level_before_its_edge(typical):
    cell = own_view(settled.CELL, NETLIST, Template.load())
    deck = settled.deck(cell, typical)
    runs = deck.split("destroy all")
    assert len(runs) == 7
    for run in runs[:4]:
        assert "alter @va[pwl] = [ 0 1.2 1 1.2 ]" in run or "alter @vb[pwl] = [ 0 1.2 1 1.2 ]" in run
        assert f"1.2 {LEAD:.9g} 1.2" in run
    assert "wrdata energy_rise.txt" in runs[4] and f"[ 0 0 {LEAD:.9g} 0" in runs[4]
    assert "wrdata energy_fall.txt" in runs[5] and f"[ 0 1.2 {LEAD:.9g} 1.2" in runs[5]
    assert f"{LEAD + settled.LONGER:.9g}" in runs[5]


# ------------------------------------------------------------------------------
# Energy against a second simulation
# ------------------------------------------------------------------------------

def second_deck():
    """B rises, rests, falls and rests in one run, with VDD's charge integrated by .meas."""
    slew, load = SLEWS[settled.ENERGY_POINT[0]], LOADS[settled.ENERGY_POINT[1]]
    rise = LEAD
    fall = rise + REST
    stop = fall + REST
    values = {"models": kit_ngspice() / "models" / "cornerMOSlv.lib", "netlist": NETLIST.resolve(), "temp": TEMP,
              "vdd": VDD, "load": load, "rise": rise, "rise_end": rise + ramp(slew), "fall": fall,
              "fall_end": fall + ramp(slew), "stop": stop, "step": ramp(slew) / 20, "largest": REST / 5000,
              "low_at": rise / 2, "high_at": fall - REST / 1000}
    return DECK.read_text().format(**{key: value if isinstance(value, Path) else f"{value:.9g}"
                                      for key, value in values.items()}), (rise, fall, stop, load)


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    extracted(NETLIST, settled.CELL)
    text, (rise, fall, stop, load) = second_deck()
    log = run_deck(tmp_path_factory.mktemp("lector_energy"), "lector_settled_energy", text)
    values = measured_values(log)
    charge = (values["rise_charge"] - values["high_current"] * (fall - rise)
              + values["fall_charge"] - values["low_current"] * (stop - fall))
    return -VDD * charge - load * VDD ** 2


def measured_values(log):
    """Every .meas value of the one-run deck, signed; a missing one fails."""
    found = {}
    for line in log.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0] in ("low_current", "high_current", "rise_charge",
                                                                "fall_charge"):
            found[words[0]] = float(words[2])
    missing = {"low_current", "high_current", "rise_charge", "fall_charge"} - set(found)
    if missing:
        pytest.fail(f"ngspice measured no {', '.join(sorted(missing))}")
    return found


def test_bench_energy_agrees_with_one_run_of_both_edges(typical, second, tmp_path):
    extracted(NETLIST, settled.CELL)
    cell = own_view(settled.CELL, NETLIST, Template.load())
    _, found = settled.run(cell, typical, tmp_path)
    assert second == pytest.approx(found[settled.LONGER], rel=0.01, abs=0)
    # the load's CV2 of 17 fJ is more than the energy, so a missed or doubled one shows
    assert LOADS[settled.ENERGY_POINT[1]] * VDD ** 2 > found[settled.LONGER]
