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
from adroit.characterise import CharacteriseError, combinational, corners, logic
from adroit.characterise.cell import describe
from adroit.characterise.grid import Grid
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
        area = own_area(module, template)
        if module.CLASS in PHYSICAL:
            physical.append(liberty.Cell(name, area, physical=PHYSICAL[module.CLASS]))
            continue
        _, directions = pin_directions(f"cells/{name}.cdl", name)
        logic_cells.append(describe(name, Path(extracted, f"{name}.spice"), directions, module.FUNCTIONS,
                                    module.DRIVE, area))
        peer = getattr(module, "PEER", "")
        if peers and peer:
            peer_cells.append(describe(peer, Path(extracted, f"{peer}.spice"), directions, module.FUNCTIONS,
                                       module.DRIVE, peer_area(peer, pdk_root())))
    return logic_cells, physical, peer_cells


# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------

def jobs(cells, corner, runs):
    """(cell, arc or None for leakage, run folder) for one corner."""
    found = []
    for cell in cells:
        for arc in logic.arcs(cell.functions, cell.inputs):
            found.append((cell, arc, Path(runs, corner.name, cell.name, f"{arc.related}_{arc.output}")))
        found.append((cell, None, Path(runs, corner.name, cell.name, "leakage")))
    return found


def work(job, corner):
    cell, arc, folder = job
    if arc is None:
        return combinational.leakage(cell, corner, folder)
    return combinational.characterise_arc(cell, corner, arc, Grid.for_drive(cell.drive), folder)


def assemble(cells, corner, results):
    """Liberty cells from the finished jobs of one corner."""
    written = []
    for cell in cells:
        grid = Grid.for_drive(cell.drive)
        arcs = [result for (name, key), result in results.items() if name == cell.name and key != "leakage"]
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
        written.append(liberty.Cell(cell.name, cell.area, inputs, outputs, results[cell.name, "leakage"]))
    return written


def characterise(batches, workers):
    """Runs every job of every (cells, corner, run folder) batch in one pool; Liberty cells per batch."""
    todo = [(index, job, corner) for index, (cells, corner, runs) in enumerate(batches)
            for job in jobs(cells, corner, runs)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        finished = list(pool.map(lambda item: work(item[1], item[2]), todo))
    results = [{} for _ in batches]
    for (index, (cell, arc, _), _), result in zip(todo, finished):
        results[index][cell.name, "leakage" if arc is None else (arc.related, arc.output)] = result
    return [assemble(cells, corner, found) for (cells, corner, _), found in zip(batches, results)]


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
        batches = [(logic_cells, corner, options.runs) for corner in chosen]
        batches += [(peer_cells, corner, Path(options.runs, "peers")) for corner in chosen
                    if peer_cells and corner.name == options.peer_corner]
        for (cells, corner, runs), written in zip(batches, characterise(batches, options.workers)):
            if runs == options.runs:
                cells = sorted(written + physical, key=lambda cell: names.index(cell.name))
                path = Path(options.out, Path(corner.lib).name)
            else:
                cells = written
                path = Path(options.peers, f"{corner.peers}.lib")
            grids = {cell.name: Grid.for_drive(cell.drive) for cell in logic_cells + peer_cells}
            liberty.write(path, corner, cells, grids, f"{GENERATOR} from {options.extracted}/CELL.spice")
            print(f"characterise: {path}")
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
