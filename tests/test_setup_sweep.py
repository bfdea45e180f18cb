# ------------------------------------------------------------------------------
# test_setup_sweep.py    Liberty setup against a 5 ps sweep of the data edge
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from adroit import liberty
from adroit.characterise.grid import CONSTRAINT_SLEWS, LOADS
from test_second_simulation import extracted, kit_ngspice, run_deck

MAIN    = Path(__file__).parent.parent
NETLIST = MAIN / "build" / "extracted" / "ad_dlhq_1.spice"
LIBRARY = MAIN / "lib" / "adroit_tt_1p20V_25C.lib"
DECK    = Path(__file__).parent / "cases" / "latch_setup_sweep.sp"

VDD     = 1.2          # volts, tt corner
TEMP    = 25
SLEW    = CONSTRAINT_SLEWS[0]      # data and enable, 20% to 80%
RAMP    = SLEW / 0.6
CLOSE   = 1.0e-9       # GATE's 50% point
JUDGED  = 2.4e-9       # Q is read here
STOP    = 2.5e-9
STEP    = 5e-12        # the sweep's step
REACH   = 60e-12       # the sweep spans the Liberty value this far either way
EARLY   = 0.5e-9       # a data edge this early gives the settled delay
RESOLUTION = 1e-12     # the bisection's last step is under 1 ps

VALUE   = re.compile(r"^(delay|level)(\d+)\s*=\s*(\S+)", re.M)


def offsets(stated):
    count = round(REACH / STEP)
    first = round(stated / STEP) * STEP - count * STEP
    return [EARLY] + [first + index * STEP for index in range(2 * count + 1)]


def deck(points):
    runs = []
    for index, offset in enumerate(points):
        middle = CLOSE - offset
        runs += [f"alter @vd[pwl] = [ 0 0 {middle - RAMP / 2:.6e} 0 {middle + RAMP / 2:.6e} {VDD} ]",
                 f"tran 1e-12 {STOP:.6e} 0 5e-12",
                 f"meas tran delay{index} trig v(d) val={VDD / 2} rise=1 targ v(q) val={VDD / 2} rise=1",
                 f"meas tran level{index} find v(q) at={JUDGED:.6e}",
                 "destroy all"]
    values = {"models": kit_ngspice() / "models" / "cornerMOSlv.lib", "netlist": NETLIST.resolve(),
              "temp": TEMP, "vdd": VDD, "close": f"{CLOSE - RAMP / 2:.6e}", "close_end": f"{CLOSE + RAMP / 2:.6e}",
              "load": f"{LOADS[0]:.6e}", "runs": "\n".join(runs)}
    return DECK.read_text().format(**values)


def sweep(folder, points):
    """{offset: (delay or None, level)} from one ngspice run."""
    extracted(NETLIST, "ad_dlhq_1")
    log = run_deck(folder, "sweep", deck(points))
    found = {}
    for kind, index, text in VALUE.findall(log):
        found[kind, int(index)] = float(text)
    result = {}
    for index, offset in enumerate(points):
        if ("level", index) not in found:
            pytest.fail(f"no level of Q for the data edge {offset * 1e12:.0f} ps ahead\n{log[-3000:]}")
        result[offset] = (found.get(("delay", index)), found["level", index])
    return result


def boundary(results, settled):
    """The least swept offset at which this and every earlier data edge pass."""
    passing = [offset for offset, (delay, level) in results.items()
               if level >= 0.9 * VDD and delay is not None and delay <= 1.1 * settled]
    ordered = sorted(results)
    for position, offset in enumerate(ordered):
        if all(later in passing for later in ordered[position:]):
            return offset
    pytest.fail("no swept data edge passes")


def test_setup_of_rising_data_agrees_with_a_5_ps_sweep(tmp_path):
    library = liberty.read(LIBRARY)
    setup = next(timing for timing in library.named("cell", "ad_dlhq_1").named("pin", "D").all("timing")
                 if timing.get("timing_type") == "setup_falling")
    data_slews, clock_slews, rows = setup.table("rise_constraint")
    assert data_slews[0] == clock_slews[0] == pytest.approx(SLEW * 1e9)
    stated = rows[0][0] * 1e-9
    points = offsets(stated)
    results = sweep(tmp_path, points)
    settled, level = results[EARLY]
    assert settled is not None and level >= 0.9 * VDD, "the early data edge was not captured"
    found = boundary({offset: value for offset, value in results.items() if offset != EARLY}, settled)

    # The bisection ends on the passing side, so the Liberty value lies in the step below the
    # sweep's first passing point.
    assert found - STEP - RESOLUTION < stated <= found + RESOLUTION, (
        f"Liberty setup {stated * 1e12:.1f} ps, sweep passes from {found * 1e12:.0f} ps")

    # The falling data's setup and twice the rising one fall outside that step, so a swapped
    # edge or a factor of 2 would show.
    for wrong in (setup.table("fall_constraint")[2][0][0] * 1e-9, 2 * stated):
        assert not found - STEP - RESOLUTION < wrong <= found + RESOLUTION
