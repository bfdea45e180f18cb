# ------------------------------------------------------------------------------
# test_flip_flop_liberty.py    flip-flop Liberty written, read back and read by tools
# ------------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from adroit import liberty
from adroit.characterise import combinational, logic
from adroit.characterise.corners import Corner
from adroit.characterise.grid import CONSTRAINT_SLEWS, Grid
from adroit.characterise.power import PinPower

CORNER = Corner("tt", "tt", 1.2, 25, "made_up_tt.lib")
GRID   = Grid.for_drive(1)

# Rows differ from columns and rise from fall, so a swapped index or edge shows.
TABLES = {kind: [[(number + 1) * 0.1e-9 + 0.01e-9 * i + 0.001e-9 * j for j in range(5)] for i in range(5)]
          for number, kind in enumerate(combinational.TABLES)}


def constraint(kind, base):
    rise = [[base + 1e-12 * i + 2e-12 * j for j in range(2)] for i in range(2)]
    fall = [[value + 15e-12 for value in row] for row in rise]
    return liberty.Constraint(kind, "CLK", CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, rise, fall)


def made_up_flip_flop():
    energy = [1e-15 * (index + 1) for index in range(5)]
    captured = combinational.ArcResult(logic.Arc("CLK", "Q", "non_unate", ()), TABLES, kind="rising_edge")
    data = liberty.InputPin("D", 1.0e-15, 1.0e-15, 1.5e-9,
                            constraints=[constraint("setup_rising", 60e-12), constraint("hold_rising", -40e-12)],
                            powers=[PinPower("D", "!CLK", energy, energy, 1.0e-15, 1.0e-15),
                                    PinPower("D", "CLK", energy, energy, 0.9e-15, 0.9e-15)])
    clock = liberty.InputPin("CLK", 1.3e-15, 1.2e-15, 1.5e-9, clock=True,
                             pulse=liberty.Pulse(CONSTRAINT_SLEWS, [0.15e-9, 0.49e-9], [0.16e-9, 0.58e-9]),
                             powers=[PinPower("CLK", "!D&!Q", energy, [2 * value for value in energy], 1.3e-15, 1.2e-15),
                                     PinPower("CLK", "D&Q", energy, [3 * value for value in energy], 1.3e-15, 1.2e-15)])
    leakage = {f"{'' if d else '!'}D&{'' if c else '!'}CLK&{'' if q else '!'}Q": 1e-10 * (1 + 4 * d + 2 * c + q)
               for d in (0, 1) for c in (0, 1) for q in (0, 1)}
    return liberty.Cell("ad_dff_1", 40.32, [data, clock], [liberty.OutputPin("Q", "IQ", 150e-15, [captured])],
                        leakage, flip_flop={"clocked_on": "CLK", "next_state": "D"})


@pytest.fixture
def written(tmp_path):
    path = liberty.write(tmp_path / "made_up_tt.lib", CORNER, [made_up_flip_flop()], {"ad_dff_1": GRID},
                         "test_flip_flop_liberty.py")
    return path, liberty.read(path)


# ------------------------------------------------------------------------------
# Groups read back
# ------------------------------------------------------------------------------

def test_ff_group_ends_the_cell_and_names_clock_and_data(written):
    path, library = written
    cell = library.named("cell", "ad_dff_1")
    (ff,) = cell.all("ff")
    assert ff.arguments == ["IQ", "IQN"]
    assert (ff.get("clocked_on"), ff.get("next_state")) == ("CLK", "D")
    assert cell.groups[-1] is ff
    assert not cell.all("latch") and "clock_gating_integrated_cell" not in cell.attributes
    assert 'ff (IQ, IQN) {\n      clocked_on : "CLK";\n      next_state : "D";\n    }\n  }' in path.read_text()


def test_flip_flop_pins_read_back(written):
    _, library = written
    cell = library.named("cell", "ad_dff_1")
    data, clock, output = (cell.named("pin", name) for name in ("D", "CLK", "Q"))
    assert [timing.get("timing_type") for timing in data.all("timing")] == ["setup_rising", "hold_rising"]
    assert {timing.get("related_pin") for timing in data.all("timing")} == {"CLK"}
    assert [power.get("when") for power in data.all("internal_power")] == ["!CLK", "CLK"]
    assert clock.get("clock") == "true" and "clock" not in data.attributes
    (width,) = clock.all("timing")
    assert (width.get("timing_type"), width.get("related_pin")) == ("min_pulse_width", "CLK")
    assert [group.kind for group in width.groups] == ["rise_constraint", "fall_constraint"]
    assert [group.numbers("values") for group in width.groups] == [[0.15, 0.49], [0.16, 0.58]]
    assert [power.get("when") for power in clock.all("internal_power")] == ["!D&!Q", "D&Q"]
    assert output.get("function") == "IQ"
    (arc,) = output.all("timing")
    assert (arc.get("related_pin"), arc.get("timing_sense"), arc.get("timing_type")) == ("CLK", "non_unate",
                                                                                         "rising_edge")
    (power,) = output.all("internal_power")
    assert power.get("related_pin") == "CLK"
    assert len(cell.all("leakage_power")) == 8


def test_setup_tables_keep_rising_data_as_rise_constraint(written):
    _, library = written
    setup = library.named("cell", "ad_dff_1").named("pin", "D").all("timing")[0]
    _, _, rise = setup.table("rise_constraint")
    _, _, fall = setup.table("fall_constraint")
    assert rise[0][0] == pytest.approx(0.060) and fall[0][0] == pytest.approx(0.075)
    assert rise[0][1] - rise[0][0] == pytest.approx(0.002)


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

def test_opensta_reads_the_flip_flop_without_a_warning(written, opensta):
    path, _ = written
    said = opensta(path)
    assert "CELLS 1" in said and "Warning" not in said and "Error" not in said


def test_yosys_reads_the_flip_flop_as_a_rising_edge_register_without_a_warning(written):
    """Read as a cell library and read for its behaviour, in which the ff group becomes Yosys's own register."""
    path, _ = written
    assert shutil.which("yosys"), "Yosys is not on PATH"
    done = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}; design -reset; read_liberty {path}; dump"],
                          capture_output=True, text=True, timeout=120)
    said = done.stdout + done.stderr
    assert done.returncode == 0, said
    assert "Warning" not in said and "ERROR" not in said
    assert said.count("Imported 1 cell types from liberty file.") == 2 and "cell $_DFF_P_" in said
