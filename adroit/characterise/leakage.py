# ------------------------------------------------------------------------------
# leakage.py    static power of latches and flip-flops in each stored state
# ------------------------------------------------------------------------------

from pathlib import Path

from adroit.characterise import measure, spice
from adroit.characterise.cell import MASTER, node, storage_levels
from adroit.characterise.constraints import CORRECT
from adroit.liberty import STATE

# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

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


def flip_flop_leakage_states(cell):
    """The eight states of D, CLK and the stored value: (when, pin levels, {net or output: level held}).

    The master holds D while CLK is low, and the stored value while CLK is high."""
    clock, data, output = cell.flip_flop["clock"], cell.flip_flop["next_state"], cell.flip_flop["output"]
    found = []
    for data_level in (0, 1):
        for clock_level in (0, 1):
            for stored in (0, 1):
                master = stored if clock_level else data_level
                when = (f"{'' if data_level else '!'}{data}&{'' if clock_level else '!'}{clock}"
                        f"&{'' if stored else '!'}{output}")
                held = storage_levels(cell, {STATE: stored, MASTER: master}) | {output: stored}
                found.append((when, {data: data_level, clock: clock_level}, held))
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
        for pin, level in (levels | (cell.ties or {})).items():
            lines.append(f"v{node(pin)}{index} {node(pin)}{index} 0 {corner.vdd * level:g}")
        lines += [f".nodeset v({held_node(cell, net, index)})={corner.vdd * level:g}" for net, level in held.items()]
    lines += [".control", "op"]
    for index, (_, levels, held) in enumerate(states):
        terms = [f"{corner.vdd:g} * i(vvdd{index})"]
        terms += [f"{corner.vdd * level:g} * i(v{node(pin)}{index})"
                  for pin, level in (levels | (cell.ties or {})).items()]
        lines += [f"let power{index} = -({' + '.join(terms)})", f"print power{index}"]
        for number, net in enumerate(held):
            lines += [f"let held{index}_{number} = v({held_node(cell, net, index)})", f"print held{index}_{number}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage(cell, corner, folder, states=None):
    """Static power in each state, {when: watts}; a state whose held nets do not keep their levels fails."""
    every = states or (flip_flop_leakage_states(cell) if cell.flip_flop else leakage_states(cell))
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
