# ------------------------------------------------------------------------------
# test_flipflop_energy.py    flip-flop clock energy against a separate .meas simulation
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

from adroit.characterise import spice
from adroit.characterise.grid import LOADS, SLEWS, STATED_LOAD, STATED_SLEW, ramp
from test_second_simulation import FAILED, extracted, kit_ngspice, run_deck, tail

MAIN      = Path(__file__).parent.parent
NETLIST   = MAIN / "build" / "extracted" / "ad_dff_1.spice"
DATASHEET = MAIN / "doc" / "datasheet" / "ad_dff_1.md"
DECK      = Path(__file__).parent / "cases" / "dff_clock_energy.sp"

VDD       = 1.2        # volts, tt corner
TEMP      = 25         # degrees C
CYCLES    = 10         # measured cycles of the deck
FIGURES   = ("energy", "vdd_charge", "clk_charge", "clk_rise_charge", "q_level")

# The characteriser takes leakage out and the CLK capacitance at another slew, which the deck
# does not. The same deck on the extracted ad_dlhq_1, GATE as CLK, gave 10.41 and 10.43 fJ
# against its datasheet's 10.4 and 10.42 fJ. At 5% a factor of 2 shows, and so does the CLK
# rise charge left out or counted twice, which is about a sixth of the figure on the schematic.
TOLERANCE = 0.05


# ------------------------------------------------------------------------------
# ngspice run
# ------------------------------------------------------------------------------

def deck(level, netlist=None):
    """The deck with D held at level, on the extracted netlist or the one given."""
    values = {"models": kit_ngspice() / "models" / "cornerMOSlv.lib", "netlist": Path(netlist or NETLIST).resolve(),
              "temp": f"{TEMP}", "vdd": f"{VDD}", "ramp": f"{ramp(SLEWS[STATED_SLEW]):.6g}",
              "data": f"{level * VDD:g}", "load": f"{LOADS[STATED_LOAD]:.6g}"}
    return DECK.read_text().format(**values)


def read(log):
    """The deck's figures; a failed measure, or a missing, repeated or garbled figure, fails."""
    if found := FAILED.search(log):
        pytest.fail(f"ngspice reported '{found.group(1).strip()}'\n{tail(log)}")
    try:
        return spice.read_printed(log, FIGURES)
    except spice.SimulationError as error:
        pytest.fail(f"{error}\n{tail(log)}")


def simulate(folder, level, netlist=None):
    """The deck's figures with D held at level, Q checked to hold D's level."""
    if netlist is None:
        extracted(NETLIST, "ad_dff_1")
    found = read(run_deck(folder, f"dff_clock_energy_d{level}", deck(level, netlist)))
    if not abs(found["q_level"] - level * VDD) <= 0.1 * VDD:
        pytest.fail(f"Q ends at {found['q_level']:.4g} V with D held at {level}")
    return found


def datasheet_energy(level):
    if not DATASHEET.is_file():
        pytest.fail(f"{DATASHEET} is missing; the datasheet of ad_dff_1 is written by make datasheet")
    row = re.search(rf"^\| energy per CLK cycle, D held at {level} \| fJ \| (\S+) \|", DATASHEET.read_text(), re.M)
    assert row, f"{DATASHEET} has no energy per CLK cycle with D held at {level}"
    return float(row.group(1)) * 1e-15


def agrees(level, simulated, stated):
    share = abs(simulated / stated - 1)
    if not share <= TOLERANCE:
        pytest.fail(f"D held at {level}: .meas gives {simulated * 1e15:.4g} fJ per CLK cycle, the datasheet "
                    f"{stated * 1e15:.4g} fJ, {share:.1%} apart, beyond {TOLERANCE:.0%}")


# ------------------------------------------------------------------------------
# Datasheet against .meas
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("level", [0, 1])
def test_energy_per_clk_cycle_agrees_with_the_datasheet(tmp_path, level):
    found = simulate(tmp_path, level)

    # An ideal source returns on CLK's fall the charge it gave on the rise, so over whole cycles
    # the CLK source's charge nets to about zero. The datasheet's figure is CLK's internal rise
    # plus fall energy plus its rise capacitance times VDD squared, the charge that a real driver
    # takes from its own supply to raise the pin. The deck adds that charge, taken over the high
    # phases alone, to VDD's.
    assert abs(found["clk_charge"]) < 0.05 * found["clk_rise_charge"]
    assert found["energy"] == pytest.approx(VDD * (found["vdd_charge"] + found["clk_rise_charge"]) / CYCLES,
                                            rel=1e-3, abs=0)
    stated = datasheet_energy(level)
    agrees(level, found["energy"], stated)

    # the rise charge left out or counted twice would not agree
    for charge in (found["vdd_charge"], found["vdd_charge"] + 2 * found["clk_rise_charge"]):
        with pytest.raises(pytest.fail.Exception, match="beyond"):
            agrees(level, VDD * charge / CYCLES, stated)


# ------------------------------------------------------------------------------
# Checks of this file's own reading
# ------------------------------------------------------------------------------

LOG = """
vdd_charge          =  7.500000e-14
clk_charge          = -1.000000e-17
clk_rise_charge     =  1.470000e-14
q_level             =  1.199000e+00
energy              =  1.076400e-14
"""


def test_agrees_just_inside_and_past_the_limit():
    agrees(0, 1.0499e-15, 1e-15)
    agrees(0, 0.9501e-15, 1e-15)
    with pytest.raises(pytest.fail.Exception, match="5.0% apart"):
        agrees(0, 1.0501e-15, 1e-15)
    with pytest.raises(pytest.fail.Exception, match="5.0% apart"):
        agrees(0, 0.9499e-15, 1e-15)


@pytest.mark.parametrize("wrong", [2.0, 0.5])
def test_tolerance_rejects_a_factor_of_two(wrong):
    with pytest.raises(pytest.fail.Exception, match="beyond 5%"):
        agrees(1, wrong * 1e-15, 1e-15)


def test_tolerance_rejects_the_rise_charge_left_out_or_counted_twice():
    found = read(LOG)
    stated = VDD * (found["vdd_charge"] + found["clk_rise_charge"]) / CYCLES
    for wrong in (found["vdd_charge"], found["vdd_charge"] + 2 * found["clk_rise_charge"]):
        with pytest.raises(pytest.fail.Exception, match="beyond 5%"):
            agrees(0, VDD * wrong / CYCLES, stated)


def test_reads_the_figures():
    assert read(LOG) == {"vdd_charge": 7.5e-14, "clk_charge": -1e-17, "clk_rise_charge": 1.47e-14,
                         "q_level": 1.199, "energy": 1.0764e-14}


def test_failed_measurement_fails():
    log = LOG + " .meas tran rise3 integ i(vclk) from=2.2e-08 to=2.4e-08 failed!\n"
    with pytest.raises(pytest.fail.Exception, match="failed!"):
        read(log)


def test_missing_figure_fails():
    with pytest.raises(pytest.fail.Exception, match="did not print energy"):
        read(LOG.replace("energy  ", "energies"))


def test_repeated_figure_fails():
    with pytest.raises(pytest.fail.Exception, match="vdd_charge was printed twice"):
        read(LOG + LOG)


@pytest.mark.parametrize("text", ["nan", "inf", "1.07.64e-14"])
def test_garbled_figure_fails(text):
    with pytest.raises(pytest.fail.Exception, match="unreadable value"):
        read(LOG.replace("1.076400e-14", text))


def test_missing_datasheet_row_fails(tmp_path, monkeypatch):
    path = tmp_path / "ad_dff_1.md"
    path.write_text("| energy per CLK cycle, D held at 0 | fJ | 5.1 | 4.2 |\n")
    monkeypatch.setattr(sys.modules[__name__], "DATASHEET", path)
    assert datasheet_energy(0) == pytest.approx(5.1e-15, abs=0)
    with pytest.raises(AssertionError, match="no energy per CLK cycle with D held at 1"):
        datasheet_energy(1)


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sys.modules[__name__], "NETLIST", tmp_path / "ad_dff_1.spice")
    with pytest.raises(pytest.fail.Exception, match="ad_dff_1.spice is missing"):
        simulate(tmp_path, 0)
