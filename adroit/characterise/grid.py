# ------------------------------------------------------------------------------
# grid.py    table indices, stated points and run windows
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from adroit.characterise import CharacteriseError
from adroit.thresholds import SLEW_HIGH, SLEW_LOW

# Input slews (20% to 80%) and loads of a drive-1 cell; a cell of drive N takes N times the loads.
SLEWS = (0.02e-9, 0.06e-9, 0.15e-9, 0.5e-9, 1.5e-9)
LOADS = (1e-15, 4e-15, 12e-15, 40e-15, 150e-15)

# The datasheet and the Verilog delays read the tables here, near a fanout of four.
STATED_SLEW = 1
STATED_LOAD = 2

# Setup, hold and pulse width tables span the stated slew to the slowest, so the stated point is a
# table entry.
CONSTRAINT_SLEWS = (SLEWS[STATED_SLEW], SLEWS[-1])

LEAD        = 0.2e-9       # quiet time before the first edge
SETTLE      = 1e-9         # least time after an edge's ramp ends
PER_FARAD   = 5e4          # seconds of settling per farad of load at drive 1, 50 ns per pF

# The inner nodes of ad_lector_and2_1 float in each held state and drift for microseconds after an
# edge, drawing supply current all the while. A combinational edge's energy is taken over this window
# from its start. The lector_settled bench checks at each corner that a window ten times as long
# changes that cell's rise plus fall energy by under 1%.
ENERGY_WINDOW = 10e-6


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple

    @classmethod
    def for_drive(cls, drive):
        if drive not in (1, 2, 4, 8):
            raise CharacteriseError(f"no table grid for drive {drive}")
        return cls(SLEWS, tuple(load * drive for load in LOADS))

    def points(self):
        return [(i, j) for i in range(len(self.slews)) for j in range(len(self.loads))]

    @property
    def stated(self):
        return STATED_SLEW, STATED_LOAD


def search_load(drive):
    """Load on the output of every setup, hold and pulse width search, the full grid's first."""
    return Grid.for_drive(drive).loads[0]


def ramp(slew):
    """A straight ramp's whole duration for a 20% to 80% slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def window(slew, load, drive=1):
    """Time from an edge's start that the output is given to settle."""
    return 3 * ramp(slew) + SETTLE + PER_FARAD * load / drive
