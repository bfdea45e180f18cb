# ------------------------------------------------------------------------------
# test_settled_edges.py    combinational edges from their operating points
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from adroit.characterise import CharacteriseError, combinational, logic, spice
from adroit.characterise.cell import CellView
from adroit.characterise.corners import Corner
from adroit.characterise.grid import ENERGY_WINDOW, LEAD, PER_FARAD, Grid, ramp, window

VDD    = 1.2
SLEW   = 0.02e-9
LOAD   = 1e-15
GRID   = Grid((SLEW,), (LOAD,))
CORNER = Corner("tt", "tt", VDD, 25, "made_up_tt.lib", header="made_up_header.spice")
CELL   = CellView("made_up_inv", Path("made_up_inv.spice"), ("A", "Y", "VDD", "VSS"), ("A",), ("Y",), {}, 1, 1.0)
ARC    = logic.Arc("A", "Y", "negative_unate", (((), "fall"),))

SPAN   = window(SLEW, LOAD)
END    = LEAD + SPAN
STOP   = LEAD + ENERGY_WINDOW
OUTPUT = 0.2e-9        # each made-up output ramps linearly for this long
PULSE  = 1e-6          # amperes from VDD at the made-up input ramp's end


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def test_schedule_gives_the_edge_its_delay_and_energy_windows():
    assert combinational.schedule(GRID, 0, 0, 1) == (LEAD, END, STOP)


def load_of(span):
    """The load whose delay window at SLEW is span long."""
    return (span - window(SLEW, 0.0)) / PER_FARAD


@pytest.mark.parametrize("share, fits", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_delay_window_just_inside_and_past_the_energy_window(share, fits):
    grid = Grid((SLEW,), (load_of(ENERGY_WINDOW * share),))
    if fits:
        assert combinational.schedule(grid, 0, 0, 1)[2] == STOP
    else:
        with pytest.raises(CharacteriseError, match="outlasts the energy window"):
            combinational.schedule(grid, 0, 0, 1)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def runs_of(text):
    """{run name: (source line of A, tran line)} of a deck."""
    found = {}
    for block in text.split("destroy all")[:-1]:
        name = re.search(r"wrdata (\S+)\.txt", block).group(1)
        source = re.search(r"alter @va\[pwl\] = \[ (.*) \]", block).group(1)
        tran = re.search(r"^tran .*$", block, re.M).group(0)
        found[name] = ([float(word) for word in source.split()], tran.split())
    return found


def test_each_edge_has_a_delay_run_and_a_tail_run_from_the_level_before_it():
    found = runs_of(combinational.deck(CELL, CORNER, ARC, GRID))
    assert sorted(found) == ["s0_i0_j0_fall", "s0_i0_j0_fall_tail", "s0_i0_j0_rise", "s0_i0_j0_rise_tail"]
    for name, (points, tran) in found.items():
        before = 0.0 if "_rise" in name else VDD
        assert points[:4] == [0.0, before, pytest.approx(LEAD), before]
        assert points[5] == VDD - before and points[-1] == VDD - before
        stop = STOP if name.endswith("_tail") else END
        assert float(tran[2]) == pytest.approx(stop, rel=1e-9)
        assert float(tran[4]) == pytest.approx((stop - LEAD) / combinational.STEPS, rel=1e-3)
        assert float(tran[1]) == pytest.approx(ramp(SLEW) / 20, rel=1e-3)


# ------------------------------------------------------------------------------
# Energy by hand
# ------------------------------------------------------------------------------

def made_up_run(input_edge, before, after, pulse=PULSE, stop=END):
    """A made-up inverter edge at LEAD from its operating point, as straight pieces.

    VDD carries before until the edge, pulse at the input ramp's end and after from the output
    ramp's end on. Trapezoids are exact on straight pieces, so the energy follows by hand."""
    low, high = (0.0, VDD) if input_edge == "rise" else (VDD, 0.0)
    time = [0.0, LEAD, LEAD + ramp(SLEW), LEAD + OUTPUT, stop]
    shares = [0.0, 0.0, ramp(SLEW) / OUTPUT, 1.0, 1.0]
    output = [(VDD - low) + share * ((VDD - high) - (VDD - low)) for share in shares]
    return {"time": time, "v(a)": [low, low, high, high, high], "v(y)": output,
            "i(vvdd)": [-before, -before, -pulse, -after, -after], "i(va)": [0.0] * 5}


def drawn(before, after, pulse, stop):
    """Charge from VDD between LEAD and stop of made_up_run, less after over that time."""
    first = (before + pulse) / 2 * ramp(SLEW)
    second = (pulse + after) / 2 * (OUTPUT - ramp(SLEW))
    return first + second + after * (stop - LEAD - OUTPUT) - after * (stop - LEAD)


@pytest.mark.parametrize("input_edge, output_edge", [("rise", "fall"), ("fall", "rise")])
def test_energy_is_the_delay_run_then_the_tail_beyond_the_state_after(input_edge, output_edge):
    before, after = 40e-12, 90e-12
    waves = made_up_run(input_edge, before, after)

    # the tail's own edge draws twice the pulse, which only a count of its edge part would show
    tail = made_up_run(input_edge, before, after, pulse=2 * PULSE, stop=STOP)
    found = combinational.settled_edge(waves, tail, "a", "y", VDD, LOAD, input_edge, output_edge,
                                       (LEAD, END, STOP), -after)
    cv2 = LOAD * VDD ** 2 if output_edge == "rise" else 0.0
    assert found.energy == pytest.approx(VDD * drawn(before, after, PULSE, STOP) - cv2, rel=1e-9, abs=0)
    assert found.delay == pytest.approx((OUTPUT - ramp(SLEW)) / 2, rel=1e-9, abs=0)


def test_energy_beyond_another_standing_current_differs_by_it_over_the_window():
    waves, tail = made_up_run("rise", 40e-12, 90e-12), made_up_run("rise", 40e-12, 90e-12, stop=STOP)
    windows = (LEAD, END, STOP)
    right = combinational.settled_edge(waves, tail, "a", "y", VDD, LOAD, "rise", "fall", windows, -90e-12)
    wrong = combinational.settled_edge(waves, tail, "a", "y", VDD, LOAD, "rise", "fall", windows, -40e-12)
    assert wrong.energy - right.energy == pytest.approx(VDD * 50e-12 * ENERGY_WINDOW, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Runs read from files
# ------------------------------------------------------------------------------

def write_run(path, waves):
    names = ["time", "v(a)", "v(y)", "i(vvdd)", "i(va)"]
    rows = [" ".join(f"{waves[name][index]:.12g}" for name in names) for index in range(len(waves["time"]))]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def write_runs(folder, skip=""):
    """The four runs of the made-up inverter at the one grid point; the rise's state after draws 90 pA."""
    standing = {"rise": (40e-12, 90e-12), "fall": (90e-12, 40e-12)}
    for edge, (before, after) in standing.items():
        for part, stop in (("", END), (combinational.TAIL, STOP)):
            name = combinational.run_name(0, 0, 0, edge, part)
            if name != skip:
                write_run(folder / f"{name}.txt", made_up_run(edge, before, after, stop=stop))


def test_each_edge_is_taken_beyond_the_other_runs_operating_point(tmp_path):
    write_runs(tmp_path)
    edges = combinational.read(CELL, CORNER, ARC, GRID, tmp_path)
    assert edges[0, 0, 0, "rise"].energy == pytest.approx(VDD * drawn(40e-12, 90e-12, PULSE, STOP), rel=1e-9, abs=0)
    assert edges[0, 0, 0, "fall"].energy == pytest.approx(VDD * drawn(90e-12, 40e-12, PULSE, STOP)
                                                          - LOAD * VDD ** 2, rel=1e-9, abs=0)
    assert (edges[0, 0, 0, "rise"].output, edges[0, 0, 0, "fall"].output) == ("fall", "rise")


@pytest.mark.parametrize("skip", ["s0_i0_j0_rise_tail", "s0_i0_j0_fall"])
def test_a_missing_run_fails(tmp_path, skip):
    write_runs(tmp_path, skip)
    with pytest.raises(spice.SimulationError, match="is missing"):
        combinational.read(CELL, CORNER, ARC, GRID, tmp_path)


def test_a_garbled_tail_fails(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "s0_i0_j0_fall_tail.txt"
    path.write_text(path.read_text().replace("e-11", "e-1x", 1))
    with pytest.raises(spice.SimulationError, match="unreadable number"):
        combinational.read(CELL, CORNER, ARC, GRID, tmp_path)
