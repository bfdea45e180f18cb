# ------------------------------------------------------------------------------
# datasheet.py    cell datasheets from the committed Liberty
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from adroit import liberty
from adroit.cells import CELLS, logic_cells
from adroit.characterise import CharacteriseError, corners, logic
from adroit.characterise.cell import SUPPLIES
from adroit.characterise.grid import STATED_LOAD, STATED_SLEW, search_load
from adroit.characterise.constraints import worst
from adroit.liberty import CAPACITANCE, ENERGY, STATE
from adroit.lef import pin_directions

GENERATOR = "python -m adroit.datasheet"
PEERS     = "doc/datasheet"


def point(table):
    """A table's value at the stated slew and load; a kit cell's table holds that point alone."""
    first, second, rows = table
    slew = STATED_SLEW if len(first) > 1 else 0
    load = STATED_LOAD if len(second) > 1 else 0
    return rows[slew][load], first[slew], second[load]


def figures(library, name):
    """(label, unit, value) rows of one cell at the stated point, in the datasheet's units."""
    cell = library.named("cell", name)
    rows = [("area", "um2", float(cell.get("area")))]
    at = None
    for pin in cell.all("pin"):
        if pin.get("direction") == "input":
            rows.append((f"{pin.arguments[0]} capacitance", "fF", float(pin.get("capacitance")) * 1e3))
    for pin in cell.all("pin"):
        if pin.get("direction") != "output":
            continue
        output = pin.arguments[0]
        for timing in pin.all("timing"):
            related = timing.get("related_pin")
            for kind, label in (("cell_rise", "delay, {} to {} rising"), ("cell_fall", "delay, {} to {} falling"),
                                ("rise_transition", "slew, {} to {} rising"),
                                ("fall_transition", "slew, {} to {} falling")):
                value, slew, load = point(timing.table(kind))
                if at not in (None, (slew, load)):
                    raise CharacteriseError(f"{name}: tables differ in their indices")
                at = (slew, load)
                rows.append((label.format(related, output), "ps", value * 1e3))
        for power in pin.all("internal_power"):
            related = power.get("related_pin")
            total = point(power.table("rise_power"))[0] + point(power.table("fall_power"))[0]
            rows.append((f"internal energy, {related} to {output} rise plus fall", "fJ", total * 1e3))
    rows += sequential_figures(library, cell)
    rows.append(("leakage, mean of input states", "pW", float(cell.get("cell_leakage_power"))))
    rows += state_leakage(cell)
    return rows, at


def state_leakage(cell):
    """Leakage of a combinational cell in each input state, from all inputs at 0 upwards.

    A sequential cell's states also hold its stored levels, so its datasheet gives the mean alone."""
    if cell.all("latch") or cell.all("ff") or "clock_gating_integrated_cell" in cell.attributes:
        return []
    inputs = [pin.arguments[0] for pin in cell.all("pin") if pin.get("direction") == "input"]
    every = logic.states(inputs)
    found = {power.get("when"): float(power.get("value")) for power in cell.all("leakage_power")}
    if sorted(found) != sorted(logic.when(state) for state in every) or len(cell.all("leakage_power")) != len(every):
        raise CharacteriseError(f"{cell.arguments[0]}: leakage is given when {sorted(found)}, not once in each "
                                f"state of {', '.join(inputs)}")
    return [(f"leakage, {' '.join(f'{name}={level}' for name, level in state.items())}", "pW",
             found[logic.when(state)]) for state in every]


def sequential_figures(library, cell):
    """Setup, hold, pulse widths and clock energy per cycle of a latch, a flip-flop or a clock gate, at the first
    table entries."""
    latches, flops = cell.all("latch"), cell.all("ff")
    gated = "clock_gating_integrated_cell" in cell.attributes
    if not latches and not flops and not gated:
        return []
    rows = []
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            kind = liberty.constraint_kind(timing)
            if kind:
                value = worst([timing.table("rise_constraint")[2][0][0], timing.table("fall_constraint")[2][0][0]])
                order = "before" if kind[0] == "setup" else "after"
                rows.append((f"{kind[0]}, {pin.arguments[0]} {order} {timing.get('related_pin')} {kind[1]}",
                             "ps", value * 1e3))
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            if timing.get("timing_type") == "min_pulse_width":
                widths = [(level, liberty.first_width(timing, kind))
                          for kind, level in (("rise_constraint", "high"), ("fall_constraint", "low"))]
                if not any(width is not None for _, width in widths):
                    raise CharacteriseError(f"min_pulse_width of {pin.arguments[0]} has no constraint table")
                rows += [(f"minimum {pin.arguments[0]} {level} pulse", "ps", width * 1e3) for level, width in widths
                         if width is not None]
    vdd = float(library.get("nom_voltage"))
    if gated:
        return rows + gated_energy(cell, vdd)
    if latches:
        return rows + held_energy(cell, latches[0].get("enable"), latches[0].get("data_in"), vdd)
    # every limit of a flip-flop
    clock, data = liberty.flip_flop(cell)
    needed = [f"setup, {data} before {clock} rising", f"hold, {data} after {clock} rising",
              f"minimum {clock} high pulse", f"minimum {clock} low pulse"]
    missing = [label for label in needed if label not in [row[0] for row in rows]]
    if missing:
        raise CharacteriseError(f"{cell.arguments[0]}: the flip-flop's Liberty gives no {' and no '.join(missing)}")
    return rows + held_energy(cell, clock, data, vdd)


def held_energy(cell, clock, data, vdd):
    """Energy per cycle of a latch's enable or a flip-flop's clock, with the data and the output held at 0 and at 1.

    Each is the pin's rise plus fall internal energy in that state, plus the pin's own charge, which its driver
    takes from its supply."""
    output = stored_output(cell)
    pin = cell.named("pin", clock)
    own = float(pin.get("rise_capacitance")) * CAPACITANCE * vdd ** 2
    rows = []
    for level, when in (("0", f"!{data}&!{output}"), ("1", f"{data}&{output}")):
        found = [power for power in pin.all("internal_power") if power.attributes.get("when") == when]
        if len(found) != 1:
            raise CharacteriseError(f"{cell.arguments[0]}: {clock} needs one internal energy when {when}, "
                                    f"not {len(found)}")
        total = (passive(found[0], "rise_power") + passive(found[0], "fall_power")) * ENERGY + own
        rows.append((f"energy per {clock} cycle, {data} held at {level}", "fJ", total * 1e15))
    return rows


def stored_output(cell):
    """The name of the one output pin of a latch or a flip-flop whose function is its stored state."""
    outputs = [pin.arguments[0] for pin in cell.all("pin") if pin.attributes.get("function") == STATE]
    if len(outputs) != 1:
        raise CharacteriseError(f"{cell.arguments[0]}: a latch or a flip-flop needs one output of function {STATE}, "
                                f"not {len(outputs)}")
    return outputs[0]


def gated_energy(cell, vdd):
    """Energy per clock cycle of a clock gate, gated off with the enable at 0 and gated on.

    Each is the clock's rise plus fall internal energy, with the enable at 0 or through to the gated
    clock, plus the clock pin's own charge, which the clock's driver takes from its supply."""
    clock, enable, output = liberty.gate_pins(cell)
    clock_name, enable_name = clock.arguments[0], enable.arguments[0]
    own = float(clock.get("rise_capacitance")) * CAPACITANCE * vdd ** 2
    off = [power for power in clock.all("internal_power") if power.get("when") == f"!{enable_name}"]
    on = [power for power in output.all("internal_power") if power.get("related_pin") == clock_name]
    if len(off) != 1 or len(on) != 1:
        raise CharacteriseError(f"{cell.arguments[0]}: a clock gate needs one {clock_name} energy with "
                                f"{enable_name} at 0 and one from {clock_name} to {output.arguments[0]}, "
                                f"not {len(off)} and {len(on)}")
    gated_off = (passive(off[0], "rise_power") + passive(off[0], "fall_power")) * ENERGY + own
    gated_on = (point(on[0].table("rise_power"))[0] + point(on[0].table("fall_power"))[0]) * ENERGY + own
    return [(f"energy per {clock_name} cycle, gated off", "fJ", gated_off * 1e15),
            (f"energy per {clock_name} cycle, gated on", "fJ", gated_on * 1e15)]


def passive(power, kind):
    """A one-dimensional energy table's value at the stated slew."""
    found = [group for group in power.groups if group.kind == kind]
    if len(found) != 1:
        raise CharacteriseError(f"internal_power when {power.get('when')} has {len(found)} {kind} tables")
    values = found[0].numbers("values")
    return values[STATED_SLEW if len(values) > 1 else 0]


def sheet(name, libraries, peer, peer_library, sources):
    """The Markdown text of one datasheet; libraries maps corner names to parsed Liberty."""
    module = CELLS[name]
    ports, directions = pin_directions(f"cells/{name}.cdl", name)
    typical = libraries["tt"]
    cell = typical.named("cell", name)
    columns = {corner: figures(library, name) for corner, library in libraries.items()}
    rows, (slew, load) = columns["tt"]
    lines = [f"<!-- Generated by {GENERATOR} from {', '.join(sources)}; edit the generator, not this file. -->",
             "", f"# {name}", "",
             "## 1. Function", ""]
    latches, flops = cell.all("latch"), cell.all("ff")
    gated = "clock_gating_integrated_cell" in cell.attributes
    if gated:
        clock, enable, output = (pin.arguments[0] for pin in liberty.gate_pins(cell))
        tables = cell.all("statetable")
        if len(tables) != 1:
            raise CharacteriseError(f"{name}: a clock gate needs one statetable, not {len(tables)}")
        lines += [f"The cell is an integrated clock gate. A latch takes {enable} while {clock} is 0 and holds it while "
                  f"{clock} is 1, and {output} is {clock} AND the latched enable, at every corner. The table below "
                  "gives its Liberty statetable and state function.", "",
                  "| statetable inputs | internal node | output state function |",
                  "|-------------------|---------------|-----------------------|",
                  f"| {tables[0].arguments[0]} | {tables[0].arguments[1]} | {output} = "
                  f"`{cell.named('pin', output).get('state_function')}` |"]
    elif latches:
        enable, data = latches[0].get("enable"), latches[0].get("data_in")
        lines += [f"The cell is a latch. Its output follows {data} while {enable} is 1 and holds its value while "
                  f"{enable} is 0, at every corner. The table below gives its Liberty latch group.", "",
                  "| enable | data_in | output function |", "|--------|---------|-----------------|"]
        for pin in cell.all("pin"):
            if pin.get("direction") == "output":
                lines.append(f"| {enable} | {data} | {pin.arguments[0]} = `{pin.get('function')}` |")
    elif flops:
        clock, data = liberty.flip_flop(cell)
        lines += [f"The cell is a flip-flop. Its output takes {data} at each rising edge of {clock} and holds it "
                  f"until the next, at every corner. The table below gives its Liberty ff group.", "",
                  "| clocked_on | next_state | output function |", "|------------|------------|-----------------|"]
        for pin in cell.all("pin"):
            if pin.get("direction") == "output":
                lines.append(f"| {clock} | {data} | {pin.arguments[0]} = `{pin.get('function')}` |")
    else:
        lines += ["The output follows the Liberty function below at every corner.", "",
                  "| output | function |", "|--------|----------|"]
        for pin in cell.all("pin"):
            if pin.get("direction") == "output":
                lines.append(f"| {pin.arguments[0]} | `{pin.get('function')}` |")
    lines += ["", "## 2. Pins", "",
              f"The cell is {module.SITES} sites wide. Its pins are listed in the schematic's order.", "",
              "| pin | direction |", "|-----|-----------|"]
    lines += [f"| {port} | {'supply' if port in SUPPLIES else directions[port].lower()} |" for port in ports]
    names = list(libraries)
    heads = [f"{name} {corner}" for corner in names]
    if peer:
        heads += [f"{peer} tt", "own over kit, tt"]
    note = (f"Figures are read from the Liberty tables at an input slew of {slew * 1e3:g} ps and a load of "
            f"{load * 1e3:g} fF. Slews run from 20% to 80% and delays from 50% to 50%. Internal energy "
            "excludes the load's own CV2.")
    if gated or latches or flops:
        note += (f" Setup, hold and pulse widths are measured with {search_load(module.DRIVE) * 1e15:g} fF "
                 "on the output.")
    lines += ["", "## 3. Characteristics", "", note, ""]
    if getattr(module, "NOTE", ""):
        lines += [module.NOTE, ""]
    if gated:
        lines += [f"Energy per {clock} cycle is {clock}'s internal energy of a rise and a fall, with {enable} at 0 "
                  f"when gated off and through to {output} when gated on, plus {clock}'s rise capacitance times VDD "
                  f"squared, which the clock's driver takes from its own supply. It leaves out the load on {output}.",
                  ""]
    elif flops:
        lines += [f"Energy per {clock} cycle is {clock}'s internal energy of a rise and a fall, with {data} and "
                  f"{stored_output(cell)} held at 0 or at 1, plus {clock}'s rise capacitance times VDD squared, which the clock's "
                  "driver takes from its own supply.", ""]
    if peer:
        lines += [f"The kit cell {peer} was characterised by the same code on its own extracted netlist, "
                  "at the same point.", ""]
    lines += ["| figure | unit | " + " | ".join(heads) + " |",
              "|--------|------|" + "|".join("-" * (len(head) + 2) for head in heads) + "|"]
    theirs = {}
    if peer:
        found, point_of_peer = figures(peer_library, peer)
        if point_of_peer != (slew, load):
            raise CharacteriseError(f"{peer} was characterised at {point_of_peer}, not at {(slew, load)}")
        theirs = dict(((label, unit), value) for label, unit, value in found)
    for number, (label, unit, value) in enumerate(rows):
        cells = [f"{columns[corner][0][number][2]:.4g}" for corner in names]
        if peer:
            other = theirs.get((label, unit))
            cells += [f"{other:.4g}" if other is not None else "none",
                      f"{value / other:.2f}" if other else "none"]
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    aims = getattr(module, "AIMS", ())
    if aims:
        lines += ["", "## 4. Aims", "",
                  "The design aimed at the bounds below, at tt. A bound on a share is taken against the kit cell "
                  "in the table above.", "",
                  "| figure | aim | tt | met |", "|--------|-----|----|-----|"]
        found = dict(((label, unit), value) for label, unit, value in rows)
        for label, unit, bound, share in aims:
            if (label, unit) not in found:
                raise CharacteriseError(f"{name}: the aim on {label} names no figure of the datasheet")
            other = theirs.get((label, unit))
            if share and not other:
                raise CharacteriseError(f"{name}: the aim on {label} needs the kit cell's figure")
            lines.append(aim(label, unit, bound, share, found[label, unit], other, peer))
    lines += ["", f"## {5 if aims else 4}. Source", "",
              "The figures come from `make lib`. It runs `python -m adroit.characterise` in ngspice on the "
              "netlists that `signoff extract` writes to build/extracted, at the corners of "
              "signoff/adroit.limits.toml, and `make update` commits the Liberty it writes."]
    return "\n".join(lines) + "\n"


def aim(label, unit, bound, share, value, other, peer):
    """One row of the aims table, for a bound on the figure or on its share of the kit cell's.

    A share under 1 is a saving that the figure must beat. A share over 1, such as a delay's, is as much
    above the kit cell's figure as the design may come, and meets the aim at that share too."""
    if share and share > 1:
        return (f"| {label} | no more than {share:g} times {peer} | {value / other:.2f} times | "
                f"{'yes' if value <= share * other else 'no, a miss'} |")
    if share:
        return (f"| {label} | under {share:.0%} of {peer} | {value / other:.0%} | "
                f"{'yes' if value < share * other else 'no, a miss'} |")
    return f"| {label} | under {bound:g} {unit} | {value:.4g} {unit} | {'yes' if value < bound else 'no, a miss'} |"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adroit.datasheet")
    parser.add_argument("--out", default="build/doc/datasheet", help="folder for CELL.md")
    parser.add_argument("--peers", default=PEERS, help="folder of the kit cells' Liberty")
    parser.add_argument("cells", nargs="*", help="cells to write (default: every logic cell)")
    options = parser.parse_args(argv)
    logic = logic_cells()
    names = options.cells or logic
    unknown = [name for name in names if name not in logic]
    if unknown:
        parser.error("not a logic cell of the library: " + ", ".join(unknown))
    try:
        every = corners.load()
        libraries = {corner.name: liberty.read(corner.lib) for corner in every}
        typical = next((corner for corner in every if corner.name == "tt"), None)
        if typical is None:
            raise CharacteriseError("the limits file has no tt corner")
        peer_path = Path(options.peers, f"{typical.peers}.lib")
        peer_library = liberty.read(peer_path)
        sources = [corner.lib for corner in every] + [str(peer_path)]
        Path(options.out).mkdir(parents=True, exist_ok=True)
        for name in names:
            peer = getattr(CELLS[name], "PEER", "")
            Path(options.out, f"{name}.md").write_text(sheet(name, libraries, peer, peer_library, sources))
            print(f"datasheet: {name}")
    except (CharacteriseError, liberty.LibertyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
