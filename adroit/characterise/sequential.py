# ------------------------------------------------------------------------------
# sequential.py    latch timing, constraints, energy and leakage
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field, replace
from pathlib import Path

from adroit.characterise import CharacteriseError, logic, measure, spice
from adroit.characterise.cell import node
from adroit.characterise.combinational import ArcResult, circuit, measure_edge, pwl
from adroit.characterise.grid import LEAD, SETTLE, SLEWS, STATED_SLEW, ramp, window

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

CORRECT      = 0.10     # share of the swing a judged output may lie from its rail at the end
PUSH_OUT     = 0.10     # share by which a constrained delay may exceed its settled value
HALF_SWING   = 0.50     # share of the swing an output that must hold may move
STEPS        = 12       # bisection steps of every constraint search
PREPARE      = 1.0e-9   # time an input edge is given before the next one starts
STORE_SLEW   = SLEWS[STATED_SLEW]   # slew of the edges that only set a state up
SPAN         = 2.5e-9   # the least bracket of a constraint search
QUIET        = 1.0e-9   # time after the last edge before an output is judged
LONGEST_STEP = 10e-12   # ngspice's largest time step
STILL        = 0.1e-6   # amperes from VDD beyond which a window's end is still switching

class ConstraintError(CharacteriseError):
    """A constraint search whose bracket does not hold a passing and a failing point."""


def still(waves, at, where):
    """Fails unless VDD carries no more than STILL at time at, so an energy window may start or end there."""
    current = measure.value_at(waves["time"], waves["i(vvdd)"], at)
    if not abs(current) <= STILL:
        raise measure.MeasureError(f"{where}: VDD still carries {current * 1e6:.3g} uA at {at:.4g} s, "
                                   f"over {STILL * 1e6:g} uA")


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

@dataclass
class Wave:
    """A pin's level as straight ramps: (start, duration, new level) after an initial level."""
    level: int
    edges: list = field(default_factory=list)

    def to(self, start, duration, level):
        self.edges.append((start, duration, level))
        return self

    @property
    def last(self):
        return sorted(self.edges)[-1][2] if self.edges else self.level

    def points(self, vdd):
        found = [(0.0, self.level * vdd)]
        level = self.level
        for start, duration, new in sorted(self.edges):
            if start <= found[-1][0]:
                raise CharacteriseError(f"edges overlap at {start:.4g} s")
            found += [(start, level * vdd), (start + duration, new * vdd)]
            level = new
        return found


def transient(points, loads, stop, step, name, saved):
    """Control lines of one transient: alter the sources and loads, run, write the waveforms."""
    lines = [f"alter @v{node(pin)}[pwl] = {pwl(found)}" for pin, found in points.items()]
    lines += [f"alter c{node(pin)} {load:.6g}" for pin, load in loads.items()]
    lines += [f"tran {step:.4g} {stop:.12g} 0 {LONGEST_STEP:.4g}", f"wrdata {name}.txt {' '.join(saved)}", "destroy all"]
    return lines


def deck(cell, corner, title, runs):
    lines = [f"* {cell.name} {title} at {corner.name}", spice.header(corner).rstrip()]
    lines += circuit(cell, corner)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for run in runs:
        lines += run
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def saved(cell):
    return ([f"v({node(pin)})" for pin in cell.inputs] + [f"v({node(pin)})" for pin in cell.outputs]
            + ["i(vvdd)"] + [f"i(v{node(pin)})" for pin in cell.inputs])


def step_for(*slews):
    return min(ramp(slew) for slew in slews) / 20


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
# Enable to output delay
# ------------------------------------------------------------------------------

def clock_schedule(slew, load, drive):
    """Edge starts of a run that opens the latch on a new D twice, for Q rising then falling."""
    length, store = ramp(slew), ramp(STORE_SLEW)
    span = window(slew, load, drive)
    close = LEAD
    data_rise = close + length + PREPARE
    open_rise = data_rise + store + PREPARE
    close_again = open_rise + span
    data_fall = close_again + length + PREPARE
    open_fall = data_fall + store + PREPARE
    return {"close": close, "data_rise": data_rise, "open_rise": open_rise, "close_again": close_again,
            "data_fall": data_fall, "open_fall": open_fall, "stop": open_fall + span}


def clock_run_name(slew_index, load_index):
    return f"i{slew_index}_j{load_index}"


def clock_deck(cell, corner, grid):
    enable, data, output = cell.latch["enable"], cell.latch["data_in"], cell.latch["output"]
    runs = []
    for slew_index, load_index in grid.points():
        slew, load = grid.slews[slew_index], grid.loads[load_index]
        at = clock_schedule(slew, load, cell.drive)
        length, store = ramp(slew), ramp(STORE_SLEW)
        waves = {enable: Wave(1).to(at["close"], length, 0).to(at["open_rise"], length, 1)
                 .to(at["close_again"], length, 0).to(at["open_fall"], length, 1),
                 data: Wave(0).to(at["data_rise"], store, 1).to(at["data_fall"], store, 0)}
        points = {pin: wave.points(corner.vdd) for pin, wave in waves.items()}
        runs.append(transient(points, {output: load}, at["stop"], step_for(slew, STORE_SLEW),
                              clock_run_name(slew_index, load_index), saved(cell)))
    return deck(cell, corner, f"{enable} to {output}", runs)


def clock_arc(cell, corner, grid, folder):
    """Tables of the output as the latch opens on a new D: delay, slew and energy by slew and load."""
    enable, output = cell.latch["enable"], cell.latch["output"]
    folder = Path(folder)
    spice.run(clock_deck(cell, corner, grid), folder)
    arc = logic.Arc(enable, output, "non_unate", ())
    result = ArcResult(arc, kind="rising_edge")
    rows = {name: [[None] * len(grid.loads) for _ in grid.slews]
            for name in ("cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition", "fall_power")}
    for slew_index, load_index in grid.points():
        slew, load = grid.slews[slew_index], grid.loads[load_index]
        at = clock_schedule(slew, load, cell.drive)
        waves = spice.read_waveforms(folder / f"{clock_run_name(slew_index, load_index)}.txt")
        for edge, start, end in (("rise", at["open_rise"], at["close_again"]), ("fall", at["open_fall"], at["stop"])):
            try:
                where = f"{cell.name} {enable} to {output} {edge} at {corner.name}"
                still(waves, start, where)
                still(waves, end, where)
                found = measure_edge(waves, node(enable), node(output), corner.vdd, load, "rise", edge, start, end)
            except measure.MeasureError as error:
                where = f"{cell.name} {enable} rise to {output} {edge} at {corner.name}"
                raise measure.MeasureError(f"{where}, {clock_run_name(slew_index, load_index)}: {error}") from None
            rows[f"cell_{edge}"][slew_index][load_index] = found.delay
            rows[f"{edge}_transition"][slew_index][load_index] = found.slew
            rows[f"{edge}_power"][slew_index][load_index] = found.energy
    result.tables = rows
    return result


# ------------------------------------------------------------------------------
# Input pin energy with the output held
# ------------------------------------------------------------------------------

@dataclass
class PinPower:
    pin:              str
    when:             str
    rise:             list     # joules by input slew
    fall:             list
    rise_capacitance: float    # farads, charge over swing at the first slew
    fall_capacitance: float


def held_states(cell, pin):
    """The states in which pin moves and the output holds: {when: (levels, stored level)}."""
    enable, data, output = cell.latch["enable"], cell.latch["data_in"], cell.latch["output"]
    if pin == enable:
        return {f"!{data}&!{output}": ({data: 0}, 0), f"{data}&{output}": ({data: 1}, 1)}
    if pin == data:
        return {f"!{enable}&!{output}": ({enable: 0}, 0), f"!{enable}&{output}": ({enable: 0}, 1)}
    raise CharacteriseError(f"{cell.name}: no held states for pin {pin}")


def power_schedule(slew):
    length = ramp(slew)
    span = 3 * length + SETTLE
    first = LEAD + ramp(STORE_SLEW) + PREPARE
    return first, first + span, first + 2 * span


def power_deck(cell, corner, grid, pin, setup):
    """The set-up waves bring the cell to a state, then pin moves away from its level and back at each slew."""
    runs = []
    for index, slew in enumerate(grid.slews):
        first, second, stop = power_schedule(slew)
        level = setup[pin].last
        waves = {name: Wave(wave.level, list(wave.edges)) for name, wave in setup.items()}
        waves[pin].to(first, ramp(slew), 1 - level).to(second, ramp(slew), level)
        points = {name: wave.points(corner.vdd) for name, wave in waves.items()}
        runs.append(transient(points, {output: grid.loads[0] for output in cell.outputs}, stop,
                              step_for(slew, STORE_SLEW), f"s{index}", saved(cell)))
    return deck(cell, corner, f"{pin} energy", runs)


def held_power(cell, corner, grid, pin, when, setup, held, folder):
    """Energy of pin moving and returning after the set-up waves, while each output in held keeps its level."""
    folder = Path(folder)
    spice.run(power_deck(cell, corner, grid, pin, setup), folder)
    level = setup[pin].last
    energies = {"rise": [], "fall": []}
    charges = {}
    for index, slew in enumerate(grid.slews):
        first, second, stop = power_schedule(slew)
        waves = spice.read_waveforms(folder / f"s{index}.txt")
        time, supply, feed = waves["time"], waves["i(vvdd)"], waves[f"i(v{node(pin)})"]
        for (edge, start, end) in ((("rise", "fall")[level], first, second), (("fall", "rise")[level], second, stop)):
            where = f"{cell.name} {pin} {edge} with {when} at {corner.name}"
            still(waves, start, where)
            still(waves, end, where)
            for output, due in held.items():
                settled = measure.value_at(time, waves[f"v({node(output)})"], end)
                if not abs(settled - due * corner.vdd) <= CORRECT * corner.vdd:
                    raise measure.MeasureError(f"{where}: {output} moved to {settled:.3g} V")
            energies[edge].append(-corner.vdd * measure.beyond_standing(time, supply, start, end))
            if index == 0:
                charges[edge] = abs(measure.beyond_standing(time, feed, start, end))
    return PinPower(pin, when, energies["rise"], energies["fall"],
                    charges["rise"] / corner.vdd, charges["fall"] / corner.vdd)


def pin_power(cell, corner, grid, pin, when, folder):
    """A latch's pin moving while its output holds the stored level, the data always at that level before."""
    _, stored = held_states(cell, pin)[when]
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    setup = {enable: Wave(1).to(LEAD, ramp(STORE_SLEW), 0), data: Wave(stored)}
    return held_power(cell, corner, grid, pin, when, setup, {cell.latch["output"]: stored}, folder)


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

def storage_levels(cell, known):
    """Levels of the storage nets, from the levels that their functions name."""
    return {net: logic.evaluate(logic.parse(function), known) for net, function in cell.storage.items()}


def leakage_states(cell):
    """Every state of a latch's pins and stored level: (when, pin levels, {net or output: level held})."""
    enable, data, output = cell.latch["enable"], cell.latch["data_in"], cell.latch["output"]
    found = []
    for level in (0, 1):
        found.append((f"{'' if level else '!'}{data}&{enable}&{'' if level else '!'}{output}",
                      {data: level, enable: 1}, storage_levels(cell, {output: level}) | {output: level}))
    for data_level in (0, 1):
        for stored in (0, 1):
            found.append((f"{'' if data_level else '!'}{data}&!{enable}&{'' if stored else '!'}{output}",
                          {data: data_level, enable: 0}, storage_levels(cell, {output: stored}) | {output: stored}))
    return found


def held_node(cell, net, index):
    """The node of a held net in the leakage deck's copy index: an output at the top, an inner net inside."""
    return f"{node(net)}{index}" if net in cell.outputs else f"xdut{index}.{node(net)}"


def leakage_deck(cell, corner, states):
    """One copy of the cell for each state, its held nets set, solved in one operating point."""
    lines = [f"* {cell.name} leakage at {corner.name}", spice.header(corner).rstrip(),
             f".include {Path(cell.netlist).resolve()}", "vvss vss 0 0"]
    for index, (_, levels, held) in enumerate(states):
        nodes = []
        for port in cell.ports:
            if port == "VSS":
                nodes.append("vss")
            elif port == "VDD":
                nodes.append(f"vdd{index}")
            else:
                nodes.append(f"{node(port)}{index}")
        lines.append(f"xdut{index} {' '.join(nodes)} {cell.name}")
        lines.append(f"vvdd{index} vdd{index} 0 {corner.vdd:g}")
        for pin, level in levels.items():
            lines.append(f"v{node(pin)}{index} {node(pin)}{index} 0 {corner.vdd * level:g}")
        lines += [f".nodeset v({held_node(cell, net, index)})={corner.vdd * level:g}" for net, level in held.items()]
    lines += [".control", "op"]
    for index, (_, levels, held) in enumerate(states):
        terms = [f"{corner.vdd:g} * i(vvdd{index})"]
        terms += [f"{corner.vdd * level:g} * i(v{node(pin)}{index})" for pin, level in levels.items()]
        lines += [f"let power{index} = -({' + '.join(terms)})", f"print power{index}"]
        for number, net in enumerate(held):
            lines += [f"let held{index}_{number} = v({held_node(cell, net, index)})", f"print held{index}_{number}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage(cell, corner, folder, states=None):
    """Static power in each state, {when: watts}; a state whose held nets do not keep their levels fails."""
    every = states or leakage_states(cell)
    log = spice.run(leakage_deck(cell, corner, every), folder)
    names = [f"power{index}" for index in range(len(every))]
    names += [f"held{index}_{number}" for index, (_, _, held) in enumerate(every) for number in range(len(held))]
    printed = spice.read_printed(log, names)
    found = {}
    for index, (when, _, held) in enumerate(every):
        for number, (net, level) in enumerate(held.items()):
            volts = printed[f"held{index}_{number}"]
            if not abs(volts - level * corner.vdd) <= CORRECT * corner.vdd:
                raise measure.MeasureError(f"{cell.name} at {corner.name}: state {when} settled with {net} at {volts:.3g} V")
        watts = printed[f"power{index}"]
        if not watts > 0:
            raise measure.MeasureError(f"{cell.name} at {corner.name}: leakage in state {when} is {watts:.3g} W")
        found[when] = watts
    return found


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


def bracket(kind, data_slew, clock_slew):
    """The values between which each search bisects, wide enough for the slowest edges."""
    edges = ramp(data_slew) + ramp(clock_slew)
    if kind == "pulse":
        return 0.0, SPAN + 2 * ramp(clock_slew)
    return -(SPAN / 2 + edges), SPAN + edges


def searches(kind, data_slews, clock_slews):
    found = []
    for data_slew in data_slews:
        for clock_slew in clock_slews:
            for edge in ("rise", "fall"):
                low, high = bracket(kind, data_slew, clock_slew)
                found.append(Search(kind, edge, data_slew, clock_slew, low, high))
    return found


def pulse_points(start, length, width, vdd):
    """A high pulse whose 50% points are width apart; under a whole edge it is a clipped triangle."""
    rise = start - length / 2
    if width >= length:
        return [(rise, 0.0), (rise + length, vdd), (rise + width, vdd), (rise + width + length, 0.0)]
    return [(rise, 0.0), (start + width / 2, vdd * (0.5 + width / (2 * length))), (start + width + length / 2, 0.0)]


def stimulus(cell, search, value, vdd):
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


def search_deck(cell, corner, load, trials, stimulus=stimulus):
    """One transient for each (search, value) pair."""
    runs = []
    for index, (search, value) in enumerate(trials):
        points, stop, _ = stimulus(cell, search, value, corner.vdd)
        runs.append(transient(points, {pin: load for pin in cell.outputs}, stop,
                              step_for(search.clock_slew, search.data_slew, STORE_SLEW), f"t{index}", saved(cell)))
    return deck(cell, corner, "constraint search", runs)


def judge_trials(cell, corner, load, trials, settled, folder, stimulus=stimulus):
    """Runs the trials in one ngspice process: [(passed, reason, delays)], a delay or None for each expectation.

    An expectation that hangs on the run, such as one judged at a pulse's peak, is a function of the waveforms."""
    folder = Path(folder)
    spice.run(search_deck(cell, corner, load, trials, stimulus), folder)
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


def search(cell, corner, load, every, folder, stimulus=stimulus):
    """Bisects every search to STEPS steps; {search: least passing value}."""
    folder = Path(folder)
    trials = [(item, item.high) for item in every] + [(item, item.low) for item in every]
    results = judge_trials(cell, corner, load, trials, {}, folder / "bounds", stimulus)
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
    bounds = {item: [item.low, item.high] for item in every}
    for step in range(STEPS):
        trials = [(item, sum(bounds[item]) / 2) for item in every]
        results = judge_trials(cell, corner, load, trials, settled, folder / f"step{step:02d}", stimulus)
        for (item, value), (passed, _, _) in zip(trials, results):
            bounds[item][1 if passed else 0] = value
    return {item: bounds[item][1] for item in every}
