# ------------------------------------------------------------------------------
# powerup.py    flip-flop power-up bench and its first captures
# ------------------------------------------------------------------------------

import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

from adroit.characterise import CharacteriseError, measure, spice
from adroit.characterise.cell import node, subckt_ports
from adroit.characterise.grid import LOADS, SLEWS, STATED_LOAD, STATED_SLEW, ramp, window
from adroit.characterise.constraints import present
from adroit.glitch import check_ports, environment, instance, level

GENERATOR = "python3 -m adroit.powerup --deck"
WAVEFORM  = "power_up.txt"


class PowerUpError(CharacteriseError):
    """A flip-flop table, a run or a waveform from which the bench can give no figure."""


# ------------------------------------------------------------------------------
# Flip-flops
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Flop:
    """A flip-flop's storage nets and their levels against the master's IQM and the slave's IQ (= Q)."""
    cell:           str
    tag:            str
    master:         str
    master_level:   str
    master_inverse: str
    slave:          str
    slave_level:    str
    slave_inverse:  str

    def __post_init__(self):
        if self.master_level not in ("IQM", "!IQM") or self.slave_level not in ("IQ", "!IQ"):
            raise PowerUpError(f"{self.cell}: storage levels {self.master_level} and {self.slave_level} "
                               f"are not IQM or !IQM and IQ or !IQ")

    def levels(self, iqm, iq):
        """{net: 0 or 1} of the four storage nets at the stored values iqm and iq."""
        master = iqm ^ self.master_level.startswith("!")
        slave = iq ^ self.slave_level.startswith("!")
        return {self.master: master, self.master_inverse: 1 - master,
                self.slave: slave, self.slave_inverse: 1 - slave}


# Flip-flops under test, each with its master and slave storage nets, their levels and their
# inverses. ad_dfflb_1 and ad_dffag_1 join the table when they are drawn.
FLOPS = (
    #     cell        tag    master  level   inverse  slave  level   inverse
    Flop("ad_dff_1", "dff", "M",    "IQM",  "MB",    "S",   "!IQ",  "SB"),
)


@dataclass(frozen=True)
class Start:
    """One copy of a flip-flop: its stored values at power-up and its D."""
    flop: Flop
    iqm:  int
    iq:   int
    d:    int

    @property
    def name(self):
        return f"{self.flop.tag}_m{self.iqm}_q{self.iq}_d{self.d}"

    @property
    def title(self):
        return f"{self.flop.cell} from IQM {self.iqm}, IQ {self.iq} with D {self.d}"

    @property
    def q(self):
        return f"v(q_{self.name})"


def starts(flops=FLOPS):
    """Every pair of stored values with each D, for every flip-flop."""
    return [Start(flop, iqm, iq, d) for flop in flops for iqm, iq, d in itertools.product((0, 1), repeat=3)]


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

PERIOD       = 4e-9
HIGH         = PERIOD / 2
EDGE         = ramp(SLEWS[STATED_SLEW])   # whole ramp of the ideal CLK source
LOAD         = LOADS[STATED_LOAD]         # on each Q
RISE         = HIGH                       # CLK's first rising edge, 50% point, after a low phase
NEXT         = RISE + PERIOD - EDGE / 2   # CLK's source starts its second rise
STOP         = RISE + PERIOD

# Q is judged from the end of the characteriser's settling window after CLK's first edge until
# its next rising edge, so a Q that lets go while CLK is low counts too.
SETTLED      = RISE - EDGE / 2 + window(SLEWS[STATED_SLEW], LOAD)
LONGEST_STEP = 50e-12

# Q's band about D's rail, share of the supply
SHARE = 0.10


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def ports(flops=FLOPS):
    """Port order of each flip-flop, from its schematic."""
    return {flop.cell: subckt_ports(f"cells/{flop.cell}.cdl", flop.cell) for flop in flops}


def initial(start):
    """The .ic line of one copy's storage nets.

    The transient runs without uic, so the operating point holds each net at its level and then
    frees it. With uic an extracted net's other pieces would start at 0."""
    levels = start.flop.levels(start.iqm, start.iq)
    return ".ic " + " ".join(f"v(x{start.name}.{node(net)})={level(value)}" for net, value in levels.items())


def deck(flops=FLOPS):
    order = ports(flops)
    every = starts(flops)
    lines = ["power_up: each flip-flop from every pair of master and slave states, Q judged after the first rising edge",
             "* " + "-" * 78,
             "* power_up.sp    flip-flop power-up states and the first capture",
             "* " + "-" * 78,
             f"* Generated by {GENERATOR} from adroit/powerup.py; edit the generator, not this file.",
             "",
             "* copy            cell        IQM  IQ  D   storage nets at power-up"]
    lines += [f"* {start.name:14s}  {start.flop.cell:10s}  {start.iqm:3d}  {start.iq:2d}  {start.d}   "
              + ", ".join(f"{net} {value}" for net, value in start.flop.levels(start.iqm, start.iq).items())
              for start in every]
    lines += [f"* CLK rises first at {RISE * 1e9:.2f} ns; Q is judged from {SETTLED * 1e9:.2f} ns to "
              f"{NEXT * 1e9:.2f} ns", ""]

    lines += [f".option {spice.OPTIONS}", "",
              "* ideal supply and CLK, one D source for every copy",
              "vvdd vdd 0 {vdd}",
              f"vclk clk 0 pulse(0 {{vdd}} {RISE - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} {HIGH - EDGE:.6g} {PERIOD:.6g})"]
    for start in every:
        nets = {"D": f"d_{start.name}", "CLK": "clk", "Q": f"q_{start.name}", "VDD": "vdd", "VSS": "0"}
        lines += ["", f"* {start.title}",
                  f"vd_{start.name} d_{start.name} 0 {level(start.d)}",
                  instance(f"x{start.name}", start.flop.cell, order[start.flop.cell], nets),
                  f"c{start.name} q_{start.name} 0 {LOAD:.6g}",
                  initial(start)]

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {LONGEST_STEP / 2:.6g} {STOP:.6g} 0 {LONGEST_STEP:.6g}",
              f"wrdata {WAVEFORM} {' '.join(start.q for start in every)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Captures
# ------------------------------------------------------------------------------

def farthest(time, values, target, start, end):
    """(time, value) of the point farthest from target between start and end, both included; the
    first wins a tie."""
    points = [(start, measure.value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < end]
    points.append((end, measure.value_at(time, values, end)))
    found = points[0]
    for point in points[1:]:
        if abs(point[1] - target) > abs(found[1] - target):
            found = point
    return found


def judge(time, values, d, vdd, start=SETTLED, end=NEXT):
    """(captured, time, value): whether Q stays within SHARE of D's rail from start to end, and its
    farthest point."""
    target = d * vdd
    at, value = farthest(time, values, target, start, end)
    return abs(value - target) <= SHARE * vdd, at, value


def figures(waves, vdd, flops=FLOPS):
    """(printed figures, one line for each start) of one run."""
    every = starts(flops)
    if not every:
        raise PowerUpError("the bench holds no flip-flop")
    present(waves, [start.q for start in every])
    wrong, lines = 0, []
    for start in every:
        captured, at, value = judge(waves["time"], waves[start.q], start.d, vdd)
        if captured:
            lines.append(f"{start.title}: captured, Q at worst {value:.4g} V at {at * 1e9:.3f} ns")
        else:
            wrong += 1
            lines.append(f"{start.title}: wrong capture, Q at {value:.4g} V at {at * 1e9:.3f} ns, "
                         f"not within {SHARE * vdd:.3g} V of {start.d * vdd:.4g} V")
    return {"wrong_captures": wrong, "starts": len(every)}, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m adroit.powerup",
                                     description="Counts wrong first captures of a power_up run in $SIGNOFF_DIR.")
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
            raise PowerUpError(f"SIGNOFF_VDD {environment('SIGNOFF_VDD')!r} is not a number") from None
        waves = spice.read_waveforms(folder / WAVEFORM)
        check_ports(folder / "cells.spice", expected=ports())
        found, lines = figures(waves, vdd)
    except CharacteriseError as error:
        print(f"power_up: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
