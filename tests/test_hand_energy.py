# ------------------------------------------------------------------------------
# test_hand_energy.py    internal energy against switched capacitance by hand
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from adroit import liberty

ROOT      = Path(__file__).parent.parent
NETLIST   = ROOT / "build" / "extracted" / "ad_inv_1.spice"
TYPICAL   = ROOT / "lib" / "adroit_tt_1p20V_25C.lib"
VDD       = 1.2
EPSILON   = 3.9 * 8.854e-12        # oxide permittivity, F/m

# Junction and overlap parameters of sg13g2_moslv_parm.lib at tt, where every corner factor is 1.
# Bottom, STI-edge and gate-edge junctions: (zero-bias capacitance, built-in voltage, grading).
JUNCTIONS = {
    "sg13_lv_nmos": {"bottom": (9.7636e-4, 0.70829, 0.31309), "sti": (2.5279e-11, 0.79368, 0.27362),
                     "gate": (3e-11, 2.0, 0.5424)},
    "sg13_lv_pmos": {"bottom": (8.6306e-4, 0.7686, 0.3618), "sti": (3.1915e-11, 1.7036, 0.2548),
                     "gate": (2.7474e-11, 1.399, 0.6475)},
}

# Overlap length less the extracted layout's correction (pre_layout=0), and overlap oxide.
OVERLAP = {"sg13_lv_nmos": (2.9423e-8 - 9e-9, 2.2404e-9), "sg13_lv_pmos": (2.5254e-8 - 8.85e-9, 1.9704e-9)}


def swing_capacitance(zero_bias, built_in, grading, volts=VDD):
    """Charge over a reverse bias of 0 to volts, divided by volts."""
    return zero_bias * built_in / ((1 - grading) * volts) * ((1 + volts / built_in) ** (1 - grading) - 1)


def hand_switched_capacitance(text):
    """Capacitance that VDD charges once per output cycle, in farads."""
    total = 0.0

    # wiring from Y to a rail counts once
    for left, right, value in re.findall(r"^Cw\d+ (\S+) (\S+) (\S+)", text, re.M):
        nets = {left, right}
        if "Y" in nets and nets & {"VDD", "VSS"}:
            total += float(value)
        elif nets == {"A", "Y"}:
            total += 2 * float(value)

    # drain junctions over the swing, Y sides of both devices
    for device in re.finditer(r"^X\d+ Y A \S+ \S+ (\S+) (.*)$", text, re.M):
        model, words = device.group(1), dict(re.findall(r"(\w+)=(\S+)", device.group(2)))
        value = {key: float(words[key].rstrip("pu")) for key in ("ad", "pd", "w")}
        area, perimeter, width = value["ad"] * 1e-12, value["pd"] * 1e-6, value["w"] * 1e-6
        lengths = {"bottom": area, "sti": perimeter - width, "gate": width}
        for part, (unit, built_in, grading) in JUNCTIONS[model].items():
            total += swing_capacitance(unit * lengths[part], built_in, grading)

        # gate to drain overlap sees A and Y move opposite ways
        length, oxide = OVERLAP[model]
        total += 2 * EPSILON * length / oxide * width
    return total


def test_internal_energy_near_switched_capacitance():
    assert NETLIST.is_file(), "run signoff extract first"
    text = NETLIST.read_text()
    assert len(re.findall(r"^X\d+ Y A", text, re.M)) == 2, "the inverter's two devices were not found"
    estimate = hand_switched_capacitance(text) * VDD ** 2

    # first table point, 20 ps and 1 fF, where short-circuit energy is least
    pin = liberty.read(TYPICAL).named("cell", "ad_inv_1").named("pin", "Y")
    power = pin.all("internal_power")[0]
    simulated = (power.table("rise_power")[2][0][0] + power.table("fall_power")[2][0][0]) * 1e-12

    # The estimate leaves out the outer fringe capacitance and the overlap's depletion, which move
    # it in opposite directions, so the band is 25%; a factor of 2 either way falls outside.
    assert simulated == pytest.approx(estimate, rel=0.25, abs=0)
    assert not 0.75 < 2 * simulated / estimate < 1.25
    assert not 0.75 < simulated / (2 * estimate) < 1.25


def test_estimate_by_numbers():
    """The hand figure of ad_inv_1 is 2.53 fF."""
    text = NETLIST.read_text()
    assert hand_switched_capacitance(text) == pytest.approx(2.53e-15, rel=0.02, abs=0)
