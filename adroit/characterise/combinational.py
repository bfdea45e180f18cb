# ------------------------------------------------------------------------------
# combinational.py    delay, slew, energy and leakage of combinational cells
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field, replace
from pathlib import Path

from adroit.characterise import CharacteriseError, logic, measure, spice
from adroit.characterise.cell import node
from adroit.characterise.grid import ENERGY_WINDOW, LEAD, ramp, window

SETTLED = 0.02         # share of the swing an output may still be from its rail at a window's end
STEPS   = 500          # least number of steps in a run
TAIL    = "_tail"      # name of the run that carries an edge to its energy window's end
TABLES  = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")


@dataclass(frozen=True)
class Edge:
    delay:  float      # seconds, 50% to 50%
    slew:   float      # seconds, 20% to 80%
    energy: float      # joules from VDD beyond leakage, less the load's CV2 on a rise
    charge: float      # coulombs the related input's source gave, beyond its standing current
    output: str        # rise or fall


@dataclass
class ArcResult:
    arc:               logic.Arc
    tables:            dict = field(default_factory=dict)    # name: rows by slew, columns by load
    kind:              str = "combinational"                 # Liberty timing_type
    rise_capacitance:  float = 0.0
    fall_capacitance:  float = 0.0


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pwl(points):
    return "[ " + " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points) + " ]"


def schedule(grid, slew_index, load_index, drive):
    """The edge's start, the end of its delay window and the end of its energy window."""
    slew, load = grid.slews[slew_index], grid.loads[load_index]
    span = window(slew, load, drive)
    if not span < ENERGY_WINDOW:
        raise CharacteriseError(f"a delay window of {span:.4g} s at slew {slew:.4g} s and load {load:.4g} F "
                                f"outlasts the energy window of {ENERGY_WINDOW:g} s")
    return LEAD, LEAD + span, LEAD + ENERGY_WINDOW


def run_name(side, slew_index, load_index, input_edge, part=""):
    return f"s{side}_i{slew_index}_j{load_index}_{input_edge}{part}"


def circuit(cell, corner):
    """The cell with its supplies, idle sources on its inputs, DC sources on its tied ports, loads on its outputs."""
    nodes = " ".join(node(port) for port in cell.ports)
    lines = [f".include {Path(cell.netlist).resolve()}", f"xdut {nodes} {cell.name}",
             f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"v{node(port)} {node(port)} 0 {corner.vdd * level:g}" for port, level in (cell.ties or {}).items()]
    lines += [f"c{node(pin)} {node(pin)} 0 1e-15" for pin in cell.outputs]
    return lines


def deck(cell, corner, arc, grid):
    related = node(arc.related)
    lines = [f"* {cell.name} {arc.related} to {arc.output} at {corner.name}", spice.header(corner).rstrip()]
    lines += circuit(cell, corner)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    saved = " ".join([f"v({related})"] + [f"v({node(pin)})" for pin in cell.outputs]
                     + ["i(vvdd)", f"i(v{related})"])
    for side_index, (side, _) in enumerate(arc.sides):
        for slew_index, load_index in grid.points():
            slew, load = grid.slews[slew_index], grid.loads[load_index]
            start, end, stop = schedule(grid, slew_index, load_index, cell.drive)
            length = ramp(slew)
            # The edge takes the fine steps of its delay run. Steps as large as the tail's lose a
            # share of a heavy load's charge that outweighs a small cell's own energy.
            for input_edge, before in (("rise", 0.0), ("fall", corner.vdd)):
                after = corner.vdd - before
                points = [(0, before), (start, before), (start + length, after), (stop, after)]
                for part, last, largest in (("", end, (end - start) / STEPS), (TAIL, stop, (stop - start) / STEPS)):
                    for pin, level in side:
                        volts = corner.vdd * level
                        lines.append(f"alter @v{node(pin)}[pwl] = {pwl([(0, volts), (1, volts)])}")
                    lines.append(f"alter @v{related}[pwl] = {pwl(points)}")
                    lines += [f"alter c{node(pin)} {load:.6g}" for pin in cell.outputs]
                    lines.append(f"tran {length / 20:.4g} {last:.9g} 0 {largest:.4g}")
                    lines.append(f"wrdata {run_name(side_index, slew_index, load_index, input_edge, part)}.txt {saved}")
                    lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure_edge(waves, related, output, vdd, load, input_edge, output_edge, start, end):
    """One edge of a run: its delay, slew, internal energy and input charge."""
    time = waves["time"]
    source, target = waves[f"v({related})"], waves[f"v({output})"]
    supply, feed = waves["i(vvdd)"], waves[f"i(v{related})"]
    measure.settled(time, target, vdd if output_edge == "rise" else 0.0, SETTLED * vdd, end)
    delay = measure.delay(time, source, target, vdd, input_edge, output_edge, start, end)
    slew = measure.slew(time, target, vdd, output_edge, start, end)

    # supply energy beyond the standing current of the states before and after
    energy = -vdd * measure.beyond_standing(time, supply, start, end)
    energy -= load * vdd ** 2 if output_edge == "rise" else 0.0

    # input charge beyond its standing gate current
    charge = -measure.beyond_standing(time, feed, start, end)
    return Edge(delay, slew, energy, charge, output_edge)


def settled_edge(waves, tail, related, output, vdd, load, input_edge, output_edge, windows, after):
    """One edge of a run that starts at the operating point of the state before it.

    windows holds the edge's start and the ends of its delay and energy windows. tail is the same
    edge run to the energy window's end with large steps. The energy is taken from waves up to the
    delay window's end and from tail beyond it, each beyond after, the supply current of the
    operating point of the state that the edge brings."""
    start, end, stop = windows
    found = measure_edge(waves, related, output, vdd, load, input_edge, output_edge, start, end)
    charge = measure.integral(waves["time"], waves["i(vvdd)"], start, end) - after * (end - start)
    charge += measure.integral(tail["time"], tail["i(vvdd)"], end, stop) - after * (stop - end)
    energy = -vdd * charge - (load * vdd ** 2 if output_edge == "rise" else 0.0)
    return replace(found, energy=energy)


def read(cell, corner, arc, grid, folder):
    """Every edge of an arc's runs: {(side, slew index, load index, input edge): Edge}."""
    folder = Path(folder)
    related, output = node(arc.related), node(arc.output)
    edges = {}
    for side_index, (_, rising_output) in enumerate(arc.sides):
        falling_output = "fall" if rising_output == "rise" else "rise"
        for slew_index, load_index in grid.points():
            windows = schedule(grid, slew_index, load_index, cell.drive)
            load = grid.loads[load_index]
            names, runs, tails = {}, {}, {}
            for edge in ("rise", "fall"):
                names[edge] = run_name(side_index, slew_index, load_index, edge)
                runs[edge] = spice.read_waveforms(folder / f"{names[edge]}.txt")
                tails[edge] = spice.read_waveforms(folder / f"{names[edge]}{TAIL}.txt")
            for input_edge, output_edge, other in (("rise", rising_output, "fall"),
                                                   ("fall", falling_output, "rise")):
                try:
                    # the state after this edge is the one the other edge's run starts in
                    after = measure.value_at(runs[other]["time"], runs[other]["i(vvdd)"], 0.0)
                    found = settled_edge(runs[input_edge], tails[input_edge], related, output, corner.vdd, load,
                                         input_edge, output_edge, windows, after)
                except measure.MeasureError as error:
                    where = f"{cell.name} {arc.related} {input_edge} to {arc.output} at {corner.name}"
                    raise measure.MeasureError(f"{where}, {names[input_edge]}: {error}") from None
                edges[side_index, slew_index, load_index, input_edge] = found
    return edges


def tables(arc, edges, grid, vdd):
    """Liberty tables of the slowest side state at each point, and the related pin's capacitance."""
    result = ArcResult(arc)
    sides = range(len(arc.sides))
    for output_edge in ("rise", "fall"):
        delays, slews, energies = [], [], []
        for slew_index in range(len(grid.slews)):
            row = [[], [], []]
            for load_index in range(len(grid.loads)):
                found = {(side, input_edge): edges[side, slew_index, load_index, input_edge]
                         for side in sides for input_edge in ("rise", "fall")
                         if edges[side, slew_index, load_index, input_edge].output == output_edge}
                chosen = found[measure.slowest(found)]
                row[0].append(chosen.delay)
                row[1].append(chosen.slew)
                row[2].append(chosen.energy)
            delays.append(row[0])
            slews.append(row[1])
            energies.append(row[2])
        result.tables[f"cell_{output_edge}"] = delays
        result.tables[f"{output_edge}_transition"] = slews
        result.tables[f"{output_edge}_power"] = energies
    result.rise_capacitance = max(abs(edges[side, 0, 0, "rise"].charge) for side in sides) / vdd
    result.fall_capacitance = max(abs(edges[side, 0, 0, "fall"].charge) for side in sides) / vdd
    return result


def characterise_arc(cell, corner, arc, grid, folder):
    spice.run(deck(cell, corner, arc, grid), folder)
    return tables(arc, read(cell, corner, arc, grid, folder), grid, corner.vdd)


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

def leakage_deck(cell, corner):
    lines = [f"* {cell.name} leakage at {corner.name}", spice.header(corner).rstrip()]
    lines += circuit(cell, corner)
    lines += [".control"]
    for index, state in enumerate(logic.states(cell.inputs)):
        terms = [f"{corner.vdd:g} * i(vvdd)"]
        terms += [f"{corner.vdd * level:g} * i(v{node(port)})" for port, level in (cell.ties or {}).items()]
        for pin, level in state.items():
            volts = corner.vdd * level
            lines.append(f"alter @v{node(pin)}[pwl] = {pwl([(0, volts), (1, volts)])}")
            terms.append(f"{volts:g} * i(v{node(pin)})")
        lines += ["op", f"let power{index} = -({' + '.join(terms)})", f"print power{index}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage(cell, corner, folder):
    """Static power from every source in each input state: {when: watts}."""
    log = spice.run(leakage_deck(cell, corner), folder)
    every = logic.states(cell.inputs)
    printed = spice.read_printed(log, [f"power{index}" for index in range(len(every))])
    found = {}
    for index, state in enumerate(every):
        watts = printed[f"power{index}"]
        if not watts > 0:
            raise measure.MeasureError(f"{cell.name} at {corner.name}: leakage in state {logic.when(state)} is {watts:.3g} W")
        found[logic.when(state)] = watts
    return found
