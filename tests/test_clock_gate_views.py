# ------------------------------------------------------------------------------
# test_clock_gate_views.py    clock gate Liberty, Verilog and datasheet figures
# ------------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from adroit import datasheet, liberty, verilog
from adroit.characterise import CharacteriseError, combinational, logic
from adroit.characterise.corners import Corner
from adroit.characterise.grid import CONSTRAINT_SLEWS, STATED_LOAD, STATED_SLEW, Grid
from adroit.characterise.power import PinPower
from adroit.cells import logic_cells

CORNER = Corner("tt", "tt", 1.2, 25, "made_up_tt.lib")
GRID   = Grid.for_drive(1)
GATE   = {"enable": "GATE", "clock": "CLK", "output": "GCLK"}

# Rows differ from columns and rise from fall, so a swapped index or edge shows.
TABLES = {kind: [[(number + 1) * 0.1e-9 + 0.01e-9 * i + 0.001e-9 * j for j in range(5)] for i in range(5)]
          for number, kind in enumerate(combinational.TABLES)}


def constraint(kind, base, rise_first):
    """A 2 by 2 table pair whose first entries differ by 15 ps, the greater on either edge."""
    low = [[base + 1e-12 * i + 2e-12 * j for j in range(2)] for i in range(2)]
    high = [[value + 15e-12 for value in row] for row in low]
    rise, fall = (high, low) if rise_first else (low, high)
    return liberty.Constraint(kind, "CLK", CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, rise, fall)


def made_up_gate(rise_first):
    energy = [1e-15 * (index + 1) for index in range(5)]
    gated = combinational.ArcResult(logic.Arc("CLK", "GCLK", "positive_unate", ()), TABLES)
    clock = liberty.InputPin("CLK", 2.1e-15, 2.0e-15, 1.5e-9, clock=True,
                             pulse=liberty.Pulse(CONSTRAINT_SLEWS, [0.11e-9, 0.33e-9], [0.13e-9, 0.52e-9]),
                             powers=[PinPower("CLK", "!GATE", energy, [2 * value for value in energy],
                                              2.1e-15, 2.0e-15)])
    enable = liberty.InputPin("GATE", 1.0e-15, 1.0e-15, 1.5e-9,
                              constraints=[constraint("setup_rising", 40e-12, rise_first),
                                           constraint("hold_rising", -30e-12, not rise_first)],
                              powers=[PinPower("GATE", "!CLK", energy, energy, 1.0e-15, 1.0e-15),
                                      PinPower("GATE", "CLK", energy, energy, 0.9e-15, 0.9e-15)])
    leakage = {"!CLK&!GATE&!GCLK": 1e-10, "CLK&GATE&GCLK": 2e-10}
    return liberty.Cell("ad_icg_1", 22.5792, [enable, clock], [liberty.OutputPin("GCLK", "CLK&IQ", 150e-15, [gated])],
                        leakage, clock_gate=GATE)


@pytest.fixture(params=[True, False], ids=["rise_worse", "fall_worse"])
def written(request, tmp_path):
    path = liberty.write(tmp_path / "made_up_tt.lib", CORNER, [made_up_gate(request.param)],
                         {"ad_icg_1": GRID}, "test_clock_gate_views.py")
    return path, liberty.read(path)


def edited(path, old, new):
    """The written library with one piece of text replaced, read back."""
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return liberty.read(path)


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def test_clock_gate_groups_read_back(written):
    _, library = written
    cell = library.named("cell", "ad_icg_1")
    assert cell.get("clock_gating_integrated_cell") == "latch_posedge"
    (table,) = cell.all("statetable")
    assert table.arguments == ["CLK GATE", "IQ"]
    assert [row.split() for row in table.get("table").split(",")] == [
        ["L", "L", ":", "-", ":", "L"], ["L", "H", ":", "-", ":", "H"], ["H", "-", ":", "-", ":", "N"]]
    inner = cell.named("pin", "IQ")
    assert (inner.get("direction"), inner.get("internal_node")) == ("internal", "IQ")
    assert cell.named("pin", "GATE").get("clock_gate_enable_pin") == "true"
    assert cell.named("pin", "CLK").get("clock_gate_clock_pin") == cell.named("pin", "CLK").get("clock") == "true"
    output = cell.named("pin", "GCLK")
    assert output.get("clock_gate_out_pin") == "true" and output.get("state_function") == "CLK&IQ"
    assert "function" not in output.attributes


def test_clock_gate_timing_kinds_read_back(written):
    _, library = written
    cell = library.named("cell", "ad_icg_1")
    kinds = [timing.get("timing_type") for timing in cell.named("pin", "GATE").all("timing")]
    assert kinds == ["setup_rising", "hold_rising"]
    (width,) = cell.named("pin", "CLK").all("timing")
    assert (width.get("timing_type"), width.get("related_pin")) == ("min_pulse_width", "CLK")
    assert [group.kind for group in width.groups] == ["rise_constraint", "fall_constraint"]
    assert [group.numbers("values") for group in width.groups] == [[0.11, 0.33], [0.13, 0.52]]
    (arc,) = cell.named("pin", "GCLK").all("timing")
    assert (arc.get("timing_sense"), arc.get("timing_type")) == ("positive_unate", "combinational")
    assert [power.get("when") for power in cell.named("pin", "GATE").all("internal_power")] == ["!CLK", "CLK"]


def test_latch_pulse_keeps_a_high_width_alone(tmp_path):
    pin = liberty.InputPin("GATE", 1e-15, 1e-15, 1.5e-9, clock=True,
                           pulse=liberty.Pulse(CONSTRAINT_SLEWS, [1e-10, 3e-10]))
    cell = liberty.Cell("ad_inv_1", 4.8, [pin], [])
    text = liberty.write(tmp_path / "made_up_tt.lib", CORNER, [cell], {"ad_inv_1": GRID}, "test").read_text()
    assert "rise_constraint (pulse_template_2)" in text and "fall_constraint" not in text


def test_opensta_reads_the_clock_gate_without_a_warning(written, opensta):
    path, _ = written
    said = opensta(path)
    assert "CELLS 1" in said and "Warning" not in said and "Error" not in said


def test_yosys_reads_the_clock_gate(written):
    path, _ = written
    assert shutil.which("yosys"), "Yosys is not on PATH"
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------

def test_verilog_model_latches_the_enable_while_the_clock_is_low(written):
    path, library = written
    text = verilog.model("ad_icg_1", library, str(path))
    assert "if (!CLK) IQ = GATE;" in text and "assign GCLK = (CLK & IQ);" in text
    rise, fall = TABLES["cell_rise"][STATED_SLEW][STATED_LOAD], TABLES["cell_fall"][STATED_SLEW][STATED_LOAD]
    assert f"(CLK => GCLK) = ({rise * 1e9:.3f}, {fall * 1e9:.3f});" in text


def test_verilog_limits_are_the_worse_gate_edge_in_either_order(written):
    path, library = written
    text = verilog.model("ad_icg_1", library, str(path))
    assert "$setuphold(posedge CLK, GATE, 0.055, -0.015);" in text
    assert "$width(posedge CLK, 0.110);" in text and "$width(negedge CLK, 0.130);" in text


def test_verilog_model_gates_glitch_free_in_simulation(written, tmp_path):
    """GATE moving while CLK is high must not reach GCLK before CLK falls and rises again."""
    path, library = written
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    (tmp_path / "model.v").write_text(verilog.model("ad_icg_1", library, str(path)))
    (tmp_path / "bench.v").write_text("""`timescale 1ns / 1ps
module bench;
    reg CLK = 0, GATE = 0;
    wire GCLK;
    ad_icg_1 dut (.GATE(GATE), .CLK(CLK), .GCLK(GCLK));
    initial begin
        #5 CLK = 1; #1 GATE = 1; #1 $display("A %b", GCLK);
        #3 CLK = 0; #1 $display("B %b", GCLK);
        #4 CLK = 1; #1 $display("C %b", GCLK);
        GATE = 0; #1 $display("D %b", GCLK);
        #3 CLK = 0; #5 CLK = 1; #1 $display("E %b", GCLK);
        $finish;
    end
endmodule
""")
    files = [str(tmp_path / name) for name in ("bench.v", "model.v")]
    subprocess.run(["iverilog", "-o", str(tmp_path / "bench.vvp"), *files],
                   check=True, capture_output=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=60)
    assert [line for line in done.stdout.splitlines() if line[:1] in "ABCDE"] == ["A 0", "B 0", "C 1", "D 1", "E 0"]


@pytest.mark.parametrize("old, new, message", [
    ('"latch_posedge"', '"latch_negedge"', "no model for clock gating style latch_negedge"),
    ("clock_gate_enable_pin : true;", "", "needs one clock, one enable and one out pin"),
    ("timing_type : hold_rising;", "timing_type : hold_falling;", "needs a setup and a hold to the same edge"),
])
def test_verilog_model_of_a_broken_clock_gate_fails(written, old, new, message):
    path, _ = written
    library = edited(path, old, new)
    with pytest.raises((CharacteriseError, liberty.LibertyError), match=message):
        verilog.model("ad_icg_1", library, str(path))


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

def test_datasheet_constraints_are_the_worse_gate_edge_in_either_order(written):
    _, library = written
    rows = {label: value for label, _, value in datasheet.figures(library, "ad_icg_1")[0]}
    assert rows["setup, GATE before CLK rising"] == pytest.approx(55)
    assert rows["hold, GATE after CLK rising"] == pytest.approx(-15)
    assert rows["minimum CLK high pulse"] == pytest.approx(110)
    assert rows["minimum CLK low pulse"] == pytest.approx(130)


def test_energy_per_clock_cycle_adds_the_clock_pin_charge(written):
    _, library = written
    rows = {label: value for label, _, value in datasheet.figures(library, "ad_icg_1")[0]}
    stated = 1e-15 * (STATED_SLEW + 1)
    pin = 2.1e-15 * 1.2 ** 2
    through = TABLES["rise_power"][STATED_SLEW][STATED_LOAD] + TABLES["fall_power"][STATED_SLEW][STATED_LOAD]
    assert rows["energy per CLK cycle, gated off"] == pytest.approx((3 * stated + pin) * 1e15)
    assert rows["energy per CLK cycle, gated on"] == pytest.approx((through + pin) * 1e15)


@pytest.mark.parametrize("old, new, message", [
    ('when : "!GATE";', 'when : "GATE";', "needs one CLK energy with GATE at 0"),
    ("clock_gate_out_pin : true;", "", "needs one clock, one enable and one out pin"),
    ("fall_constraint (pulse_template_2)", "fall_constraint (pulse_template_2) {} fall_constraint (pulse_template_2)",
     "has 2 fall_constraint tables"),
])
def test_datasheet_of_a_broken_clock_gate_fails(written, old, new, message):
    path, _ = written
    library = edited(path, old, new)
    with pytest.raises((CharacteriseError, liberty.LibertyError), match=message):
        datasheet.figures(library, "ad_icg_1")


def test_clock_gates_are_logic_cells():
    assert "ad_icg_1" in logic_cells()
