# ------------------------------------------------------------------------------
# glitch.py    clock gate glitch bench, its GCLK count and energy
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from adroit.characterise import CharacteriseError, measure, spice
from adroit.characterise.cell import subckt_ports
from adroit.characterise.grid import LOADS, SLEWS, STATED_LOAD, STATED_SLEW, ramp
from adroit.characterise.constraints import present

GENERATOR = "python3 -m adroit.glitch --deck"
WAVEFORM  = "icg_glitch.txt"
KIT_CDL   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
DRIVER    = "ad_inv_1"

# Clock gates under test: tag of their nets and supplies, cell, schematic
GATES = (("icg", "ad_icg_1", "cells/ad_icg_1.cdl"),
         ("kit", "sg13g2_lgcp_1", None))

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

PERIOD       = 4e-9
HIGH         = PERIOD / 2
EDGE         = ramp(SLEWS[STATED_SLEW])   # whole ramp of the ideal CLK and GATE sources
SET_UP       = 0.5e-9      # ordinary toggles come this long before a rising edge
NARROW       = 0.2e-9      # GATE pulse inside one high phase, 50% to 50%
QUIET        = PERIOD / 4  # energy windows start and end this long before a rising edge
IDLE         = 2           # cycles before each energy window
WINDOW       = 4           # cycles of each energy window
LONGEST_STEP = 50e-12
LOAD         = LOADS[STATED_LOAD]         # on each GCLK

# The characteriser's options less trtol=0.15, which triples the run time. At tt, on the
# schematics and on the extracted cells, these energies lay within 1.1% of a run at reltol=1e-4,
# trtol=0.15 and 5 ps steps, and the counts were equal.
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16"

# Toggles while CLK is high, timed from CLK's rising edge at the ideal sources. CLK and GATE go
# through alike drivers, so the same gaps hold at the cell's pins.
# EARLY lies past the hold time of GATE at ss: a sweep at ss on the extracted cells, with these
# drivers, found that from 25 ps before CLK's rising edge on, a GATE change in either direction
# is no longer taken by ad_icg_1 or by sg13g2_lgcp_1. LATE lies 0.5 ns before CLK's falling
# edge, over twice the 0.19 ns that the falling edge takes at ss to bring GCLK to half swing, so
# the change is over while CLK is still high at the latch and at the NAND.
EARLY  = 0.25e-9
MIDDLE = 1.0e-9
LATE   = 1.5e-9

# Thresholds of GCLK, shares of the supply
LOW_SHARE  = 0.10
HIGH_SHARE = 0.90


class GlitchError(CharacteriseError):
    """A schedule, a run or a waveform from which the bench can give no figure."""


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    """Whole cycles over which energy is taken, after IDLE cycles at the same GATE level."""
    name:   str
    first:  int
    cycles: int


@dataclass(frozen=True)
class Schedule:
    """GATE toggles of each CLK cycle as (time from its rising edge, new level); GATE starts low.

    A cycle is the low phase before its rising edge and the high phase after it. The first rising
    edge comes half a period after the start, and the run ends with the last high phase."""
    cycles:  tuple
    windows: tuple = ()

    def rise(self, index):
        return HIGH + index * PERIOD

    @property
    def stop(self):
        return self.rise(len(self.cycles) - 1) + HIGH

    def toggles(self):
        """Every toggle as (time, new level), in time order."""
        return [(self.rise(index) + offset, level)
                for index, cycle in enumerate(self.cycles) for offset, level in cycle]

    def due(self):
        """Whether each cycle is due a GCLK pulse: the GATE level set up before its rising edge."""
        level, found = 0, []
        for cycle in self.cycles:
            for offset, new in cycle:
                if offset < 0:
                    level = new
            found.append(bool(level))
            for offset, new in cycle:
                if offset >= 0:
                    level = new
        return found

    def span(self, window):
        start = self.rise(window.first) - QUIET
        return start, start + window.cycles * PERIOD

    def check(self):
        """Fails unless every toggle is legal and every energy window holds none."""
        level, last = 0, None
        for index, cycle in enumerate(self.cycles):
            for offset, new in cycle:
                # a low-phase toggle keeps as clear of the falling edge as a late one
                set_up = -LATE <= offset <= -SET_UP
                inside = EARLY <= offset <= LATE
                if not (set_up or inside):
                    raise GlitchError(f"cycle {index}: GATE toggle {offset * 1e9:+.4g} ns from the rising edge "
                                      f"lies in no legal place")
                if new == level:
                    raise GlitchError(f"cycle {index}: GATE toggle at {offset * 1e9:+.4g} ns keeps level {new}")
                at = self.rise(index) + offset
                if last is not None and at - last < EDGE:
                    raise GlitchError(f"cycle {index}: GATE toggle at {offset * 1e9:+.4g} ns starts before "
                                      f"the last one's ramp ends")
                level, last = new, at
        for window in self.windows:
            start, end = self.span(window)
            # the window ends in the low phase of the cycle after its last
            if window.first < IDLE or window.first + window.cycles >= len(self.cycles):
                raise GlitchError(f"energy window {window.name} lies outside the idle cycles and the run")
            inside = [at for at, _ in self.toggles() if self.rise(window.first - IDLE) < at < end]
            if inside:
                raise GlitchError(f"energy window {window.name} or its idle cycles hold a GATE toggle "
                                  f"at {inside[0] * 1e9:.4g} ns")
        return self

    def gate_points(self):
        """GATE's ideal source as (time, level) corners."""
        points, level = [(0.0, 0)], 0
        for at, new in self.toggles():
            points += [(at - EDGE / 2, level), (at + EDGE / 2, new)]
            level = new
        return points


def bench_schedule():
    on, off, quiet = ((-SET_UP, 1),), ((-SET_UP, 0),), ()
    narrow_low = ((MIDDLE - NARROW / 2, 0), (MIDDLE + NARROW / 2, 1))
    narrow_high = ((MIDDLE - NARROW / 2, 1), (MIDDLE + NARROW / 2, 0))

    # gated off, then gated on, each with its energy window
    cycles = [quiet] * (IDLE + WINDOW)
    cycles += [on] + [quiet] * (IDLE - 1 + WINDOW)
    windows = (Window("gated_off", IDLE, WINDOW), Window("gated_on", 2 * IDLE + WINDOW, WINDOW))

    # toggles while CLK is high, early, midway and late, each way
    for offset in (EARLY, MIDDLE, LATE):
        cycles += [((offset, 0),), ((offset, 1),)]

    # narrow pulses inside one high phase, then ordinary gating
    cycles += [narrow_low, off + narrow_high, quiet, on, off]
    return Schedule(tuple(cycles), windows).check()


SCHEDULE = bench_schedule()


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def ports(root=None):
    """Port order of each cell the deck instantiates, from the schematics."""
    found = {DRIVER: subckt_ports(f"cells/{DRIVER}.cdl", DRIVER)}
    for _, cell, schematic in GATES:
        found[cell] = subckt_ports(schematic or Path(root or spice.pdk_root(), KIT_CDL), cell)
    return found


def instance(name, cell, order, nets):
    missing = [port for port in order if port not in nets]
    if missing:
        raise GlitchError(f"{cell} has port {', '.join(missing)}, which the bench does not connect")
    return f"{name} {' '.join(nets[port] for port in order)} {cell}"


def driver(tag, signal, source, order):
    """Two inverters in series on the supply v{tag}_{signal}, from the ideal source."""
    supply, inner = f"vdd_{tag}_{signal}", f"{tag}_{signal}_n"
    return [f"v{tag}_{signal} {supply} 0 {{vdd}}",
            instance(f"x{tag}_{signal}1", DRIVER, order, {"A": source, "Y": inner, "VDD": supply, "VSS": "0"}),
            instance(f"x{tag}_{signal}2", DRIVER, order, {"A": inner, "Y": f"{tag}_{signal}", "VDD": supply,
                                                          "VSS": "0"})]


def level(value):
    return "{vdd}" if value else "0"


def saved():
    names = [f"v({tag}_gclk)" for tag, _, _ in GATES]
    names += [f"i(v{tag}_{supply})" for tag, _, _ in GATES for supply in ("cell", "clk")]
    return names + ["i(vref_clk)"]


def deck(schedule=SCHEDULE, root=None):
    order = ports(root)
    points = schedule.gate_points()
    corners = [" ".join(f"{at:.6g} {level(value)}" for at, value in points[k:k + 2]) for k in range(1, len(points), 2)]
    lines = ["icg_glitch: ad_icg_1 beside sg13g2_lgcp_1, GATE toggled while CLK is high",
             "* " + "-" * 78,
             "* icg_glitch.sp    clock gate glitches and energy per cycle",
             "* " + "-" * 78,
             f"* Generated by {GENERATOR} from adroit/glitch.py; edit the generator, not this file.",
             "",
             "* cycle  rising edge  due  GATE toggles from the rising edge"]
    lines += [(f"* {index:5d}  {schedule.rise(index) * 1e9:8.2f} ns  {int(due):3d}  "
               + ", ".join(f"to {new} at {offset * 1e9:+.2f} ns" for offset, new in cycle)).rstrip()
              for index, (cycle, due) in enumerate(zip(schedule.cycles, schedule.due()))]
    lines += [f"* energy {window.name} from {start * 1e9:.2f} ns to {end * 1e9:.2f} ns"
              for window in schedule.windows for start, end in [schedule.span(window)]]
    lines += ["", f".option {OPTIONS}", "",
              "* ideal sources, one for every driver",
              f"vclk clk 0 pulse(0 {{vdd}} {HIGH - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} {HIGH - EDGE:.6g} {PERIOD:.6g})",
              "vgate gate 0 pwl(0 0"]
    lines += [f"+ {corner}" for corner in corners]
    lines[-1] += ")"

    # The reference driver loads nothing, so its supply charge is the drivers' own.
    lines += ["", "* CLK driver into no load"]
    lines += driver("ref", "clk", "clk", order[DRIVER])
    for tag, cell, _ in GATES:
        nets = {"GATE": f"{tag}_gate", "CLK": f"{tag}_clk", "GCLK": f"{tag}_gclk", "VDD": f"vdd_{tag}",
                "VSS": "0"}
        lines += ["", f"* {cell} on its own supplies and drivers", f"v{tag}_cell vdd_{tag} 0 {{vdd}}"]
        lines += driver(tag, "clk", "clk", order[DRIVER]) + driver(tag, "gate", "gate", order[DRIVER])
        lines += [instance(f"x{tag}", cell, order[cell], nets), f"c{tag} {tag}_gclk 0 {LOAD:.6g}"]

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {LONGEST_STEP / 2:.6g} {schedule.stop:.6g} 0 {LONGEST_STEP:.6g}",
              f"wrdata {WAVEFORM} {' '.join(saved())}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_ports(path, root=None, expected=None):
    """Fails unless the run's cells have the port order that the deck was written for, this
    bench's unless another bench gives its own {cell: ports} as expected."""
    path = Path(path)
    for cell, order in (expected or ports(root)).items():
        try:
            found = subckt_ports(path, cell)
        except CharacteriseError as error:
            raise GlitchError(str(error)) from None
        if found != order:
            raise GlitchError(f"{path}: {cell} has ports {' '.join(found)}, the deck was written for "
                              f"{' '.join(order)}")


# ------------------------------------------------------------------------------
# GCLK count
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Excursion:
    begin: float
    end:   float
    peak:  float


def excursions(time, values, level, start, end):
    """Spans between start and end where values lie above level, each with its greatest value."""
    points = [(start, measure.value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < end]
    points.append((end, measure.value_at(time, values, end)))
    found, begin, peak = [], None, None
    if points[0][1] > level:
        begin, peak = start, points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if begin is None and v1 > level:
            begin, peak = t0 + (level - v0) * (t1 - t0) / (v1 - v0), v1
        elif begin is not None and v1 > level:
            peak = max(peak, v1)
        elif begin is not None:
            found.append(Excursion(begin, t0 + (v0 - level) * (t1 - t0) / (v0 - v1), peak))
            begin = None
    if begin is not None:
        found.append(Excursion(begin, end, peak))
    return found


def faults(schedule, time, values, vdd):
    """(cycle, what) for each GCLK excursion past LOW_SHARE where no pulse is due, and each due
    pulse that is missing or stays under HIGH_SHARE.

    An excursion belongs to the cycle in which it begins. The due pulse is the first excursion
    that begins once CLK's source starts to rise."""
    found = excursions(time, values, LOW_SHARE * vdd, 0.0, schedule.stop)
    listed = []
    last = len(schedule.cycles) - 1
    for index, due in enumerate(schedule.due()):
        rise = schedule.rise(index)
        begin, end = rise - HIGH, rise + HIGH
        mine = [e for e in found if begin <= e.begin < end or (index == last and e.begin == end)]
        if due:
            pulse = next((e for e in mine if e.begin >= rise - EDGE / 2), None)
            if pulse is None:
                listed.append((index, "no GCLK pulse where one is due"))
            elif pulse.peak < HIGH_SHARE * vdd:
                listed.append((index, f"due GCLK pulse peaks at {pulse.peak:.4g} V, under {HIGH_SHARE:.0%}"))
            mine = [e for e in mine if e is not pulse]
        listed += [(index, f"GCLK reaches {e.peak:.4g} V at {e.begin * 1e9:.4g} ns where no pulse is due")
                   for e in mine]
    return listed


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def charge(waves, supply, start, end):
    """Charge that a supply gave; ngspice's source current flows in at its plus node."""
    name = f"i({supply})"
    present(waves, [name])
    return -measure.integral(waves["time"], waves[name], start, end)


def energy(waves, vdd, tag, start, end, cycles):
    """Joules per cycle: the cell's and its CLK driver's supply charge, less the unloaded driver's."""
    total = (charge(waves, f"v{tag}_cell", start, end) + charge(waves, f"v{tag}_clk", start, end)
             - charge(waves, "vref_clk", start, end))
    return vdd * total / cycles


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

def figures(waves, vdd, schedule=SCHEDULE):
    """(printed figures, notes on each fault) of one run."""
    present(waves, saved())
    found, notes = {}, []
    for tag, cell, _ in GATES:
        listed = faults(schedule, waves["time"], waves[f"v({tag}_gclk)"], vdd)
        notes += [f"{cell} cycle {index}: {what}" for index, what in listed]
        found["extra_pulses" if tag == "icg" else f"{tag}_extra_pulses"] = len(listed)
    for window in schedule.windows:
        start, end = schedule.span(window)
        share = {tag: energy(waves, vdd, tag, start, end, window.cycles) for tag, _, _ in GATES}
        if not share["kit"] > 0:
            raise GlitchError(f"sg13g2_lgcp_1 takes {share['kit']:.4g} J per cycle {window.name}, no ratio")
        for tag, _, _ in GATES:
            found[f"{tag}_{window.name}_fj"] = share[tag] * 1e15
        found[f"{window.name}_over_kit"] = share["icg"] / share["kit"]
    return found, notes


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise GlitchError(f"{name} is not set; the bench runs under signoff")
    return value


def bench_main(bench, module, description, deck, output, figures, expected=None, argv=None,
               reader=spice.read_waveforms):
    """The command of a bench: write its deck with --deck, or read a run's output file in $SIGNOFF_DIR
    with reader and print its figures."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}", description=description)
    parser.add_argument("--deck", type=Path, help="write the bench's deck here instead")
    args = parser.parse_args(argv)
    try:
        if args.deck:
            args.deck.write_text(deck())
            return 0
        folder = Path(environment("SIGNOFF_DIR"))
        try:
            vdd = float(environment("SIGNOFF_VDD"))
        except ValueError:
            raise GlitchError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
        results = reader(folder / output)
        check_ports(folder / "cells.spice", expected=expected)
        found, notes = figures(results, vdd)
    except CharacteriseError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    return bench_main("icg_glitch", "adroit.glitch", "Counts GCLK faults and energy of an icg_glitch run in $SIGNOFF_DIR.",
                      deck, WAVEFORM, figures, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
