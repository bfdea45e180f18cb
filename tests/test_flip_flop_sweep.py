# ------------------------------------------------------------------------------
# test_flip_flop_sweep.py    flip-flop setup, low pulse and hold against sweeps
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from adroit.characterise import constraints
from adroit.characterise.cell import describe
from adroit.characterise.constraints import CHANGING, FLIP_FLOP_KINDS, FLIP_FLOP_STEPS, flip_flop_stimulus
from adroit.characterise.corners import Corner
from adroit.characterise.grid import CONSTRAINT_SLEWS, LOADS
from adroit.characterise.stimulus import stored_state
from adroit.lef import pin_directions
from test_second_simulation import kit_ngspice, run_deck

MAIN    = Path(__file__).parent.parent
CDL     = MAIN / "cells" / "ad_dff_1.cdl"
DECK    = Path(__file__).parent / "cases" / "ff_sweep.sp"
CORNER  = Corner("tt", "tt", 1.2, 25, "made_up_tt.lib")
STORAGE = {"M": "IQM", "MB": "!IQM", "S": "!IQ", "SB": "IQ"}

VDD     = 1.2          # volts, tt corner
SLEW    = CONSTRAINT_SLEWS[0]      # every edge, 20% to 80%
RAMP    = SLEW / 0.6
STORE   = 0.5e-9       # CLK's first rise, which stores D, starts here
FALL    = 1.5e-9       # and CLK falls here
TURN    = 2.0e-9       # 50% point of D's fall before a changing hold
EDGE    = 3.0e-9       # 50% point of the judged CLK rise, or of the low pulse's fall
AFTER   = 1.5e-9       # Q is read this long after the last CLK edge
STEP    = 5e-12        # the sweep's step
REACH   = 25e-12       # the sweep spans the characteriser's value this far either way
RESOLUTION = 1.5e-12   # the bisection's last step at these edges is under 1.5 ps

VALUE   = re.compile(r"^(delay|level)(\d+)\s*=\s*(\S+)", re.M)


def schematic(folder):
    """A netlist of the schematic: the devices as subcircuit calls of the kit's models."""
    text = CDL.read_text()
    lines = [line for line in text.splitlines() if not line.startswith("*.PININFO")]
    lines = [re.sub(r"^M(\S+) ", r"X\1 ", line).replace(" ng=1 m=1", "") for line in lines]
    path = folder / "ad_dff_1.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp_points(middle, old, new):
    return [(middle - RAMP / 2, old * VDD), (middle + RAMP / 2, new * VDD)]


def pwl(points):
    return "[ " + " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points) + " ]"


def deck(netlist, points, kind):
    """One transient for each point: a setup offset of D before CLK, a CLK low pulse width, or a hold
    offset of D after CLK with Q changing.

    CLK's first rise stores D, where the characteriser's trials start from the .ic line of
    stored_state and one preparing CLK edge instead, so the sweep also checks that start. Q's delay
    runs from CLK's second rise, which is the judged rise in every kind, to Q's first change. In
    setup and the low pulse D is stored at 0 and rises. In the changing hold D is stored at 1, falls
    while CLK is low, and rises again after the judged rise, so Q must fall."""
    stored = [(0, 0)] + ramp_points(STORE + RAMP / 2, 0, 1)
    judged = stored + ramp_points(FALL + RAMP / 2, 1, 0) + ramp_points(EDGE, 0, 1)
    runs = []
    for index, value in enumerate(points):
        if kind == "setup":
            clock, data, last = judged, [(0, 0)] + ramp_points(EDGE - value, 0, 1), EDGE
        elif kind == CHANGING:
            clock, last = judged, max(EDGE, EDGE + value)
            data = [(0, VDD)] + ramp_points(TURN, 1, 0) + ramp_points(EDGE + value, 0, 1)
        else:
            clock = stored + ramp_points(EDGE, 1, 0) + ramp_points(EDGE + value, 0, 1)
            data, last = [(0, 0)] + ramp_points(FALL, 0, 1), EDGE + value
        change = "fall" if kind == CHANGING else "rise"
        runs += [f"alter @vclk[pwl] = {pwl(clock)}", f"alter @vd[pwl] = {pwl(data)}",
                 f"tran 1e-12 {last + AFTER:.6e} 0 5e-12",
                 f"meas tran delay{index} trig v(clk) val={VDD / 2} rise=2 targ v(q) val={VDD / 2} {change}=1",
                 f"meas tran level{index} find v(q) at={last + AFTER - STEP:.6e}",
                 "destroy all"]
    values = {"models": kit_ngspice() / "models" / "cornerMOSlv.lib", "netlist": netlist.resolve(),
              "temp": 25, "vdd": VDD, "load": f"{LOADS[0]:.6e}", "runs": "\n".join(runs)}
    return DECK.read_text().format(**values)


def sweep(folder, netlist, points, kind):
    """{value: (delay or None, level)} from one ngspice run."""
    log = run_deck(folder, f"{kind}_sweep", deck(netlist, points, kind))
    found = {(name, int(index)): float(text) for name, index, text in VALUE.findall(log)}
    result = {}
    for index, value in enumerate(points):
        if ("level", index) not in found:
            pytest.fail(f"no level of Q for the point {value * 1e12:.0f} ps\n{log[-3000:]}")
        result[value] = (found.get(("delay", index)), found["level", index])
    return result


def ends_right(level, kind):
    """Whether Q ends within 10% of the rail it is due at: 0 after a changing hold, else 1."""
    return level <= 0.1 * VDD if kind == CHANGING else level >= 0.9 * VDD


def boundary(results, settled, kind):
    """The least swept value at which this and every greater one pass."""
    passing = [value for value, (delay, level) in results.items()
               if ends_right(level, kind) and delay is not None and delay <= 1.1 * settled]
    ordered = sorted(results)
    for position, value in enumerate(ordered):
        if all(later in passing for later in ordered[position:]):
            return value
    pytest.fail("no swept point passes")


@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flop")
    netlist = schematic(folder)
    _, directions = pin_directions(str(CDL), "ad_dff_1")
    cell = describe("ad_dff_1", netlist, directions, {}, 1, 40.0, None, STORAGE, None,
                    {"clock": "CLK", "next_state": "D", "output": "Q"})
    return folder, netlist, cell


@pytest.mark.parametrize("kind", FLIP_FLOP_KINDS)
def test_last_step_of_a_search_at_these_edges_is_within_the_resolution(kind):
    found = [item for item in constraints.flip_flop_searches(kind, CONSTRAINT_SLEWS)
             if (item.data_slew, item.clock_slew) == (SLEW, SLEW)]
    assert len(found) == 2 and all((item.high - item.low) / 2 ** FLIP_FLOP_STEPS < RESOLUTION for item in found)


@pytest.mark.parametrize("kind, wide", [("setup", 0.7e-9), ("low", 1.0e-9), (CHANGING, 0.7e-9)])
def test_rising_d_agrees_with_a_5_ps_sweep(flop, kind, wide):
    folder, netlist, cell = flop
    item = next(item for item in constraints.flip_flop_searches(kind, CONSTRAINT_SLEWS)
                if (item.edge, item.data_slew, item.clock_slew) == ("rise", SLEW, SLEW))
    stored = 1 if kind == CHANGING else 0
    stated = constraints.search(cell, CORNER, LOADS[0], [item], folder / f"{kind}_search", flip_flop_stimulus,
                                stored_state(cell, stored, CORNER.vdd), FLIP_FLOP_STEPS)[item]

    count = round(REACH / STEP)
    first = round(stated / STEP) * STEP - count * STEP
    points = [wide] + [first + index * STEP for index in range(2 * count + 1)]
    results = sweep(folder, netlist, points, kind)
    settled, level = results[wide]
    assert settled is not None and ends_right(level, kind), "the widest point did not pass"
    found = boundary({value: result for value, result in results.items() if value != wide}, settled, kind)

    # The bisection ends on the passing side, so the characteriser's value lies in the step below
    # the sweep's first passing point, and twice it lies outside that step.
    assert found - STEP - RESOLUTION < stated <= found + RESOLUTION, (
        f"characterised {kind} {stated * 1e12:.1f} ps, sweep passes from {found * 1e12:.0f} ps")
    assert not found - STEP - RESOLUTION < 2 * stated <= found + RESOLUTION
