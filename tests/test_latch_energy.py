# ------------------------------------------------------------------------------
# test_latch_energy.py    latch clock energy against a hand estimate
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from test_hand_energy import EPSILON, JUNCTIONS, OVERLAP, swing_capacitance

ROOT      = Path(__file__).parent.parent
NETLIST   = ROOT / "build" / "extracted" / "ad_dlhq_1.spice"
DATASHEET = ROOT / "doc" / "datasheet" / "ad_dlhq_1.md"
VDD       = 1.2

# Clock nets and the way each moves when GATE rises; every other net holds while D is held.
CLOCK = {"GATE": 1, "gn": -1, "g": 1}
DEVICE = re.compile(r"^X\d+ (\S+) (\S+) (\S+) \S+ (sg13_lv_[np]mos) (.*)$", re.M)


def hand_switched_capacitance(text, clock=CLOCK):
    """Capacitance that the supplies charge once per clock cycle, in farads, given how each clock net moves."""
    def weight(one, other):
        """Charge per cycle of a capacitance between two nets, in units of its capacitance times VDD."""
        return abs(clock.get(one, 0) - clock.get(other, 0))

    total = 0.0

    # wiring, twice between nets that move opposite ways
    for left, right, value in re.findall(r"^Cw\d+ (\S+) (\S+) (\S+)", text, re.M):
        total += weight(left, right) * float(value)

    for drain, gate, source, model, rest in DEVICE.findall(text):
        words = dict(re.findall(r"(\w+)=(\S+)", rest))
        width = float(words["w"].rstrip("u")) * 1e-6
        length = float(words["l"].rstrip("u")) * 1e-6
        overlap, oxide = OVERLAP[model]

        # gate over its channel between the overlaps, and over each side's overlap
        if gate in clock:
            total += EPSILON / oxide * width * (length - 2 * overlap)
            for side in (drain, source):
                total += weight(gate, side) * EPSILON * overlap / oxide * width

        # junctions of the sides on a clock net, over the whole swing
        for side, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if side not in clock:
                continue
            scale = {"f": 1e-15, "p": 1e-12}
            square = float(words[area][:-1]) * scale[words[area][-1]]
            around = float(words[perimeter].rstrip("u")) * 1e-6
            lengths = {"bottom": square, "sti": around - width, "gate": width}
            for part, (unit, built_in, grading) in JUNCTIONS[model].items():
                total += swing_capacitance(unit * lengths[part], built_in, grading)
    return total


def datasheet_energy(level):
    text = DATASHEET.read_text()
    row = re.search(rf"^\| energy per GATE cycle, D held at {level} \| fJ \| (\S+) \|", text, re.M)
    assert row, f"{DATASHEET} has no energy per GATE cycle with D held at {level}"
    return float(row.group(1)) * 1e-15


def test_clock_energy_near_switched_capacitance():
    assert NETLIST.is_file(), "run signoff extract first"
    text = NETLIST.read_text()
    gated = [gate for _, gate, _, _, _ in DEVICE.findall(text) if gate in CLOCK]
    assert sorted(gated) == ["GATE", "GATE", "g", "g", "gn", "gn", "gn", "gn"], "the clock devices were not found"
    estimate = hand_switched_capacitance(text) * VDD ** 2
    for level in (0, 1):
        simulated = datasheet_energy(level)

        # The estimate takes the channel at its full oxide capacitance over the whole swing and
        # leaves out short-circuit current, so the band is 30%; a factor of 2 either way falls outside.
        assert simulated == pytest.approx(estimate, rel=0.30, abs=0)
        assert not 0.70 < 2 * simulated / estimate < 1.30
        assert not 0.70 < simulated / (2 * estimate) < 1.30


def test_estimate_by_numbers():
    """The hand figure of ad_dlhq_1 is 9.03 fF."""
    assert hand_switched_capacitance(NETLIST.read_text()) == pytest.approx(9.03e-15, rel=0.02, abs=0)
