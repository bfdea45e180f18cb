# ------------------------------------------------------------------------------
# constraints.py    pass rule and searches of setup, hold and pulse width
# ------------------------------------------------------------------------------

from dataclasses import dataclass, replace
from pathlib import Path

from adroit.characterise import CharacteriseError, measure, spice
from adroit.characterise.cell import node
from adroit.characterise.grid import LEAD, ramp
from adroit.characterise.stimulus import (PHASE, PREPARE, QUIET, STORE_SLEW, deck, saved, step_for, stored_state,
                                          transient)

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

CORRECT      = 0.10     # share of the swing a judged output may lie from its rail at the end
PUSH_OUT     = 0.10     # share by which a constrained delay may exceed its settled value
HALF_SWING   = 0.50     # share of the swing an output that must hold may move
STEPS        = 12       # bisection steps of a latch or clock gate search
SPAN         = 2.5e-9   # the least bracket of a latch or clock gate search

# A flip-flop search bisects a bracket half as wide in one step fewer, so that its last step stays
# near 1 ps at the stated slews and ad_dff_1 keeps within its budget of processor time.
FLIP_FLOP_STEPS = 11
FLIP_FLOP_SPAN  = 1.25e-9

FLIP_FLOP_KINDS = ("setup", "hold", "high", "low")   # high and low being CLK pulse widths
CHANGING        = "hold_changing"                    # a hold trial in which Q must change to the old D


class ConstraintError(CharacteriseError):
    """A constraint search whose bracket does not hold a passing and a failing point."""


# ------------------------------------------------------------------------------
# Pass rule of a constraint point
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Expected:
    """What one output must do after the events of a constraint point."""
    output:  str           # waveform name, such as v(q)
    final:   int           # level at the judged time
    moves:   bool          # whether the output is due to change
    start:   float         # the output is watched from here
    end:     float         # and judged here
    trigger: str = ""      # waveform whose edge the output's delay is taken from
    edge:    str = ""      # that edge, rise or fall
    settled: float = 0.0   # the delay when the constraint is loose


def judge(waves, vdd, expected):
    """Whether the point passes; the reason when it does not.

    A point passes when the output ends within CORRECT of its due rail, a due change comes no
    more than PUSH_OUT later than its settled delay, and the output moves no further than half
    swing from a level it must hold, or back from the level it changed to."""
    present(waves, [expected.output] + ([expected.trigger] if expected.moves else []))
    time, values = waves["time"], waves[expected.output]
    due = expected.final * vdd
    try:
        found = measure.value_at(time, values, expected.end)
    except measure.MeasureError as error:
        return False, str(error)
    if not abs(found - due) <= CORRECT * vdd:
        return False, f"{expected.output} is {found:.3g} V at the end, not within {CORRECT:.0%} of {due:g} V"
    inside = [(t, v) for t, v in zip(time, values) if expected.start <= t <= expected.end]
    if not inside:
        return False, f"no sample of {expected.output} between {expected.start:.4g} and {expected.end:.4g} s"
    if not expected.moves:
        furthest = max(abs(v - due) for _, v in inside)
        if not furthest < HALF_SWING * vdd:
            return False, f"{expected.output} moved {furthest:.3g} V from the level it must hold"
        return True, ""
    try:
        source, target = due_change(waves, vdd, expected)
    except measure.MeasureError as error:
        return False, str(error)
    delay = target - source
    after = [v for t, v in inside if t > target]
    if after and not max(abs(v - due) for v in after) <= HALF_SWING * vdd:
        return False, f"{expected.output} turned back past half swing after its change"
    if not delay <= (1 + PUSH_OUT) * expected.settled:
        return False, f"delay {delay:.4g} s is over {1 + PUSH_OUT:g} times its settled {expected.settled:.4g} s"
    return True, ""


def due_change(waves, vdd, expected):
    """Times of the trigger's half-swing point and of the output's first one in its due direction."""
    time = waves["time"]
    source = measure.crossing(time, waves[expected.trigger], HALF_SWING * vdd, expected.edge, expected.start)
    target = measure.crossing(time, waves[expected.output], HALF_SWING * vdd, "rise" if expected.final else "fall",
                              expected.start, expected.end)
    return source, target


def present(waves, names):
    missing = [name for name in names if name not in waves]
    if missing:
        raise measure.MeasureError(f"no waveform {', '.join(missing)} in the run's output")


def worst(values):
    """The greatest of the constraints found for each data edge, which binds both."""
    if not values:
        raise ConstraintError("no constraint was found")
    chosen = None
    for value in values:
        if chosen is None or value > chosen:
            chosen = value
    return chosen


# ------------------------------------------------------------------------------
# Constraint searches
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Search:
    """One constraint at one point: setup or hold of a data edge, or a high pulse of the enable."""
    kind:        str       # setup, hold or pulse
    edge:        str       # the data edge, rise or fall
    data_slew:   float
    clock_slew:  float
    low:         float     # seconds, a value that must fail
    high:        float     # seconds, a value that must pass

    @property
    def name(self):
        return f"{self.kind}_{self.edge}_{self.data_slew * 1e12:.0f}ps_{self.clock_slew * 1e12:.0f}ps"


def bracket(kind, data_slew, clock_slew, span=SPAN):
    """The values between which each search bisects, wide enough for the slowest edges."""
    edges = ramp(data_slew) + ramp(clock_slew)
    if kind == "pulse":
        return 0.0, span + 2 * ramp(clock_slew)
    return -(span / 2 + edges), span + edges


def searches(kind, data_slews, clock_slews, span=SPAN):
    found = []
    for data_slew in data_slews:
        for clock_slew in clock_slews:
            for edge in ("rise", "fall"):
                low, high = bracket(kind, data_slew, clock_slew, span)
                found.append(Search(kind, edge, data_slew, clock_slew, low, high))
    return found


def pulse_searches(kind, slews, edges=("rise", "fall"), span=SPAN):
    """Pulse width searches by clock slew, the data moving at the store slew before the pulse."""
    return [Search(kind, edge, STORE_SLEW, slew, *bracket("pulse", STORE_SLEW, slew, span))
            for slew in slews for edge in edges]


def pulse_points(start, length, width, vdd):
    """A high pulse whose 50% points are width apart; under a whole edge it is a clipped triangle."""
    rise = start - length / 2
    if width >= length:
        return [(rise, 0.0), (rise + length, vdd), (rise + width, vdd), (rise + width + length, 0.0)]
    return [(rise, 0.0), (start + width / 2, vdd * (0.5 + width / (2 * length))), (start + width + length / 2, 0.0)]


# ------------------------------------------------------------------------------
# Latch stimulus
# ------------------------------------------------------------------------------

def latch_stimulus(cell, search, value, vdd):
    """Source points of every input and the expectation of the output, for one value of a search."""
    enable, data, output = cell.latch["enable"], cell.latch["data_in"], cell.latch["output"]
    clock_length, data_length = ramp(search.clock_slew), ramp(search.data_slew)
    old = 0 if search.edge == "rise" else 1
    new = 1 - old
    if search.kind == "pulse":
        store = ramp(STORE_SLEW)
        moved = LEAD + store + PREPARE
        opened = moved + data_length + PREPARE + clock_length / 2
        points = {enable: [(0.0, vdd), (LEAD, vdd), (LEAD + store, 0.0)]
                  + pulse_points(opened, clock_length, value, vdd),
                  data: [(0.0, old * vdd), (moved, old * vdd), (moved + data_length, new * vdd)]}
        stop = opened + value + clock_length / 2 + QUIET
        expected = Expected(f"v({node(output)})", new, True, opened - clock_length / 2, stop,
                            f"v({node(enable)})", "rise")
        return points, stop, (expected,)
    ahead = value if search.kind == "setup" else -value
    closed = LEAD + max(clock_length / 2, ahead + data_length / 2)
    moved = closed - ahead
    points = {enable: [(0.0, vdd), (closed - clock_length / 2, vdd), (closed + clock_length / 2, 0.0)],
              data: [(0.0, old * vdd), (moved - data_length / 2, old * vdd), (moved + data_length / 2, new * vdd)]}
    stop = max(closed + clock_length / 2, moved + data_length / 2) + QUIET
    if search.kind == "setup":
        expected = Expected(f"v({node(output)})", new, True, moved - data_length / 2, stop,
                            f"v({node(data)})", search.edge)
    else:
        expected = Expected(f"v({node(output)})", old, False, 0.0, stop)
    return points, stop, (expected,)


# ------------------------------------------------------------------------------
# Flip-flop stimulus
# ------------------------------------------------------------------------------

def flip_flop_stimulus(cell, search, value, vdd):
    """Source points, the run's end and Q's expectation for one value of a flip-flop search.

    A trial starts from D stored in master and slave, which the deck's .ic sets, with CLK in the
    other phase. CLK's first edge brings it into the phase before the constrained edge, and charges
    the inner nodes of the clocked stacks as a real edge does. From .ic alone they sit at their
    leakage levels, which sped up the slave and made setup read 4 to 9 ps short.

    Setup and hold start from the old D and move D before or after the next rise, which must pass
    the new D in setup and leave Q at the old one in hold. A changing hold starts from the new D,
    which D leaves for the old one while CLK is low, so that the rise must change Q to the old D.
    A low pulse follows a D change while CLK is high, and the rise that ends it must pass the new D.
    A high pulse follows a D change while CLK is low, and Q must take the new D and keep it after
    CLK falls. Both pulses start from the old D."""
    clock, data, output = cell.flip_flop["clock"], cell.flip_flop["next_state"], cell.flip_flop["output"]
    clock_length, data_length = ramp(search.clock_slew), ramp(search.data_slew)
    store = ramp(STORE_SLEW)
    old = 0 if search.edge == "rise" else 1
    new = 1 - old
    q, trigger = f"v({node(output)})", f"v({node(clock)})"
    fallen = [(0.0, vdd), (LEAD, vdd), (LEAD + store, 0.0)]
    risen = [(0.0, 0.0), (LEAD, 0.0), (LEAD + store, vdd)]
    ready = LEAD + store + PHASE

    # setup and hold, on the rise after the low phase
    if search.kind in ("setup", "hold", CHANGING):
        ahead = value if search.kind == "setup" else -value
        before = [(0.0, old * vdd)]
        if search.kind == CHANGING:
            before = [(0.0, new * vdd), (ready, new * vdd), (ready + store, old * vdd)]
            ready += store + PHASE
        rises = ready + max(clock_length / 2, ahead + data_length / 2)
        moved = rises - ahead
        points = {clock: fallen + [(rises - clock_length / 2, 0.0), (rises + clock_length / 2, vdd)],
                  data: before + [(moved - data_length / 2, old * vdd), (moved + data_length / 2, new * vdd)]}
        stop = max(rises + clock_length / 2, moved + data_length / 2) + QUIET
        if search.kind == "setup":
            return points, stop, (Expected(q, new, True, 0.0, stop, trigger, "rise"),)
        if search.kind == CHANGING:
            return points, stop, (Expected(q, old, True, 0.0, stop, trigger, "rise"),)
        return points, stop, (Expected(q, old, False, 0.0, stop),)

    # pulse widths, D moving while CLK is high before a low pulse and while it is low before a high one
    if search.kind not in ("high", "low"):
        raise CharacteriseError(f"{cell.name}: no flip-flop search of kind {search.kind}")
    opened = ready + data_length + PHASE + clock_length / 2
    pulse = pulse_points(opened, clock_length, value, vdd)
    start, stop = opened - clock_length / 2, opened + value + clock_length / 2 + QUIET
    points = {data: [(0.0, old * vdd), (ready, old * vdd), (ready + data_length, new * vdd)]}
    if search.kind == "low":
        points[clock] = risen + [(time, vdd - volts) for time, volts in pulse]
    else:
        points[clock] = fallen + pulse
    return points, stop, (Expected(q, new, True, start, stop, trigger, "rise"),)


def flip_flop_searches(kind, slews):
    """Setup and hold by D and CLK slew, pulse widths by CLK slew, each for both D edges."""
    if kind in ("setup", "hold", CHANGING):
        return searches(kind, slews, slews, FLIP_FLOP_SPAN)
    return pulse_searches(kind, slews, span=FLIP_FLOP_SPAN)


# ------------------------------------------------------------------------------
# Trials and bisection
# ------------------------------------------------------------------------------

def search_deck(cell, corner, load, trials, stimulus=latch_stimulus, initial=()):
    """One transient for each (search, value) pair."""
    runs = []
    for index, (search, value) in enumerate(trials):
        points, stop, _ = stimulus(cell, search, value, corner.vdd)
        runs.append(transient(points, {pin: load for pin in cell.outputs}, stop,
                              step_for(search.clock_slew, search.data_slew, STORE_SLEW), f"t{index}", saved(cell)))
    return deck(cell, corner, "constraint search", runs, initial)


def judge_trials(cell, corner, load, trials, settled, folder, stimulus=latch_stimulus, initial=()):
    """Runs the trials in one ngspice process: [(passed, reason, delays)], a delay or None for each expectation.

    An expectation that hangs on the run, such as one judged at a pulse's peak, is a function of the waveforms."""
    folder = Path(folder)
    spice.run(search_deck(cell, corner, load, trials, stimulus, initial), folder)
    found = []
    for index, (search, value) in enumerate(trials):
        waves = spice.read_waveforms(folder / f"t{index}.txt")
        passed, reason, delays = True, "", []
        for number, expected in enumerate(stimulus(cell, search, value, corner.vdd)[2]):
            if callable(expected):
                expected = expected(waves)
            present(waves, [expected.output] + ([expected.trigger] if expected.moves else []))
            delay = None
            if expected.moves:
                try:
                    source, target = due_change(waves, corner.vdd, expected)
                    delay = target - source
                except measure.MeasureError:
                    delay = None
                reference = settled[search][number] if search in settled else delay if delay is not None else 0.0
                expected = replace(expected, settled=reference)
            delays.append(delay)
            if passed:
                passed, reason = judge(waves, corner.vdd, expected)
        found.append((passed, reason, tuple(delays)))
    return found


def search(cell, corner, load, every, folder, stimulus=latch_stimulus, initial=(), steps=STEPS):
    """Bisects every search to a number of steps; {search: least passing value}."""
    settled = settle(cell, corner, load, every, folder, stimulus, initial)
    return bisect(cell, corner, load, every, settled, folder, stimulus, initial, steps)


def settle(cell, corner, load, every, folder, stimulus=latch_stimulus, initial=()):
    """{search: settled delays} from its loose end, after both ends of every bracket are judged."""
    trials = [(item, item.high) for item in every] + [(item, item.low) for item in every]
    results = judge_trials(cell, corner, load, trials, {}, Path(folder) / "bounds", stimulus, initial)
    settled = {}
    for (item, value), (passed, reason, delays) in zip(trials, results):
        if value == item.high:
            if not passed:
                raise ConstraintError(f"{cell.name} {item.name} at {corner.name}: the loose end "
                                      f"{value * 1e12:.1f} ps fails, {reason}")
            settled[item] = tuple(0.0 if delay is None else delay for delay in delays)
        elif passed:
            raise ConstraintError(f"{cell.name} {item.name} at {corner.name}: the tight end "
                                  f"{value * 1e12:.1f} ps passes, so the search has no failing side")
    return settled


def bisect(cell, corner, load, every, settled, folder, stimulus=latch_stimulus, initial=(), steps=STEPS):
    """{search: least passing value} after a number of steps within each bracket."""
    bounds = {item: [item.low, item.high] for item in every}
    for step in range(steps):
        trials = [(item, sum(bounds[item]) / 2) for item in every]
        results = judge_trials(cell, corner, load, trials, settled, Path(folder) / f"step{step:02d}", stimulus, initial)
        for (item, value), (passed, _, _) in zip(trials, results):
            bounds[item][1 if passed else 0] = value
    return {item: bounds[item][1] for item in every}


def flip_flop_groups(kinds, slews):
    """{stored level: searches of the kinds} whose trials start from that level in master and slave.

    A trial starts from its old D and a changing hold from its new D, so the searches of rising D
    share their start with the changing holds of falling D."""
    every = {0: [], 1: []}
    for kind in kinds:
        for item in flip_flop_searches(kind, slews):
            old = 0 if item.edge == "rise" else 1
            every[1 - old if kind == CHANGING else old].append(item)
    return every


def flip_flop_search(cell, corner, load, slews, folder):
    """{search: least passing value} of every flip-flop kind and both D edges.

    The searches that start from one stored state share one ngspice process per bisection step,
    since each start costs the loading of the kit's models."""
    found = {}
    for stored, every in flip_flop_groups(FLIP_FLOP_KINDS + (CHANGING,), slews).items():
        found |= search(cell, corner, load, every, Path(folder) / f"stored_{stored}", flip_flop_stimulus,
                        stored_state(cell, stored, corner.vdd), FLIP_FLOP_STEPS)
    return either_state(found)


def either_state(found):
    """The searches with each hold the worse of Q holding and Q changing, which binds both."""
    chosen = {item: value for item, value in found.items() if item.kind != CHANGING}
    for item, value in found.items():
        if item.kind == CHANGING:
            held = replace(item, kind="hold")
            if held not in chosen:
                raise ConstraintError(f"{item.name} has no hold of Q holding beside it")
            chosen[held] = worst([chosen[held], value])
    return chosen
