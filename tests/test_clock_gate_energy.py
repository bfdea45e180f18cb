# ------------------------------------------------------------------------------
# test_clock_gate_energy.py    gated-off clock energy against a hand estimate
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from test_latch_energy import DEVICE, hand_switched_capacitance

ROOT      = Path(__file__).parent.parent
NETLIST   = ROOT / "build" / "extracted" / "ad_icg_1.spice"
DATASHEET = ROOT / "doc" / "datasheet" / "ad_icg_1.md"
VDD       = 1.2

# Clock nets and the way each moves when CLK rises with GATE at 0. The latch's inner nodes and the
# NAND's output hold, since the enable stays 0 and the input stage sees the same GATE each cycle.
CLOCK = {"CLK": 1, "clkn": -1, "clkp": 1}


def datasheet_energy():
    text = DATASHEET.read_text()
    row = re.search(r"^\| energy per CLK cycle, gated off \| fJ \| (\S+) \|", text, re.M)
    assert row, f"{DATASHEET} has no energy per CLK cycle gated off"
    return float(row.group(1)) * 1e-15


def test_gated_off_energy_near_switched_capacitance():
    assert NETLIST.is_file(), "run signoff extract first"
    text = NETLIST.read_text()
    gated = [gate for _, gate, _, _, _ in DEVICE.findall(text) if gate in CLOCK]
    assert sorted(gated) == ["CLK"] * 4 + ["clkn"] * 4 + ["clkp"] * 2, "the clock devices were not found"
    estimate = hand_switched_capacitance(text, CLOCK) * VDD ** 2
    simulated = datasheet_energy()

    # The estimate takes the channel at its full oxide capacitance over the whole swing and leaves
    # out short-circuit current, as the latch's does, so the band is the same 30%; a factor of 2
    # either way falls outside.
    assert simulated == pytest.approx(estimate, rel=0.30, abs=0)
    assert not 0.70 < 2 * simulated / estimate < 1.30
    assert not 0.70 < simulated / (2 * estimate) < 1.30


def test_estimate_by_numbers():
    """The hand figure of ad_icg_1 is 10.28 fF, 3.06 fF of it wiring."""
    assert hand_switched_capacitance(NETLIST.read_text(), CLOCK) == pytest.approx(10.28e-15, rel=0.02, abs=0)
