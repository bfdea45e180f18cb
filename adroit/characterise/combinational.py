# ------------------------------------------------------------------------------
# combinational.py    delay, slew, energy and leakage of combinational cells
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

from adroit.characterise import logic, measure, spice
from adroit.characterise.cell import node
from adroit.characterise.grid import LEAD, ramp, window

SETTLED = 0.02         # share of the swing an output may still be from its rail at a window's end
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
    """Start of the rising and the falling edge, and the run's end."""
    slew, load = grid.slews[slew_index], grid.loads[load_index]
    span = window(slew, load, drive)
    rise = LEAD
    fall = rise + span
    return rise, fall, fall + span, span


def run_name(side, slew_index, load_index):
    return f"s{side}_i{slew_index}_j{load_index}"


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
            rise, fall, stop, span = schedule(grid, slew_index, load_index, cell.drive)
            length = ramp(slew)
            for pin, level in side:
                volts = corner.vdd * level
                lines.append(f"alter @v{node(pin)}[pwl] = {pwl([(0, volts), (1, volts)])}")
            points = [(0, 0), (rise, 0), (rise + length, corner.vdd), (fall, corner.vdd),
                      (fall + length, 0), (stop, 0)]
            lines.append(f"alter @v{related}[pwl] = {pwl(points)}")
            lines += [f"alter c{node(pin)} {load:.6g}" for pin in cell.outputs]
            lines.append(f"tran {length / 20:.4g} {stop:.9g} 0 {span / 500:.4g}")
            lines.append(f"wrdata {run_name(side_index, slew_index, load_index)}.txt {saved}")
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


def read(cell, corner, arc, grid, folder):
    """Every edge of an arc's runs: {(side, slew index, load index, input edge): Edge}."""
    folder = Path(folder)
    related, output = node(arc.related), node(arc.output)
    edges = {}
    for side_index, (_, rising_output) in enumerate(arc.sides):
        falling_output = "fall" if rising_output == "rise" else "rise"
        for slew_index, load_index in grid.points():
            waves = spice.read_waveforms(folder / f"{run_name(side_index, slew_index, load_index)}.txt")
            rise, fall, stop, _ = schedule(grid, slew_index, load_index, cell.drive)
            load = grid.loads[load_index]
            for input_edge, output_edge, start, end in (("rise", rising_output, rise, fall),
                                                        ("fall", falling_output, fall, stop)):
                try:
                    found = measure_edge(waves, related, output, corner.vdd, load,
                                         input_edge, output_edge, start, end)
                except measure.MeasureError as error:
                    where = f"{cell.name} {arc.related} {input_edge} to {arc.output} at {corner.name}"
                    raise measure.MeasureError(f"{where}, {run_name(side_index, slew_index, load_index)}: {error}") from None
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
