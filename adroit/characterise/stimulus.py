# ------------------------------------------------------------------------------
# stimulus.py    input waves, transient runs and their decks
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from adroit.characterise import CharacteriseError, measure, spice
from adroit.characterise.cell import MASTER, node, storage_levels
from adroit.characterise.combinational import circuit, pwl
from adroit.characterise.grid import SLEWS, STATED_SLEW, ramp
from adroit.liberty import STATE

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

PREPARE      = 1.0e-9   # time an input edge is given before the next one starts
STORE_SLEW   = SLEWS[STATED_SLEW]   # slew of the edges that only set a state up
QUIET        = 1.0e-9   # time after the last edge before an output is judged
LONGEST_STEP = 20e-12   # ngspice's largest time step
STILL        = 0.1e-6   # amperes from VDD beyond which a window's end is still switching

# The largest step sets the cost of the long settling windows at heavy loads. At 20 ps rather than
# 10 ps, ad_dff_1's CLK to Q run took 27% less processor time and its tables moved by under 0.4%.

# A flip-flop trial holds each phase for PHASE, about twice ad_dff_1's least CLK pulse at ss,
# rather than PREPARE, which made its searches 16% longer.
PHASE        = 0.5e-9   # least CLK phase or D level of a flip-flop trial before its next edge


def still(waves, at, where):
    """Fails unless VDD carries no more than STILL at time at, so an energy window may start or end there."""
    current = measure.value_at(waves["time"], waves["i(vvdd)"], at)
    if not abs(current) <= STILL:
        raise measure.MeasureError(f"{where}: VDD still carries {current * 1e6:.3g} uA at {at:.4g} s, "
                                   f"over {STILL * 1e6:g} uA")


# ------------------------------------------------------------------------------
# Waves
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


# ------------------------------------------------------------------------------
# Runs and decks
# ------------------------------------------------------------------------------

def transient(points, loads, stop, step, name, saved):
    """Control lines of one transient: alter the sources and loads, run, write the waveforms."""
    lines = [f"alter @v{node(pin)}[pwl] = {pwl(found)}" for pin, found in points.items()]
    lines += [f"alter c{node(pin)} {load:.6g}" for pin, load in loads.items()]
    lines += [f"tran {step:.4g} {stop:.12g} 0 {LONGEST_STEP:.4g}", f"wrdata {name}.txt {' '.join(saved)}", "destroy all"]
    return lines


def deck(cell, corner, title, runs, initial=()):
    """A deck of transients; initial holds lines, such as .ic, that every run's operating point obeys."""
    lines = [f"* {cell.name} {title} at {corner.name}", spice.header(corner).rstrip()]
    lines += circuit(cell, corner) + list(initial)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for run in runs:
        lines += run
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stored_state(cell, level, vdd):
    """.ic lines that start every run of a flip-flop deck with level stored in master and slave.

    The operating point of a closed loop is arbitrary, so each run would otherwise need a CLK rise
    to store a known Q. The transients run without uic, so the operating point holds each storage
    net at its level and then frees it."""
    levels = storage_levels(cell, {STATE: level, MASTER: level})
    return [".ic " + " ".join(f"v(xdut.{node(net)})={held * vdd:g}" for net, held in levels.items())]


def saved(cell):
    return ([f"v({node(pin)})" for pin in cell.inputs] + [f"v({node(pin)})" for pin in cell.outputs]
            + ["i(vvdd)"] + [f"i(v{node(pin)})" for pin in cell.inputs]
            + [f"i(v{node(port)})" for port in (cell.ties or {})])


def waveforms(cell, path):
    """A run's waveforms, with the current of each port tied high counted in VDD's.

    A port tied high is fed from VDD through a tie cell, so the charge that its inner nodes couple
    into the tie is billed to the cell like the rest of its VDD charge."""
    waves = spice.read_waveforms(path)
    for port, level in (cell.ties or {}).items():
        name = f"i(v{node(port)})"
        if name not in waves:
            raise measure.MeasureError(f"{path}: no waveform {name} of tied {port}")
        if level:
            waves["i(vvdd)"] = [supply + tied for supply, tied in zip(waves["i(vvdd)"], waves[name])]
    return waves


def step_for(*slews):
    return min(ramp(slew) for slew in slews) / 20
