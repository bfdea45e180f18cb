# ------------------------------------------------------------------------------
# settled.py    LECTOR AND edges from a settled state against the Liberty
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from adroit import liberty
from adroit.bench import BenchError, close, command, setting
from adroit.characterise import measure, spice
from adroit.characterise.__main__ import own_view
from adroit.characterise.cell import node
from adroit.characterise.combinational import circuit, pwl
from adroit.characterise.constraints import present
from adroit.characterise.grid import ENERGY_WINDOW, LEAD, LOADS, SLEWS, ramp, window
from adroit.liberty import CAPACITANCE, ENERGY, TIME
from adroit.tech.template import Template

BENCH  = "lector_settled"
CELL   = "ad_lector_and2_1"
OUTPUT = "X"
SIDES  = {"A": "B", "B": "A"}        # related pin of each fall arc and its side input, held at VDD

# Table points of the falls, (slew index, load index), and of the energy of B
FALL_POINTS  = ((0, 0), (1, 2))
ENERGY_PIN   = "B"
ENERGY_POINT = (1, 2)

WINDOW  = ENERGY_WINDOW     # the characteriser's energy window from the edge's start
LONGER  = 10 * WINDOW       # the longer window it is compared with
SAMPLES = 500               # least number of steps in a delay window or an energy window


class SettledError(BenchError):
    """A Liberty table or a run from which the bench can give no figure."""


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def table_point(group, kind, point):
    """A table's value at a point of the grid, after checking its indices against the grid's."""
    slews, loads, rows = group.table(kind)
    if not (close(slews, [slew / TIME for slew in SLEWS]) and close(loads, [load / CAPACITANCE for load in LOADS])):
        raise SettledError(f"{kind} of {group.get('related_pin')} is indexed by {slews} and {loads}, "
                           "not by the characteriser's grid")
    return rows[point[0]][point[1]]


def liberty_figures(path, cell=CELL):
    """({(pin, point): cell_fall seconds}, rise_power plus fall_power of ENERGY_PIN in joules)."""
    try:
        output = liberty.read(path).named("cell", cell).named("pin", OUTPUT)
        timings = {pin: [timing for timing in output.all("timing") if timing.attributes.get("related_pin") == pin]
                   for pin in SIDES}
        powers = [power for power in output.all("internal_power")
                  if power.attributes.get("related_pin") == ENERGY_PIN]
        for pin, found in timings.items():
            if len(found) != 1:
                raise SettledError(f"{path}: {cell} has {len(found)} timing groups of {pin} to {OUTPUT}, not one")
        if len(powers) != 1:
            raise SettledError(f"{path}: {cell} has {len(powers)} internal_power groups of {ENERGY_PIN}, not one")
        falls = {(pin, point): table_point(found[0], "cell_fall", point) * TIME
                 for pin, found in timings.items() for point in FALL_POINTS}
        energy = sum(table_point(powers[0], kind, ENERGY_POINT) for kind in ("rise_power", "fall_power")) * ENERGY
        return falls, energy
    except liberty.LibertyError as error:
        raise SettledError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def fall_name(pin, point):
    return f"fall_{pin.lower()}_{SLEWS[point[0]] * 1e12:.0f}ps_{LOADS[point[1]] * 1e15:.0f}ff"


def edge_run(vdd, pin, start, point, stop, largest, name):
    """Control lines of one run: the side input at VDD, pin from level start through one edge at LEAD."""
    slew, load = SLEWS[point[0]], LOADS[point[1]]
    end = 1 - start
    return [f"alter @v{node(SIDES[pin])}[pwl] = {pwl([(0, vdd), (1, vdd)])}",
            f"alter @v{node(pin)}[pwl] = "
            f"{pwl([(0, start * vdd), (LEAD, start * vdd), (LEAD + ramp(slew), end * vdd), (stop, end * vdd)])}",
            f"alter c{node(OUTPUT)} {load:.6g}",
            f"tran {ramp(slew) / 20:.4g} {stop:.9g} 0 {largest:.4g}",
            f"wrdata {name}.txt v({node(pin)}) v({node(OUTPUT)}) i(vvdd)",
            "destroy all"]


def deck(cell, corner):
    """Every fall for its delay, then the rise and the fall of ENERGY_PIN over the longer window.

    Each run starts from the operating point of its first state, which is the state that a gate
    input resting for microseconds leaves."""
    lines = [f"* {cell.name} edges from a settled state at {corner.name}", spice.header(corner).rstrip()]
    lines += circuit(cell, corner)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for pin in SIDES:
        for point in FALL_POINTS:
            span = window(SLEWS[point[0]], LOADS[point[1]])
            lines += edge_run(corner.vdd, pin, 1, point, LEAD + span, span / SAMPLES, fall_name(pin, point))
    for edge, start in (("rise", 0), ("fall", 1)):
        lines += edge_run(corner.vdd, ENERGY_PIN, start, ENERGY_POINT, LEAD + LONGER, WINDOW / SAMPLES,
                          f"energy_{edge}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def fall_delay(waves, pin, vdd):
    time = waves["time"]
    return measure.delay(time, waves[f"v({node(pin)})"], waves[f"v({node(OUTPUT)})"], vdd, "fall", "fall", LEAD)


def edge_energy(waves, after, vdd, load, edge, span):
    """Energy from VDD over span from the edge's start, beyond the standing current of the state after.

    after is the supply current of that state's operating point. A rise leaves out the load's CV2."""
    time, supply = waves["time"], waves["i(vvdd)"]
    charge = measure.integral(time, supply, LEAD, LEAD + span) - after * span
    return -vdd * charge - (load * vdd ** 2 if edge == "rise" else 0.0)


def energies(rise, fall, vdd, load, span):
    """Rise plus fall energy over span; each run starts at its first state's operating point."""
    standing = {name: measure.value_at(waves["time"], waves["i(vvdd)"], 0.0)
                for name, waves in (("rise", rise), ("fall", fall))}
    return (edge_energy(rise, standing["fall"], vdd, load, "rise", span)
            + edge_energy(fall, standing["rise"], vdd, load, "fall", span))


def run(cell, corner, folder):
    """({(pin, point): settled fall delay}, {window: rise plus fall energy of ENERGY_PIN})."""
    # spice.run empties its folder, so the runs keep out of signoff's own
    folder = Path(folder) / "edges"
    spice.run(deck(cell, corner), folder)
    falls = {}
    for pin in SIDES:
        for point in FALL_POINTS:
            waves = spice.read_waveforms(folder / f"{fall_name(pin, point)}.txt")
            present(waves, [f"v({node(pin)})", f"v({node(OUTPUT)})"])
            falls[pin, point] = fall_delay(waves, pin, corner.vdd)
    rise, fall = (spice.read_waveforms(folder / f"energy_{edge}.txt") for edge in ("rise", "fall"))
    for waves in (rise, fall):
        present(waves, ["i(vvdd)"])
    load = LOADS[ENERGY_POINT[1]]
    return falls, {span: energies(rise, fall, corner.vdd, load, span) for span in (WINDOW, LONGER)}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def error(table, simulated):
    """The Liberty's error against the simulation, in percent of the simulation."""
    if not simulated > 0:
        raise SettledError(f"a simulated figure of {simulated:.4g} gives no error")
    return (table - simulated) / simulated * 100


def widest(errors):
    """The error of greatest size; the first one wins a tie."""
    if not errors:
        raise SettledError("no error to pick from")
    chosen = errors[0]
    for value in errors[1:]:
        if abs(value) > abs(chosen):
            chosen = value
    return chosen


def figures(falls, energy, table_falls, table_energy):
    """Each settled fall beside the Liberty's, the widest error of each arc, and the energies."""
    if set(falls) != set(table_falls) or set(falls) != {(pin, point) for pin in SIDES for point in FALL_POINTS}:
        raise SettledError("the runs and the Liberty cover different falls")
    if set(energy) != {WINDOW, LONGER}:
        raise SettledError("the energy needs the window and the longer window")
    found = {}
    for pin in SIDES:
        for point in FALL_POINTS:
            found[f"{fall_name(pin, point)}_ps"] = falls[pin, point] * 1e12
            found[f"liberty_{fall_name(pin, point)}_ps"] = table_falls[pin, point] * 1e12
    for pin in SIDES:
        found[f"fall_error_{pin.lower()}_pct"] = widest([error(table_falls[pin, point], falls[pin, point])
                                                          for point in FALL_POINTS])
    found[f"energy_{ENERGY_PIN.lower()}_fj"] = energy[WINDOW] * 1e15
    found[f"liberty_energy_{ENERGY_PIN.lower()}_fj"] = table_energy * 1e15
    found[f"energy_error_{ENERGY_PIN.lower()}_pct"] = error(table_energy, energy[WINDOW])
    found["energy_window_change_pct"] = error(energy[LONGER], energy[WINDOW])
    return found


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def measured(corner):
    table_falls, table_energy = liberty_figures(corner.lib)
    cell = own_view(CELL, setting("SIGNOFF_NETLIST"), Template.load())
    falls, energy = run(cell, corner, setting("SIGNOFF_DIR"))
    return figures(falls, energy, table_falls, table_energy)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m adroit.settled",
                                     description=f"Times the falls of {CELL} and takes the energy of {ENERGY_PIN}, "
                                                 "each edge from a settled state, against the committed Liberty.")
    parser.parse_args(argv)
    return command(BENCH, measured)


if __name__ == "__main__":
    sys.exit(main())
