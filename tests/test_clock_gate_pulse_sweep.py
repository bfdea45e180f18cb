# ------------------------------------------------------------------------------
# test_clock_gate_pulse_sweep.py    Liberty CLK high pulse against a 5 ps sweep
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from adroit import liberty
from adroit.characterise.grid import CONSTRAINT_SLEWS, LOADS
from test_second_simulation import extracted, kit_ngspice, run_deck

MAIN    = Path(__file__).parent.parent
NETLIST = MAIN / "build" / "extracted" / "ad_icg_1.spice"
LIBRARY = MAIN / "lib" / "adroit_tt_1p20V_25C.lib"
DECK    = Path(__file__).parent / "cases" / "icg_high_pulse_sweep.sp"

VDD     = 1.2          # volts, tt corner
TEMP    = 25
SLEW    = CONSTRAINT_SLEWS[0]      # CLK, 20% to 80%
RAMP    = SLEW / 0.6
OPEN    = 0.5e-9       # CLK's rising 50% point
AFTER   = 1.0e-9       # run time after the pulse
STEP    = 5e-12        # the sweep's step
REACH   = 60e-12       # the sweep spans the Liberty value this far either way
WIDE    = 1.0e-9       # a pulse this wide gives the settled delays
RESOLUTION = 1e-12     # the bisection's last step is under 1 ps
WHOLE   = 0.9          # share of VDD that a whole GCLK pulse reaches
PUSH    = 1.1          # a delay may reach this times its settled value

VALUE   = re.compile(r"^(peak|rise|fall|end)(\d+)\s*=\s*(\S+)", re.M)


def clock(width):
    """CLK's points for a high pulse whose 50% points are width apart; under a whole edge a clipped triangle."""
    if width >= RAMP:
        return [(0, 0), (OPEN - RAMP / 2, 0), (OPEN + RAMP / 2, VDD), (OPEN + width - RAMP / 2, VDD),
                (OPEN + width + RAMP / 2, 0)]
    return [(0, 0), (OPEN - RAMP / 2, 0), (OPEN + width / 2, VDD * (0.5 + width / (2 * RAMP))),
            (OPEN + width + RAMP / 2, 0)]


def deck(widths):
    runs = []
    for index, width in enumerate(widths):
        stop = OPEN + width + AFTER
        points = " ".join(f"{time:.6e} {volts:.6g}" for time, volts in clock(width))
        runs += [f"alter @vclk[pwl] = [ {points} ]",
                 f"tran 1e-12 {stop:.6e} 0 5e-12",
                 f"meas tran peak{index} max v(gclk) from={OPEN - RAMP:.6e} to={stop:.6e}",
                 f"meas tran rise{index} trig v(clk) val={VDD / 2} rise=1 targ v(gclk) val={VDD / 2} rise=1",
                 f"meas tran fall{index} trig v(clk) val={VDD / 2} fall=1 targ v(gclk) val={VDD / 2} fall=1",
                 f"meas tran end{index} find v(gclk) at={stop - STEP:.6e}",
                 "destroy all"]
    values = {"models": kit_ngspice() / "models" / "cornerMOSlv.lib", "netlist": NETLIST.resolve(),
              "temp": TEMP, "vdd": VDD, "load": f"{LOADS[0]:.6e}", "runs": "\n".join(runs)}
    return DECK.read_text().format(**values)


def sweep(folder, widths):
    """{width: (peak, rise delay or None, fall delay or None, end level)} from one ngspice run."""
    extracted(NETLIST, "ad_icg_1")
    log = run_deck(folder, "sweep", deck(widths))
    found = {(kind, int(index)): float(text) for kind, index, text in VALUE.findall(log)}
    result = {}
    for index, width in enumerate(widths):
        if ("peak", index) not in found or ("end", index) not in found:
            pytest.fail(f"no peak or end level of GCLK for a pulse of {width * 1e12:.0f} ps\n{log[-3000:]}")
        result[width] = (found["peak", index], found.get(("rise", index)), found.get(("fall", index)),
                         found["end", index])
    return result


def whole(result, settled):
    """A pulse that reaches WHOLE of VDD with both delays within PUSH of the settled ones and ends low."""
    peak, rise, fall, end = result
    return (peak >= WHOLE * VDD and end <= (1 - WHOLE) * VDD and rise is not None and fall is not None
            and rise <= PUSH * settled[1] and fall <= PUSH * settled[2])


def test_high_pulse_width_agrees_with_a_5_ps_sweep(tmp_path):
    (width,) = liberty.read(LIBRARY).named("cell", "ad_icg_1").named("pin", "CLK").all("timing")
    assert width.get("timing_type") == "min_pulse_width"
    tables = {group.kind: group for group in width.groups}
    assert tables["rise_constraint"].numbers("index_1")[0] == pytest.approx(SLEW * 1e9)
    stated = tables["rise_constraint"].numbers("values")[0] * 1e-9
    count = round(REACH / STEP)
    first = round(stated / STEP) * STEP - count * STEP
    widths = [WIDE] + [first + index * STEP for index in range(2 * count + 1)]
    results = sweep(tmp_path, widths)
    settled = results[WIDE]
    assert settled[0] >= WHOLE * VDD and settled[1] and settled[2], "the wide pulse did not pass GCLK"
    ordered = [width for width in widths if width != WIDE]
    found = next((width for position, width in enumerate(ordered)
                  if all(whole(results[later], settled) for later in ordered[position:])), None)
    assert found is not None, "no swept width passes"

    # The bisection ends on the passing side, so the Liberty value lies in the step below the
    # sweep's first passing width.
    assert found - STEP - RESOLUTION < stated <= found + RESOLUTION, (
        f"Liberty high pulse {stated * 1e12:.1f} ps, sweep passes from {found * 1e12:.0f} ps")

    # Twice the value, half of it and the low pulse's value fall outside that step, so a factor of 2
    # or a swapped high and low would show.
    low = tables["fall_constraint"].numbers("values")[0] * 1e-9
    for wrong in (2 * stated, stated / 2, low):
        assert not found - STEP - RESOLUTION < wrong <= found + RESOLUTION
