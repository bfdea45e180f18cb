# ------------------------------------------------------------------------------
# clockgate.py    clock gate arcs, constraints, pulse widths, energy and leakage
# ------------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

from adroit.characterise import CharacteriseError, constraints, logic, measure, power, spice
from adroit.characterise.cell import node, storage_levels
from adroit.characterise.clocking import clock_run_name
from adroit.characterise.combinational import TABLES, ArcResult, measure_edge
from adroit.characterise.constraints import ConstraintError, Expected, present, pulse_points
from adroit.characterise.grid import LEAD, ramp, window
from adroit.characterise.leakage import leakage as leakage_of_states
from adroit.characterise.stimulus import (PREPARE, QUIET, STORE_SLEW, Wave, deck, saved, step_for, still, transient,
                                          waveforms)
from adroit.liberty import STATE

KINDS = ("setup", "hold", "high", "low")     # constraint searches, high and low being CLK pulse widths


def pins(cell):
    return cell.clock_gate["enable"], cell.clock_gate["clock"], cell.clock_gate["output"]


def function(cell):
    """The gated clock's Liberty state function."""
    _, clock, _ = pins(cell)
    return f"{clock}&{STATE}"


# ------------------------------------------------------------------------------
# Clock to gated clock
# ------------------------------------------------------------------------------

def clock_schedule(slew, load, drive):
    """Edge starts of a run: CLK rises and falls with GATE at 1, rises again, GATE falls and CLK falls."""
    span = window(slew, load, drive)
    rise = LEAD
    fall = rise + span
    again = fall + span
    gate = again + window(STORE_SLEW, load, drive)
    gated = gate + ramp(STORE_SLEW) + PREPARE
    return {"rise": rise, "fall": fall, "again": again, "gate": gate, "gated": gated, "stop": gated + span}


def clock_deck(cell, corner, grid):
    enable, clock, output = pins(cell)
    runs = []
    for slew_index, load_index in grid.points():
        slew, load = grid.slews[slew_index], grid.loads[load_index]
        at = clock_schedule(slew, load, cell.drive)
        length, store = ramp(slew), ramp(STORE_SLEW)
        waves = {clock: Wave(0).to(at["rise"], length, 1).to(at["fall"], length, 0).to(at["again"], store, 1)
                 .to(at["gated"], length, 0),
                 enable: Wave(1).to(at["gate"], store, 0)}
        points = {pin: wave.points(corner.vdd) for pin, wave in waves.items()}
        runs.append(transient(points, {output: load}, at["stop"], step_for(slew, STORE_SLEW),
                              clock_run_name(slew_index, load_index), saved(cell)))
    return deck(cell, corner, f"{clock} to {output}", runs)


def clock_arc(cell, corner, grid, folder):
    """Tables of the gated clock following CLK with the enable latched at 1, by slew and load.

    A falling CLK moves the output with GATE at 1, and with GATE fallen while CLK was high, when the
    opening latch takes the new enable too. The delay and slew of the slower are written. The fall
    energy is the one with GATE at 1, since the other also bills the latch taking the enable."""
    enable, clock, output = pins(cell)
    folder = Path(folder)
    spice.run(clock_deck(cell, corner, grid), folder)
    arc = logic.Arc(clock, output, "positive_unate", ((((enable, 1),), "rise"),))
    result = ArcResult(arc)
    rows = {name: [[None] * len(grid.loads) for _ in grid.slews] for name in TABLES}
    for slew_index, load_index in grid.points():
        load = grid.loads[load_index]
        at = clock_schedule(grid.slews[slew_index], load, cell.drive)
        name = clock_run_name(slew_index, load_index)
        waves = waveforms(cell, folder / f"{name}.txt")
        edges = {"rise": ("rise", at["rise"], at["fall"]), "fall": ("fall", at["fall"], at["again"]),
                 "gated": ("fall", at["gated"], at["stop"])}
        found = {}
        for key, (edge, start, end) in edges.items():
            after = f" after {enable} fell" if key == "gated" else ""
            where = f"{cell.name} {clock} {edge} to {output} {edge}{after} at {corner.name}"
            try:
                still(waves, start, where)
                still(waves, end, where)
                found[key] = measure_edge(waves, node(clock), node(output), corner.vdd, load, edge, edge, start, end)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{where}, {name}: {error}") from None
        slower = found[measure.slowest({key: found[key] for key in ("fall", "gated")})]
        for edge, chosen, energy in (("rise", found["rise"], found["rise"]), ("fall", slower, found["fall"])):
            rows[f"cell_{edge}"][slew_index][load_index] = chosen.delay
            rows[f"{edge}_transition"][slew_index][load_index] = chosen.slew
            rows[f"{edge}_power"][slew_index][load_index] = energy.energy
        if (slew_index, load_index) == (0, 0):
            result.rise_capacitance = abs(found["rise"].charge) / corner.vdd
            result.fall_capacitance = max(abs(found[key].charge) for key in ("fall", "gated")) / corner.vdd
    result.tables = rows
    return result


# ------------------------------------------------------------------------------
# Input pin energy with the gated clock held
# ------------------------------------------------------------------------------

def held_states(cell):
    """{pin: {when: set-up waves}}: CLK moving with GATE at 0, GATE moving with CLK low and high."""
    enable, clock, _ = pins(cell)
    store = ramp(STORE_SLEW)
    return {clock: {f"!{enable}": {clock: Wave(0), enable: Wave(0)}},
            enable: {f"!{clock}": {clock: Wave(0), enable: Wave(0)},
                     clock: {clock: Wave(0).to(LEAD, store, 1), enable: Wave(0)}}}


def pin_power(cell, corner, grid, pin, when, folder):
    """A pin moving and returning at each slew, with the enable latched at 0, so the gated clock stays low."""
    _, _, output = pins(cell)
    setup = held_states(cell)[pin][when]
    return power.held_power(cell, corner, grid, pin, when, setup, {output: 0}, folder)


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

def leakage_states(cell):
    """The six states that the cell holds: (when, pin levels, {net or output: level held}).

    While CLK is low the latch is open, so the stored enable is GATE's level."""
    enable, clock, output = pins(cell)
    found = []
    for level in (0, 1):
        found.append((f"!{clock}&{'' if level else '!'}{enable}&!{output}", {clock: 0, enable: level},
                      storage_levels(cell, {STATE: level}) | {output: 0}))
    for level in (0, 1):
        for stored in (0, 1):
            held = storage_levels(cell, {STATE: stored}) | {output: stored}
            found.append((f"{clock}&{'' if level else '!'}{enable}&{'' if stored else '!'}{output}",
                          {clock: 1, enable: level}, held))
    return found


def leakage(cell, corner, folder):
    return leakage_of_states(cell, corner, folder, leakage_states(cell))


# ------------------------------------------------------------------------------
# Constraint searches
# ------------------------------------------------------------------------------

def peaked(expected):
    """The expectation judged at the output's highest point after its start, so that a runt pulse fails."""
    def at_peak(waves):
        present(waves, [expected.output])
        inside = [(volts, time) for time, volts in zip(waves["time"], waves[expected.output])
                  if expected.start <= time <= expected.end]
        if not inside:
            raise measure.MeasureError(f"no sample of {expected.output} between {expected.start:.4g} "
                                       f"and {expected.end:.4g} s")
        return replace(expected, end=max(inside)[1])
    return at_peak


def stimulus(cell, search, value, vdd):
    """Source points, the run's end and the gated clock's expectations for one value of a search.

    Setup and hold move GATE before or after CLK rises, and the enable that the edge must pass is
    the new one for setup and the old one for hold. A high pulse of CLK follows GATE's change while
    CLK is low and must pass a whole pulse when GATE rose. A low pulse follows GATE's change while
    CLK is high, and the next rise must pass the new enable."""
    enable, clock, output = pins(cell)
    clock_length, data_length = ramp(search.clock_slew), ramp(search.data_slew)
    old = 0 if search.edge == "rise" else 1
    new = 1 - old
    gated, trigger = f"v({node(output)})", f"v({node(clock)})"

    # setup and hold
    if search.kind in ("setup", "hold"):
        ahead = value if search.kind == "setup" else -value
        rises = LEAD + max(clock_length / 2, ahead + data_length / 2)
        moved = rises - ahead
        points = {clock: [(0.0, 0.0), (rises - clock_length / 2, 0.0), (rises + clock_length / 2, vdd)],
                  enable: [(0.0, old * vdd), (moved - data_length / 2, old * vdd),
                           (moved + data_length / 2, new * vdd)]}
        stop = max(rises + clock_length / 2, moved + data_length / 2) + QUIET
        start = min(rises - clock_length / 2, moved - data_length / 2)
        passed = new if search.kind == "setup" else old
        if passed:
            return points, stop, (Expected(gated, 1, True, start, stop, trigger, "rise"),)
        return points, stop, (Expected(gated, 0, False, 0.0, stop),)

    # pulse widths
    if search.kind not in ("high", "low"):
        raise CharacteriseError(f"{cell.name}: no clock gate search of kind {search.kind}")
    store = ramp(STORE_SLEW)
    moved = LEAD if search.kind == "high" else LEAD + store + PREPARE
    opened = moved + data_length + PREPARE + clock_length / 2
    pulse = pulse_points(opened, clock_length, value, vdd)
    start, stop = opened - clock_length / 2, opened + value + clock_length / 2 + QUIET
    points = {enable: [(0.0, old * vdd), (moved, old * vdd), (moved + data_length, new * vdd)]}
    if search.kind == "high":
        points[clock] = [(0.0, 0.0)] + pulse
        if new:
            return points, stop, (peaked(Expected(gated, 1, True, start, stop, trigger, "rise")),
                                  Expected(gated, 0, True, start, stop, trigger, "fall"))
        return points, stop, (Expected(gated, 0, False, 0.0, stop),)
    points[clock] = [(0.0, 0.0), (LEAD, 0.0), (LEAD + store, vdd)] + [(time, vdd - volts) for time, volts in pulse]
    return points, stop, (Expected(gated, new, True, start, stop, trigger, ("fall", "rise")[new]),)


def searches(kind, slews):
    """Setup and hold by GATE and CLK slew, pulse widths by CLK slew; a high pulse with GATE rising alone."""
    if kind in ("setup", "hold"):
        return constraints.searches(kind, slews, slews)
    return constraints.pulse_searches(kind, slews, ("rise",) if kind == "high" else ("rise", "fall"))


def search(cell, corner, load, slews, folder):
    """{search: least passing value} of every kind and both GATE edges.

    Every kind shares one ngspice process per bisection step, since each start costs the loading
    of the kit's models."""
    folder = Path(folder)
    found = constraints.search(cell, corner, load, [item for kind in KINDS for item in searches(kind, slews)],
                               folder, stimulus)

    # A GATE that falls before a high pulse leaves the gated clock low at any width, so no width
    # fails and there is nothing to bisect. It is judged once at the width found for a rising GATE.
    enable, _, _ = pins(cell)
    trials = [(replace(item, edge="fall"), value) for item, value in found.items() if item.kind == "high"]
    for (item, value), (passed, reason, _) in zip(trials, constraints.judge_trials(
            cell, corner, load, trials, {}, folder / "falling", stimulus)):
        if not passed:
            raise ConstraintError(f"{cell.name} {item.name} at {corner.name}: fails at {value * 1e12:.1f} ps, "
                                  f"the width found for a rising {enable}, {reason}")
    return found | dict(trials)
