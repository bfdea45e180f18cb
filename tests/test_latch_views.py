# ------------------------------------------------------------------------------
# test_latch_views.py    latch Liberty, Verilog and datasheet figures
# ------------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from adroit import datasheet, liberty, verilog
from adroit.characterise import CharacteriseError, combinational, logic
from adroit.characterise.cell import describe
from adroit.characterise.corners import Corner
from adroit.characterise.grid import CONSTRAINT_SLEWS, STATED_SLEW, Grid
from adroit.characterise.power import PinPower

CORNER = Corner("tt", "tt", 1.2, 25, "made_up_tt.lib")
GRID   = Grid.for_drive(1)
SLEWS  = GRID.slews

# Rows differ from columns and rise from fall, so a swapped index or edge shows.
TABLES = {kind: [[(number + 1) * 0.1e-9 + 0.01e-9 * i + 0.001e-9 * j for j in range(5)] for i in range(5)]
          for number, kind in enumerate(combinational.TABLES)}


def constraint(kind, base, rise_first):
    """A 2 by 2 table pair whose first entries differ by 15 ps, the greater on either edge."""
    low = [[base + 1e-12 * i + 2e-12 * j for j in range(2)] for i in range(2)]
    high = [[value + 15e-12 for value in row] for row in low]
    rise, fall = (high, low) if rise_first else (low, high)
    return liberty.Constraint(kind, "GATE", CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, rise, fall)


def made_up_latch(rise_first):
    through = combinational.ArcResult(logic.Arc("D", "Q", "positive_unate", ()), TABLES)
    opened = combinational.ArcResult(logic.Arc("GATE", "Q", "non_unate", ()),
                                     {kind: [[2 * value for value in row] for row in rows]
                                      for kind, rows in TABLES.items()}, kind="rising_edge")
    energy = [1e-15 * (index + 1) for index in range(5)]
    gate_powers = [PinPower("GATE", "!D&!Q", energy, [2 * value for value in energy], 1.1e-15, 1.0e-15),
                   PinPower("GATE", "D&Q", [3 * value for value in energy], energy, 1.1e-15, 1.0e-15)]
    data_powers = [PinPower("D", "!GATE&!Q", energy, energy, 0.9e-15, 0.9e-15)]
    data = liberty.InputPin("D", 0.9e-15, 0.9e-15, 1.5e-9,
                            constraints=[constraint("setup_falling", 40e-12, rise_first),
                                         constraint("hold_falling", -30e-12, not rise_first)],
                            powers=data_powers)
    gate = liberty.InputPin("GATE", 1.1e-15, 1.0e-15, 1.5e-9, clock=True,
                            pulse=liberty.Pulse(CONSTRAINT_SLEWS, [0.11e-9, 0.33e-9]), powers=gate_powers)
    leakage = {"!D&GATE&!Q": 1e-10, "D&GATE&Q": 2e-10}
    return liberty.Cell("ad_dlhq_1", 16.128, [data, gate], [liberty.OutputPin("Q", "IQ", 150e-15, [through, opened])],
                        leakage, latch={"enable": "GATE", "data_in": "D"})


@pytest.fixture(params=[True, False], ids=["rise_worse", "fall_worse"])
def written(request, tmp_path):
    path = liberty.write(tmp_path / "made_up_tt.lib", CORNER, [made_up_latch(request.param)],
                         {"ad_dlhq_1": GRID}, "test_latch_views.py")
    return path, liberty.read(path)


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def test_latch_group_and_arcs_read_back(written):
    _, library = written
    cell = library.named("cell", "ad_dlhq_1")
    (latch,) = cell.all("latch")
    assert latch.arguments == ["IQ", "IQN"]
    assert (latch.get("enable"), latch.get("data_in")) == ("GATE", "D")
    kinds = [timing.get("timing_type") for timing in cell.named("pin", "Q").all("timing")]
    assert kinds == ["combinational", "rising_edge"]
    assert cell.named("pin", "GATE").get("clock") == "true"


def test_constraint_rows_are_data_slew_and_columns_clock_slew(written):
    _, library = written
    setup = next(timing for timing in library.named("cell", "ad_dlhq_1").named("pin", "D").all("timing")
                 if timing.get("timing_type") == "setup_falling")
    first, second, rows = setup.table("rise_constraint")
    assert first == second == [slew * 1e9 for slew in CONSTRAINT_SLEWS]
    assert rows[1][0] - rows[0][0] == pytest.approx(0.001)
    assert rows[0][1] - rows[0][0] == pytest.approx(0.002)


def test_opensta_reads_the_latch_without_a_warning(written, tmp_path):
    path, _ = written
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Warning" not in done.stdout + done.stderr and "Error" not in done.stdout + done.stderr


# ------------------------------------------------------------------------------
# Verilog and datasheet take the worse data edge
# ------------------------------------------------------------------------------

def test_verilog_limits_are_the_worse_data_edge_in_either_order(written):
    path, library = written
    text = verilog.model("ad_dlhq_1", library, str(path))
    assert "$setuphold(negedge GATE, D, 0.055, -0.015);" in text
    assert "(posedge GATE => (Q +: D)) = " in text
    assert "if (GATE) IQ = D;" in text


def test_datasheet_constraints_are_the_worse_data_edge_in_either_order(written):
    _, library = written
    rows = {label: value for label, _, value in datasheet.figures(library, "ad_dlhq_1")[0]}
    assert rows["setup, D before GATE falling"] == pytest.approx(55)
    assert rows["hold, D after GATE falling"] == pytest.approx(-15)
    assert rows["minimum GATE high pulse"] == pytest.approx(110)


def test_energy_per_enable_cycle_adds_the_pin_charge(written):
    _, library = written
    rows = {label: value for label, _, value in datasheet.figures(library, "ad_dlhq_1")[0]}
    stated = 1e-15 * (STATED_SLEW + 1)
    pin = 1.1e-15 * 1.2 ** 2
    assert rows["energy per GATE cycle, D held at 0"] == pytest.approx((3 * stated + pin) * 1e15)
    assert rows["energy per GATE cycle, D held at 1"] == pytest.approx((4 * stated + pin) * 1e15)


# ------------------------------------------------------------------------------
# Cell view
# ------------------------------------------------------------------------------

DIRECTIONS = {"D": "INPUT", "GATE": "INPUT", "Q": "OUTPUT"}
LATCH      = {"enable": "GATE", "data_in": "D", "output": "Q"}


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "ad_dlhq_1.spice"
    path.write_text(".subckt ad_dlhq_1 D GATE Q VDD VSS\n.ends ad_dlhq_1\n")
    return path


def test_latch_view_of_its_netlist(netlist):
    view = describe("ad_dlhq_1", netlist, DIRECTIONS, {}, 1, 16.1, LATCH, {"X": "!Q"})
    assert view.inputs == ("D", "GATE") and view.outputs == ("Q",) and view.latch == LATCH


def test_latch_whose_pins_differ_from_the_netlist_fails(netlist):
    with pytest.raises(CharacteriseError, match="do not match inputs"):
        describe("ad_dlhq_1", netlist, DIRECTIONS, {}, 1, 16.1, dict(LATCH, enable="G"), {"X": "!Q"})


def test_latch_without_a_storage_net_fails(netlist):
    with pytest.raises(CharacteriseError, match="needs its storage net"):
        describe("ad_dlhq_1", netlist, DIRECTIONS, {}, 1, 16.1, LATCH, None)


def test_storage_given_by_an_input_fails(netlist):
    with pytest.raises(CharacteriseError, match="is given by D"):
        describe("ad_dlhq_1", netlist, DIRECTIONS, {}, 1, 16.1, LATCH, {"X": "!D"})
