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
        pins = stored_pins(name, "latch", latch, ("enable", "data_in"), inputs, outputs, storage, latch.get("output"))
        return CellView(name, Path(netlist), ports, inputs, outputs, {}, drive, positive(name, area), pins, dict(storage))
    if clock_gate:
        pins = stored_pins(name, "clock gate", clock_gate, ("enable", "clock"), inputs, outputs, storage, STATE)
        return CellView(name, Path(netlist), ports, inputs, outputs, {}, drive, positive(name, area), None,
                        dict(storage), pins)
    if set(parsed) != set(outputs):
        raise CharacteriseError(f"{name}: functions given for {sorted(parsed)}, outputs are {list(outputs)}")
    for output, function in parsed.items():
        stray = logic.pins(function) - set(inputs)
        if stray:
            raise CharacteriseError(f"{name}: function of {output} names {', '.join(sorted(stray))}, no input")
    return CellView(name, Path(netlist), ports, inputs, outputs, parsed, drive, positive(name, area))


def positive(name, area):
    if area <= 0:
        raise CharacteriseError(f"{name}: area must be positive, not {area}")
    return area


def stored_pins(name, kind, pins, driven, inputs, outputs, storage, state):
    """The pins of a latch or clock gate: the driven ones its inputs, its output the only output.

    Each storage net's level must be a function of the stored state alone."""
    missing = [key for key in driven + ("output",) if key not in pins]
    if missing:
        raise CharacteriseError(f"{name}: {kind} lacks {', '.join(missing)}")
    if {pins[key] for key in driven} != set(inputs) or (pins["output"],) != outputs:
        raise CharacteriseError(f"{name}: {kind} pins {pins} do not match inputs {list(inputs)} "
                                f"and outputs {list(outputs)}")
    if not storage:
        raise CharacteriseError(f"{name}: a {kind} needs its storage nets for the leakage states")
    for net, function in storage.items():
        stray = logic.pins(logic.parse(function)) - {state}
        if stray:
            raise CharacteriseError(f"{name}: storage net {net} is given by {', '.join(sorted(stray))}, not by {state}")
    return dict(pins)


def node(port):
    """The deck's node name for a port; ngspice folds case."""
    if not re.fullmatch(r"[A-Za-z_][A-Za-z_0-9]*", port):
        raise CharacteriseError(f"port {port!r} can't be a node name")
    return port.lower()
