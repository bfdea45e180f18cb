# ------------------------------------------------------------------------------
# hold.py    flip-flop hold from either Q against the Liberty
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from adroit import liberty
from adroit.bench import BenchError, close, command, setting
from adroit.characterise import constraints
from adroit.characterise.__main__ import own_view
from adroit.characterise.constraints import CHANGING, FLIP_FLOP_STEPS, flip_flop_stimulus
from adroit.characterise.grid import CONSTRAINT_SLEWS, search_load
from adroit.characterise.stimulus import stored_state
from adroit.tech.template import Template

BENCH = "dff_hold"
CELL  = "ad_dff_1"

# Search kinds by what Q does at the rise, each searched from both D edges
STATES = {"holding": "hold", "changing": CHANGING}


class HoldError(BenchError):
    """A Liberty table or a run from which the bench can give no figure."""


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def liberty_holds(path, cell=CELL, slews=CONSTRAINT_SLEWS):
    """{(D edge, D slew, CLK slew): seconds} of the cell's hold_rising tables."""
    try:
        pins = liberty.read(path).named("cell", cell).all("pin")
        timings = [timing for pin in pins for timing in pin.all("timing")
                   if timing.attributes.get("timing_type") == "hold_rising"]
        if len(timings) != 1:
            raise HoldError(f"{path}: {cell} has {len(timings)} hold_rising groups, not one")
        found = {}
        for edge in ("rise", "fall"):
            data_slews, clock_slews, rows = timings[0].table(f"{edge}_constraint")
            expected = [slew * 1e9 for slew in slews]
            if not (close(data_slews, expected) and close(clock_slews, expected)):
                raise HoldError(f"{path}: {cell} {edge}_constraint is indexed by {data_slews} and {clock_slews} ns, "
                                f"not by the searches' {expected} ns")
            for data_index, data_slew in enumerate(slews):
                for clock_index, clock_slew in enumerate(slews):
                    found[edge, data_slew, clock_slew] = rows[data_index][clock_index] * 1e-9
        return found
    except liberty.LibertyError as error:
        raise HoldError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def run(cell, corner, holds, folder, slews=CONSTRAINT_SLEWS):
    """({search: least passing hold}, {search: whether D at the Liberty's hold passes})."""
    load = search_load(cell.drive)
    least, kept = {}, {}
    for stored, every in constraints.flip_flop_groups(tuple(STATES.values()), slews).items():
        initial = stored_state(cell, stored, corner.vdd)
        place = Path(folder) / f"stored_{stored}"
        settled = constraints.settle(cell, corner, load, every, place, flip_flop_stimulus, initial)
        least |= constraints.bisect(cell, corner, load, every, settled, place, flip_flop_stimulus, initial,
                                    FLIP_FLOP_STEPS)
        trials = [(item, holds[item.edge, item.data_slew, item.clock_slew]) for item in every]
        results = constraints.judge_trials(cell, corner, load, trials, settled, place / "liberty",
                                           flip_flop_stimulus, initial)
        kept |= {item: passed for (item, _), (passed, _, _) in zip(trials, results)}
    return least, kept


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def state_of(item):
    return next(state for state, kind in STATES.items() if kind == item.kind)


def point_name(item):
    return f"{item.edge}_{item.data_slew * 1e12:.0f}ps_{item.clock_slew * 1e12:.0f}ps"


def figures(least, kept, holds):
    """Each least hold and the Liberty's in ps, the greatest excess of each state, and the lost points.

    A point is lost when D's edge at the Liberty's hold, with Q holding or changing, fails the
    characteriser's pass rule."""
    if set(least) != set(kept) or not least:
        raise HoldError("the searches and the trials at the Liberty's holds cover different points")
    found = {}
    for item in sorted(least, key=lambda item: (state_of(item), item.name)):
        found[f"least_{state_of(item)}_{point_name(item)}_ps"] = least[item] * 1e12
    for item in sorted(least, key=lambda item: item.name):
        if item.kind == "hold":
            found[f"liberty_{point_name(item)}_ps"] = holds[item.edge, item.data_slew, item.clock_slew] * 1e12
    for state in STATES:
        excess = [least[item] - holds[item.edge, item.data_slew, item.clock_slew]
                  for item in least if state_of(item) == state]
        if not excess:
            raise HoldError(f"no search with Q {state}")
        found[f"over_liberty_{state}_ps"] = constraints.worst(excess) * 1e12
    found["lost_holds"] = sum(not passed for passed in kept.values())
    return found


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def measured(corner):
    holds = liberty_holds(corner.lib)
    cell = own_view(CELL, setting("SIGNOFF_NETLIST"), Template.load())
    least, kept = run(cell, corner, holds, setting("SIGNOFF_DIR"))
    return figures(least, kept, holds)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m adroit.hold",
                                     description=f"Searches the hold of {CELL} from either Q at the corner that "
                                                 "signoff runs, against the committed Liberty.")
    parser.parse_args(argv)
    return command(BENCH, measured)


if __name__ == "__main__":
    sys.exit(main())
