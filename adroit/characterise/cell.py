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
MASTER   = "IQM"          # a flip-flop master's stored level, which Liberty does not name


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
    storage:    dict = None # inner net: its level as a function of a latch's output or a stored state
    clock_gate: dict = None # enable, clock and output pins of a clock gate
    flip_flop:  dict = None # clock, next_state and output pins of a flip-flop
    ties:       dict = None # port held at a level in every deck: 0 or 1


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


def describe(name, netlist, directions, functions, drive, area, latch=None, storage=None, clock_gate=None,
             flip_flop=None, ties=None):
    """A cell view, checked against its netlist's ports and its functions' pins; tied ports are no pins of it."""
    ports = subckt_ports(netlist, name)
    missing = [port for port in SUPPLIES if port not in ports]
    if missing:
        raise CharacteriseError(f"{name}: netlist lacks supply port {', '.join(missing)}")
    ties = dict(ties or {})
    stray = [port for port in ties if port not in ports or port in SUPPLIES or port in directions]
    if stray:
        raise CharacteriseError(f"{name}: tied {', '.join(stray)} must be a port of the netlist and no pin of the cell")
    wrong = [port for port, level in ties.items() if level not in (0, 1)]
    if wrong:
        raise CharacteriseError(f"{name}: tied {', '.join(wrong)} must be held at 0 or 1")
    signals = [port for port in ports if port not in SUPPLIES and port not in ties]
    unknown = [port for port in signals if directions.get(port) not in ("INPUT", "OUTPUT")]
    if unknown:
        raise CharacteriseError(f"{name}: no input or output direction for {', '.join(unknown)}")
    inputs = tuple(port for port in signals if directions[port] == "INPUT")
    outputs = tuple(port for port in signals if directions[port] == "OUTPUT")
    parsed = {output: logic.parse(text) for output, text in functions.items()}
    if latch:
        pins = stored_pins(name, "latch", latch, ("enable", "data_in"), inputs, outputs, storage, {latch.get("output")})
        return CellView(name, Path(netlist), ports, inputs, outputs, {}, drive, positive(name, area), pins, dict(storage),
                        ties=ties)
    if clock_gate:
        pins = stored_pins(name, "clock gate", clock_gate, ("enable", "clock"), inputs, outputs, storage, {STATE})
        return CellView(name, Path(netlist), ports, inputs, outputs, {}, drive, positive(name, area), None,
                        dict(storage), pins, ties=ties)
    if flip_flop:
        pins = stored_pins(name, "flip-flop", flip_flop, ("clock", "next_state"), inputs, outputs, storage,
                           {STATE, MASTER})
        return CellView(name, Path(netlist), ports, inputs, outputs, {}, drive, positive(name, area), None,
                        dict(storage), None, pins, ties)
    if set(parsed) != set(outputs):
        raise CharacteriseError(f"{name}: functions given for {sorted(parsed)}, outputs are {list(outputs)}")
    for output, function in parsed.items():
        stray = logic.pins(function) - set(inputs)
        if stray:
            raise CharacteriseError(f"{name}: function of {output} names {', '.join(sorted(stray))}, no input")
    return CellView(name, Path(netlist), ports, inputs, outputs, parsed, drive, positive(name, area), ties=ties)


def positive(name, area):
    if area <= 0:
        raise CharacteriseError(f"{name}: area must be positive, not {area}")
    return area


def stored_pins(name, kind, pins, driven, inputs, outputs, storage, states):
    """The pins of a latch, clock gate or flip-flop: the driven ones its inputs, its output the only output.

    Each storage net's level must be a function of the stored states alone."""
    missing = [key for key in driven + ("output",) if key not in pins]
    if missing:
        raise CharacteriseError(f"{name}: {kind} lacks {', '.join(missing)}")
    if {pins[key] for key in driven} != set(inputs) or (pins["output"],) != outputs:
        raise CharacteriseError(f"{name}: {kind} pins {pins} do not match inputs {list(inputs)} "
                                f"and outputs {list(outputs)}")
    if not storage:
        raise CharacteriseError(f"{name}: a {kind} needs its storage nets for the leakage states")
    for net, function in storage.items():
        stray = logic.pins(logic.parse(function)) - states
        if stray:
            raise CharacteriseError(f"{name}: storage net {net} is given by {', '.join(sorted(stray))}, "
                                    f"not by {' or '.join(sorted(states))}")
    return dict(pins)


def storage_levels(cell, known):
    """Levels of the storage nets, from the levels that their functions name."""
    return {net: logic.evaluate(logic.parse(function), known) for net, function in cell.storage.items()}


def node(port):
    """The deck's node name for a port; ngspice folds case."""
    if not re.fullmatch(r"[A-Za-z_][A-Za-z_0-9]*", port):
        raise CharacteriseError(f"port {port!r} can't be a node name")
    return port.lower()
