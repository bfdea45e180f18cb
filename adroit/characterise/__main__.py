# ------------------------------------------------------------------------------
# __main__.py    characterises the library and writes its Liberty
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from adroit import liberty
from adroit.cells import CELLS
from adroit.characterise import (CharacteriseError, clockgate, clocking, combinational, constraints, corners,
                                 leakage, logic, power)
from adroit.characterise.cell import describe
from adroit.characterise.grid import CONSTRAINT_SLEWS, STATED_LOAD, STATED_SLEW, Grid, search_load
from adroit.characterise import spice
from adroit.characterise.spice import pdk_root
from adroit.lef import pin_directions
from adroit.tech.template import Template

GENERATOR = "python -m adroit.characterise"
PEER_LEF  = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
PHYSICAL  = {"CORE SPACER": "filler", "CORE WELLTAP": "tap"}


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def own_area(module, template):
    return module.SITES * template.site_width * template.height * 1e-6


def peer_area(name, root):
    """The kit cell's area from the SIZE of its LEF macro."""
    path = Path(root, PEER_LEF)
    if not path.is_file():
        raise CharacteriseError(f"the kit's cell LEF {path} is missing")
    macro = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", path.read_text(), re.M | re.S)
    found = macro and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not found:
        raise CharacteriseError(f"{path} has no macro {name} with a SIZE")
    return float(found.group(1)) * float(found.group(2))


def views(names, extracted, peers):
    """(own logic cells, physical cells, peer cells) as the characteriser sees them."""
    template = Template.load()
    logic_cells, physical, peer_cells = [], [], []
    for name in names:
        module = CELLS[name]
        if module.CLASS in PHYSICAL:
            physical.append(liberty.Cell(name, own_area(module, template), physical=PHYSICAL[module.CLASS]))
            continue
        logic_cells.append(own_view(name, Path(extracted, f"{name}.spice"), template))
        peer = getattr(module, "PEER", "")
        if peers and peer:
            _, directions = pin_directions(f"cells/{name}.cdl", name)
            peer_cells.append(describe(peer, Path(extracted, f"{peer}.spice"), directions,
                                       getattr(module, "FUNCTIONS", {}), module.DRIVE, peer_area(peer, pdk_root()),
                                       getattr(module, "LATCH", None), getattr(module, "PEER_STORAGE", None),
                                       getattr(module, "CLOCK_GATE", None), getattr(module, "FLIP_FLOP", None),
                                       getattr(module, "PEER_TIES", None)))
    return logic_cells, physical, peer_cells


def own_view(name, netlist, template):
    """One of the library's logic cells on the given netlist, as the characteriser sees it."""
    module = CELLS[name]
    _, directions = pin_directions(f"cells/{name}.cdl", name)
    return describe(name, Path(netlist), directions, getattr(module, "FUNCTIONS", {}), module.DRIVE,
                    own_area(module, template), getattr(module, "LATCH", None), getattr(module, "STORAGE", None),
                    getattr(module, "CLOCK_GATE", None), getattr(module, "FLIP_FLOP", None))


# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------

def transparent(cell):
    """The latch's data to output arc, taken with the latch held open."""
    enable, data, output = cell.latch["enable"], cell.latch["data_in"], cell.latch["output"]
    return logic.Arc(data, output, "positive_unate", ((((enable, 1),), "rise"),))


def grid_for(cell, single):
    """The cell's table grid; a kit cell set beside ours runs at the stated point alone."""
    grid = Grid.for_drive(cell.drive)
    if single:
        return Grid((grid.slews[STATED_SLEW],), (grid.loads[STATED_LOAD],))
    return grid


def slews_for(single):
    return CONSTRAINT_SLEWS[:1] if single else CONSTRAINT_SLEWS


def jobs(cells, corner, runs, single):
    """(cell, job, run folder, single) for one corner; a job is a tuple naming its kind first."""
    found = []
    for cell in cells:
        folder = Path(runs, corner.name, cell.name)
        if cell.latch:
            enable, data = cell.latch["enable"], cell.latch["data_in"]
            found.append((cell, ("arc", transparent(cell)), folder / f"{data}_{cell.latch['output']}", single))
            found.append((cell, ("clock",), folder / f"{enable}_{cell.latch['output']}", single))
            for pin in (enable, data):
                for index, when in enumerate(power.held_states(cell, pin)):
                    found.append((cell, ("power", pin, when), folder / f"{pin}_power{index}", single))
            for kind in ("setup", "hold", "pulse"):
                found.append((cell, ("search", kind), folder / kind, single))
            found.append((cell, ("leakage",), folder / "leakage", single))
            continue
        if cell.clock_gate:
            _, clock, output = clockgate.pins(cell)
            found.append((cell, ("clock",), folder / f"{clock}_{output}", single))
            for pin, states in clockgate.held_states(cell).items():
                for index, when in enumerate(states):
                    found.append((cell, ("power", pin, when), folder / f"{pin}_power{index}", single))
            found.append((cell, ("search",), folder / "search", single))
            found.append((cell, ("leakage",), folder / "leakage", single))
            continue
        if cell.flip_flop:
            clock, output = cell.flip_flop["clock"], cell.flip_flop["output"]
            found.append((cell, ("clock",), folder / f"{clock}_{output}", single))
            for pin, states in power.flip_flop_held_states(cell).items():
                for index, when in enumerate(states):
                    found.append((cell, ("power", pin, when), folder / f"{pin}_power{index}", single))
            found.append((cell, ("search",), folder / "search", single))
            found.append((cell, ("leakage",), folder / "leakage", single))
            continue
        for arc in logic.arcs(cell.functions, cell.inputs):
            found.append((cell, ("arc", arc), folder / f"{arc.related}_{arc.output}", single))
        found.append((cell, ("leakage",), folder / "leakage", single))
    return found


def searches(kind, slews):
    if kind == "pulse":
        return constraints.pulse_searches(kind, slews)
    return constraints.searches(kind, slews, slews)


def work(job, corner):
    cell, what, folder, single = job
    grid = grid_for(cell, single)
    # Constraints are searched at the least load of the full grid, which a kit cell's point lacks.
    load = search_load(cell.drive)
    if cell.clock_gate:
        return gate_work(cell, corner, what, grid, load, slews_for(single), folder)
    if cell.flip_flop:
        return flip_flop_work(cell, corner, what, grid, load, slews_for(single), folder)
    if what[0] == "leakage":
        return (leakage if cell.latch else combinational).leakage(cell, corner, folder)
    if what[0] == "arc":
        return combinational.characterise_arc(cell, corner, what[1], grid, folder)
    if what[0] == "clock":
        return clocking.clock_arc(cell, corner, grid, folder)
    if what[0] == "power":
        return power.pin_power(cell, corner, grid, what[1], what[2], folder)
    return constraints.search(cell, corner, load, searches(what[1], slews_for(single)), folder)


def gate_work(cell, corner, what, grid, load, slews, folder):
    if what[0] == "clock":
        return clockgate.clock_arc(cell, corner, grid, folder)
    if what[0] == "power":
        return clockgate.pin_power(cell, corner, grid, what[1], what[2], folder)
    if what[0] == "search":
        return clockgate.search(cell, corner, load, slews, folder)
    return clockgate.leakage(cell, corner, folder)


def flip_flop_work(cell, corner, what, grid, load, slews, folder):
    if what[0] == "clock":
        return clocking.clock_arc(cell, corner, grid, folder)
    if what[0] == "power":
        return power.flip_flop_power(cell, corner, grid, what[1], what[2], folder)
    if what[0] == "search":
        return constraints.flip_flop_search(cell, corner, load, slews, folder)
    return leakage.leakage(cell, corner, folder)


def key(what):
    """A finished job's key within its cell."""
    if what[0] == "arc":
        return ("arc", what[1].related, what[1].output)
    return what


def constraint(kind, related, found, slews):
    """A Liberty constraint of data slew by clock slew from one search's results."""
    rows = {}
    for edge in ("rise", "fall"):
        rows[edge] = [[next(value for item, value in found.items() if item.edge == edge
                            and item.data_slew == data_slew and item.clock_slew == clock_slew)
                       for clock_slew in slews] for data_slew in slews]
    return liberty.Constraint(kind, related, slews, slews, rows["rise"], rows["fall"])


def assemble_latch(cell, results, single):
    enable, data, output = cell.latch["enable"], cell.latch["data_in"], cell.latch["output"]
    grid, slews = grid_for(cell, single), slews_for(single)
    mine = {what: result for (name, what), result in results.items() if name == cell.name}
    through = mine["arc", data, output]
    opened = mine["clock",]
    powers = {pin: [mine["power", pin, when] for when in power.held_states(cell, pin)] for pin in (enable, data)}
    pulses = mine["search", "pulse"]
    pulse = liberty.Pulse(slews, [constraints.worst([value for item, value in pulses.items() if item.clock_slew == slew])
                                  for slew in slews])
    data_pin = liberty.InputPin(
        data, max([through.rise_capacitance] + [power.rise_capacitance for power in powers[data]]),
        max([through.fall_capacitance] + [power.fall_capacitance for power in powers[data]]), grid.slews[-1],
        constraints=[constraint("setup_falling", enable, mine["search", "setup"], slews),
                     constraint("hold_falling", enable, mine["search", "hold"], slews)],
        powers=powers[data])
    enable_pin = liberty.InputPin(
        enable, max(power.rise_capacitance for power in powers[enable]),
        max(power.fall_capacitance for power in powers[enable]), grid.slews[-1], clock=True, pulse=pulse,
        powers=powers[enable])
    inputs = sorted([data_pin, enable_pin], key=lambda pin: cell.inputs.index(pin.name))
    outputs = [liberty.OutputPin(output, "IQ", grid.loads[-1], [through, opened])]
    return liberty.Cell(cell.name, cell.area, inputs, outputs, mine["leakage",],
                        latch={"enable": enable, "data_in": data})


def clocked_pins(cell, mine, data, clock, arc, kinds, held, single):
    """The data pin with setup and hold to the clock's rise, and the clock pin with its high and low
    widths, each with its held powers, in the cell's pin order."""
    grid, slews = grid_for(cell, single), slews_for(single)
    powers = {pin: [mine["power", pin, when] for when in states] for pin, states in held.items()}
    found = {kind: {item: value for item, value in mine["search",].items() if item.kind == kind} for kind in kinds}
    widths = {kind: [constraints.worst([value for item, value in found[kind].items() if item.clock_slew == slew])
                     for slew in slews] for kind in ("high", "low")}
    data_pin = liberty.InputPin(
        data, max(power.rise_capacitance for power in powers[data]),
        max(power.fall_capacitance for power in powers[data]), grid.slews[-1],
        constraints=[constraint("setup_rising", clock, found["setup"], slews),
                     constraint("hold_rising", clock, found["hold"], slews)],
        powers=powers[data])
    clock_pin = liberty.InputPin(
        clock, max([arc.rise_capacitance] + [power.rise_capacitance for power in powers[clock]]),
        max([arc.fall_capacitance] + [power.fall_capacitance for power in powers[clock]]), grid.slews[-1],
        clock=True, pulse=liberty.Pulse(slews, widths["high"], widths["low"]), powers=powers[clock])
    return sorted([data_pin, clock_pin], key=lambda pin: cell.inputs.index(pin.name))


def assemble_clock_gate(cell, results, single):
    enable, clock, output = clockgate.pins(cell)
    mine = {what: result for (name, what), result in results.items() if name == cell.name}
    gated = mine["clock",]
    inputs = clocked_pins(cell, mine, enable, clock, gated, clockgate.KINDS, clockgate.held_states(cell), single)
    outputs = [liberty.OutputPin(output, clockgate.function(cell), grid_for(cell, single).loads[-1], [gated])]
    return liberty.Cell(cell.name, cell.area, inputs, outputs, mine["leakage",],
                        clock_gate={"enable": enable, "clock": clock, "output": output})


def assemble_flip_flop(cell, results, single):
    clock, data, output = cell.flip_flop["clock"], cell.flip_flop["next_state"], cell.flip_flop["output"]
    mine = {what: result for (name, what), result in results.items() if name == cell.name}
    captured = mine["clock",]
    inputs = clocked_pins(cell, mine, data, clock, captured, constraints.FLIP_FLOP_KINDS,
                          power.flip_flop_held_states(cell), single)
    outputs = [liberty.OutputPin(output, liberty.STATE, grid_for(cell, single).loads[-1], [captured])]
    return liberty.Cell(cell.name, cell.area, inputs, outputs, mine["leakage",],
                        flip_flop={"clocked_on": clock, "next_state": data})


def assemble(cells, results, single):
    """Liberty cells from the finished jobs of one corner."""
    written = []
    for cell in cells:
        if cell.latch:
            written.append(assemble_latch(cell, results, single))
            continue
        if cell.clock_gate:
            written.append(assemble_clock_gate(cell, results, single))
            continue
        if cell.flip_flop:
            written.append(assemble_flip_flop(cell, results, single))
            continue
        grid = grid_for(cell, single)
        arcs = [result for (name, what), result in results.items() if name == cell.name and what[0] == "arc"]
        inputs = []
        for pin in cell.inputs:
            mine = [result for result in arcs if result.arc.related == pin]
            if not mine:
                raise CharacteriseError(f"{cell.name}: input {pin} moves no output")
            inputs.append(liberty.InputPin(pin, max(result.rise_capacitance for result in mine),
                                           max(result.fall_capacitance for result in mine), grid.slews[-1]))
        outputs = [liberty.OutputPin(pin, logic.liberty(cell.functions[pin]), grid.loads[-1],
                                     [result for result in arcs if result.arc.output == pin])
                   for pin in cell.outputs]
        written.append(liberty.Cell(cell.name, cell.area, inputs, outputs, results[cell.name, ("leakage",)]))
    return written


def characterise(batches, workers):
    """Runs every job of every (cells, corner, run folder, single) batch in one pool; Liberty cells per batch."""
    todo = [(index, job, corner) for index, (cells, corner, runs, single) in enumerate(batches)
            for job in jobs(cells, corner, runs, single)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        finished = list(pool.map(lambda item: work(item[1], item[2]), todo))
    results = [{} for _ in batches]
    for (index, (cell, what, _, _), _), result in zip(todo, finished):
        results[index][cell.name, key(what)] = result
    return [assemble(cells, found, single) for (cells, _, _, single), found in zip(batches, results)]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adroit.characterise")
    parser.add_argument("--out", default="build/lib", help="folder for the Liberty files")
    parser.add_argument("--peers", default="build/lib/peers", help="folder for the kit cells' Liberty, '' for none")
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--runs", default="build/characterise", help="folder of the ngspice run folders")
    parser.add_argument("--corner", action="append", help="corners to run (default: every corner)")
    parser.add_argument("--peer-corner", default="tt", help="the one corner at which kit cells run")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: all)")
    options = parser.parse_args(argv)
    names = options.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error("unknown cell: " + ", ".join(unknown))
    if options.workers < 1:
        parser.error("--workers must be 1 or more")
    try:
        every = corners.load()
        chosen = corners.pick(every, options.corner) if options.corner else every
        logic_cells, physical, peer_cells = views(names, options.extracted, options.peers)
        batches = [(logic_cells, corner, options.runs, False) for corner in chosen]
        batches += [(peer_cells, corner, Path(options.runs, "peers"), True) for corner in chosen
                    if peer_cells and corner.name == options.peer_corner]
        for (cells, corner, runs, single), written in zip(batches, characterise(batches, options.workers)):
            if not single:
                cells = sorted(written + physical, key=lambda cell: names.index(cell.name))
                path = Path(options.out, Path(corner.lib).name)
            else:
                cells = written
                path = Path(options.peers, f"{corner.peers}.lib")
            grids = {cell.name: grid_for(cell, single) for cell in logic_cells + peer_cells}
            liberty.write(path, corner, cells, grids, f"{GENERATOR} from {options.extracted}/CELL.spice")
            print(f"characterise: {path}")
        for cell in logic_cells + peer_cells:
            seconds = sum(spent for folder, spent in spice.SPENT.items() if cell.name in folder.parts)
            print(f"characterise: {cell.name} took {seconds:.1f} s of ngspice processor time")
    except (CharacteriseError, liberty.LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
