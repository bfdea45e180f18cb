# ------------------------------------------------------------------------------
# cell.py    what the characteriser knows of one cell
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from adroit.characterise import CharacteriseError
from adroit.characterise import logic
from adroit.liberty import STATE

SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class CellView:
    name:       str
    netlist:    Path
    ports:      tuple       # in the netlist's order
    inputs:     tuple
    outputs:    tuple
    functions:  dict        # output: parsed Liberty function
    drive:      int
    area:       float       # square micrometres
    latch:      dict = None # enable, data_in and output pins of a latch
    storage:    dict = None # inner net: its level as a function of a latch's output or a clock gate's IQ
    clock_gate: dict = None # enable, clock and output pins of a clock gate


def subckt_ports(netlist, name):
    """Port order of the named subcircuit in a SPICE netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise CharacteriseError(f"netlist {path} is missing; run signoff extract first")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return tuple(words[2:])
    raise CharacteriseError(f"{path} has no subcircuit {name}")


def describe(name, netlist, directions, functions, drive, area, latch=None, storage=None, clock_gate=None):
    """A cell view, checked against its netlist's ports and its functions' pins."""
    ports = subckt_ports(netlist, name)
    missing = [port for port in SUPPLIES if port not in ports]
    if missing:
        raise CharacteriseError(f"{name}: netlist lacks supply port {', '.join(missing)}")
    signals = [port for port in ports if port not in SUPPLIES]
    unknown = [port for port in signals if directions.get(port) not in ("INPUT", "OUTPUT")]
    if unknown:
        raise CharacteriseError(f"{name}: no input or output direction for {', '.join(unknown)}")
    inputs = tuple(port for port in signals if directions[port] == "INPUT")
    outputs = tuple(port for port in signals if directions[port] == "OUTPUT")
    parsed = {output: logic.parse(text) for output, text in functions.items()}
    if latch:
        return latch_view(name, netlist, ports, inputs, outputs, drive, area, latch, storage)
    if clock_gate:
        return clock_gate_view(name, netlist, ports, inputs, outputs, drive, area, clock_gate, storage)
    if set(parsed) != set(outputs):
        raise CharacteriseError(f"{name}: functions given for {sorted(parsed)}, outputs are {list(outputs)}")
    for output, function in parsed.items():
        stray = logic.pins(function) - set(inputs)
        if stray:
            raise CharacteriseError(f"{name}: function of {output} names {', '.join(sorted(stray))}, no input")
    if area <= 0:
        raise CharacteriseError(f"{name}: area must be positive, not {area}")
    return CellView(name, Path(netlist), ports, inputs, outputs, parsed, drive, area)


def latch_view(name, netlist, ports, inputs, outputs, drive, area, latch, storage):
    """A latch's view: its enable and data are inputs, its stored output the only output."""
    missing = [key for key in ("enable", "data_in", "output") if key not in latch]
    if missing:
        raise CharacteriseError(f"{name}: latch lacks {', '.join(missing)}")
    if {latch["enable"], latch["data_in"]} != set(inputs) or (latch["output"],) != outputs:
        raise CharacteriseError(f"{name}: latch pins {latch} do not match inputs {list(inputs)} "
                                f"and outputs {list(outputs)}")
    if not storage:
        raise CharacteriseError(f"{name}: a latch needs its storage net for the leakage states")
    for net, function in storage.items():
        stray = logic.pins(logic.parse(function)) - {latch["output"]}
        if stray:
            raise CharacteriseError(f"{name}: storage net {net} is given by {', '.join(sorted(stray))}, "
                                    f"not by {latch['output']}")
    if area <= 0:
        raise CharacteriseError(f"{name}: area must be positive, not {area}")
    return CellView(name, Path(netlist), ports, inputs, outputs, {}, drive, area, dict(latch), dict(storage))


def clock_gate_view(name, netlist, ports, inputs, outputs, drive, area, gate, storage):
    """A clock gate's view: enable and clock are its inputs, the gated clock its only output."""
    missing = [key for key in ("enable", "clock", "output") if key not in gate]
    if missing:
        raise CharacteriseError(f"{name}: clock gate lacks {', '.join(missing)}")
    if {gate["enable"], gate["clock"]} != set(inputs) or (gate["output"],) != outputs:
        raise CharacteriseError(f"{name}: clock gate pins {gate} do not match inputs {list(inputs)} "
                                f"and outputs {list(outputs)}")
    if not storage:
        raise CharacteriseError(f"{name}: a clock gate needs its storage nets for the leakage states")
    for net, function in storage.items():
        stray = logic.pins(logic.parse(function)) - {STATE}
        if stray:
            raise CharacteriseError(f"{name}: storage net {net} is given by {', '.join(sorted(stray))}, not by {STATE}")
    if area <= 0:
        raise CharacteriseError(f"{name}: area must be positive, not {area}")
    return CellView(name, Path(netlist), ports, inputs, outputs, {}, drive, area, None, dict(storage), dict(gate))


def node(port):
    """The deck's node name for a port; ngspice folds case."""
    if not re.fullmatch(r"[A-Za-z_][A-Za-z_0-9]*", port):
        raise CharacteriseError(f"port {port!r} can't be a node name")
    return port.lower()
