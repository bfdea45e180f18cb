# ------------------------------------------------------------------------------
# test_flipflop_views.py    flip-flop Verilog model and datasheet from made-up Liberty
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from adroit import datasheet, liberty, verilog
from adroit.cells import CELLS
from adroit.characterise import CharacteriseError

ROOT = Path(__file__).parent.parent
OWN  = ROOT / "tests" / "cases" / "flipflop_tt.lib"
KIT  = ROOT / "tests" / "cases" / "flipflop_peers_tt.lib"
PEER = "sg13g2_dfrbpq_1"


@pytest.fixture
def root(monkeypatch):
    """The writers read the schematic relative to the repository root."""
    monkeypatch.chdir(ROOT)
    return ROOT


def figures(library, name):
    return {label: value for label, _, value in datasheet.figures(library, name)[0]}


def cut(text, marker):
    """The Liberty text without the group that holds the line marker."""
    lines = text.splitlines(keepends=True)
    (at,) = [number for number, line in enumerate(lines) if line.strip() == marker]

    def indent(line):
        return len(line) - len(line.lstrip())

    start = max(number for number in range(at) if lines[number].rstrip().endswith("{")
                and indent(lines[number]) < indent(lines[at]))
    closing = lines[start][:indent(lines[start])] + "}"
    end = next(number for number in range(at, len(lines)) if lines[number].rstrip() == closing)
    return "".join(lines[:start] + lines[end + 1:])


def broken(tmp_path, change):
    """The made-up library of ad_dff_1 after one change, read back."""
    path = tmp_path / OWN.name
    path.write_text(change(OWN.read_text()))
    return path, liberty.read(path)


def replaced(old, new):
    def change(text):
        assert old in text
        return text.replace(old, new)
    return change


def without(marker):
    return lambda text: cut(text, marker)


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path, name", [(OWN, "ad_dff_1"), (KIT, PEER)])
def test_flip_flop_group_and_pins_read_back(path, name):
    cell = liberty.read(path).named("cell", name)
    assert liberty.flip_flop(cell) == ("CLK", "D")
    assert [pin.arguments[0] for pin in cell.all("pin")] == ["D", "CLK", "Q"]
    assert len(cell.all("leakage_power")) == 8


@pytest.mark.parametrize("path", [OWN, KIT], ids=["own", "kit"])
def test_yosys_reads_the_flip_flop_as_a_rising_edge_register(path, tmp_path):
    assert shutil.which("yosys"), "Yosys is not on PATH"
    written = tmp_path / "read_back.v"
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty {path}; write_verilog -noattr {written}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    text = " ".join(written.read_text().split())
    assert "always @(posedge CLK) IQ <= D;" in text and "assign Q = IQ;" in text
    assert "negedge" not in text


@pytest.mark.parametrize("path", [OWN, KIT], ids=["own", "kit"])
def test_opensta_reads_the_flip_flop_without_a_warning(path, opensta):
    said = opensta(path)
    assert "CELLS 1" in said and "Warning" not in said and "Error" not in said


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------

def test_verilog_model_of_the_flip_flop(root):
    # Setup binds on falling D and hold on rising D, so a writer that reads one edge shows.
    text = verilog.model("ad_dff_1", liberty.read(OWN), str(OWN))
    assert "    always @(posedge CLK)\n        IQ <= D;\n\n    assign Q = IQ;\n" in text
    assert "    specify\n" \
           "        (posedge CLK => (Q +: D)) = (0.262, 0.247);\n" \
           "        $setuphold(posedge CLK, D, 0.093, -0.020);\n" \
           "        $width(posedge CLK, 0.139);\n" \
           "        $width(negedge CLK, 0.164);\n" \
           "    endspecify\n" in text


BENCH = """`timescale 1ns / 1ps
module bench;
    reg CLK = 0, D = 0;
    wire Q;
    ad_dff_1 dut (.D(D), .CLK(CLK), .Q(Q));
    initial begin
        #2     CLK = 1;
        #1     $display("A %b", Q);
        #0.5   D = 1;
        #1     $display("B %b", Q);
        #0.5   CLK = 0;
        #1     $display("C %b", Q);
        #1     D = 0;
        #0.5   D = 1;
        #0.5   $display("D %b", Q);
        #2     CLK = 1;
        #0.255 $display("E %b", Q);
        #0.015 $display("F %b", Q);
        #0.73  D = 0;
        #1     $display("G %b", Q);
        #0.5   CLK = 0;
        #1     $display("H %b", Q);
        #0.5   D = 1;
        #0.5   D = 0;
        #0.5   $display("I %b", Q);
        #1     CLK = 1;
        #0.24  $display("J %b", Q);
        #0.015 $display("K %b", Q);
        $finish;
    end
endmodule
"""


def test_verilog_model_captures_at_the_rising_edge_only(root, tmp_path):
    """D moves while CLK is high (B, G) and low (D, I) and CLK falls with D unlike Q (C, H); Q moves only at
    CLK's rise, 0.262 ns later rising (E, F) and 0.247 ns later falling (J, K).

    Icarus reads $setuphold and $width but does not check them, so every D edge keeps clear of their windows."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    (tmp_path / "model.v").write_text(verilog.model("ad_dff_1", liberty.read(OWN), str(OWN)))
    (tmp_path / "bench.v").write_text(BENCH)
    files = [str(tmp_path / name) for name in ("bench.v", "model.v")]
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench.vvp"), *files],
                   check=True, capture_output=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=60)
    seen = [line for line in done.stdout.splitlines() if line[:1] in "ABCDEFGHIJK" and line[1:2] == " "]
    assert seen == ["A 0", "B 0", "C 0", "D 0", "E 0", "F 1", "G 1", "H 1", "I 1", "J 1", "K 0"]


@pytest.mark.parametrize("change, message", [
    (without("timing_type : min_pulse_width;"), "pin CLK needs a min_pulse_width of its high and low pulse"),
    (without('values ("0.1642, 0.5237");'), "pin CLK needs a min_pulse_width of its low pulse"),
    (without('values ("0.1386, 0.4712");'), "pin CLK needs a min_pulse_width of its high pulse"),
    (without("timing_type : hold_rising;"), "pin D needs a setup and a hold to the same edge"),
    (lambda text: without("timing_type : hold_rising;")(without("timing_type : setup_rising;")(text)),
     "pin D needs a setup and a hold to the same edge"),
    (lambda text: text.replace("setup_rising", "setup_falling").replace("hold_rising", "hold_falling"),
     "pin D needs its setup and hold to CLK rising, not CLK falling"),
    (replaced('clocked_on : "CLK";', 'clocked_on : "!CLK";'), "no model for a flip-flop clocked on !CLK"),
    (replaced('      next_state : "D";\n', ""), "has no next_state"),
], ids=["no_pulse_width", "no_low_pulse", "no_high_pulse", "no_hold", "no_constraint", "falling_constraints",
        "falling_clock", "no_next_state"])
def test_verilog_model_of_a_broken_flip_flop_fails(root, tmp_path, change, message):
    path, library = broken(tmp_path, change)
    with pytest.raises((CharacteriseError, liberty.LibertyError), match=message):
        verilog.model("ad_dff_1", library, str(path))


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

def test_datasheet_figures_are_the_stated_point():
    rows = figures(liberty.read(OWN), "ad_dff_1")
    expected = {"area": 38.7072, "D capacitance": 1.47, "CLK capacitance": 1.41,
                "delay, CLK to Q rising": 262.4, "delay, CLK to Q falling": 247.1,
                "slew, CLK to Q rising": 78.1, "slew, CLK to Q falling": 83.7,
                "internal energy, CLK to Q rise plus fall": 13.42 + 12.88,
                "setup, D before CLK rising": 93.4, "hold, D after CLK rising": -19.7,
                "minimum CLK high pulse": 138.6, "minimum CLK low pulse": 164.2,
                "leakage, mean of input states": 223.162}
    for label, value in expected.items():
        assert rows[label] == pytest.approx(value, rel=1e-6, abs=0), label
    assert list(rows)[-3:] == ["energy per CLK cycle, D held at 0", "energy per CLK cycle, D held at 1",
                               "leakage, mean of input states"]


def test_energy_per_clock_cycle_by_hand():
    # At the 60 ps slew CLK's rise plus fall is 5.48 + 6.01 = 11.49 fJ with D and Q at 0, and
    # 5.71 + 5.86 = 11.57 fJ at 1. CLK's own charge is 1.42 fF x (1.2 V)^2 = 2.0448 fJ.
    own = figures(liberty.read(OWN), "ad_dff_1")
    assert own["energy per CLK cycle, D held at 0"] == pytest.approx(13.5348, rel=1e-6, abs=0)
    assert own["energy per CLK cycle, D held at 1"] == pytest.approx(13.6148, rel=1e-6, abs=0)

    # The kit cell's tables hold the stated point alone: 9.05 + 10.62 and 9.41 + 10.33 fJ,
    # and 2.05 fF x (1.2 V)^2 = 2.952 fJ.
    kit = figures(liberty.read(KIT), PEER)
    assert kit["energy per CLK cycle, D held at 0"] == pytest.approx(22.622, rel=1e-6, abs=0)
    assert kit["energy per CLK cycle, D held at 1"] == pytest.approx(22.692, rel=1e-6, abs=0)


def test_datasheet_of_the_flip_flop_beside_the_kit_cell(root):
    sources = [str(OWN.relative_to(ROOT)), str(KIT.relative_to(ROOT))]
    text = datasheet.sheet("ad_dff_1", {"tt": liberty.read(OWN)}, PEER, liberty.read(KIT), sources)
    assert "| clocked_on | next_state | output function |" in text and "| CLK | D | Q = `IQ` |" in text
    assert f"The cell is {CELLS['ad_dff_1'].SITES} sites wide." in text
    assert "with D and Q held at 0 or at 1, plus CLK's rise capacitance times VDD squared" in text
    assert "| energy per CLK cycle, D held at 0 | fJ | 13.53 | 22.62 | 0.60 |" in text
    assert "| delay, CLK to Q falling | ps | 247.1 | 195.2 | 1.27 |" in text
    assert "| delay, CLK to Q rising | no more than 1.25 times sg13g2_dfrbpq_1 | 1.20 times | yes |" in text
    assert "| delay, CLK to Q falling | no more than 1.25 times sg13g2_dfrbpq_1 | 1.27 times | no, a miss |" in text
    assert "| energy per CLK cycle, D held at 1 | under 70% of sg13g2_dfrbpq_1 | 60% | yes |" in text


@pytest.mark.parametrize("share, value, met", [
    (1.25, 125.0, "yes"), (1.25, 125.01, "no, a miss"), (0.7, 69.99, "yes"), (0.7, 70.0, "no, a miss")])
def test_aim_on_a_share_at_its_limit(share, value, met):
    row = datasheet.aim("a figure", "ps", None, share, value, 100.0, PEER)
    assert row.endswith(f"| {met} |")
    wording = "no more than 1.25 times sg13g2_dfrbpq_1" if share > 1 else "under 70% of sg13g2_dfrbpq_1"
    assert f"| {wording} |" in row


@pytest.mark.parametrize("value, met", [(41.69, "yes"), (41.7, "no, a miss")])
def test_aim_on_a_bound_at_its_limit(value, met):
    assert datasheet.aim("area", "um2", 41.7, None, value, None, PEER) == f"| area | under 41.7 um2 | {value:g} um2 | {met} |"


@pytest.mark.parametrize("change, message", [
    (without("timing_type : min_pulse_width;"), "gives no minimum CLK high pulse and no minimum CLK low pulse"),
    (without('values ("0.1642, 0.5237");'), "gives no minimum CLK low pulse$"),
    (without("timing_type : hold_rising;"), "gives no hold, D after CLK rising$"),
    (lambda text: text.replace("setup_rising", "setup_falling").replace("hold_rising", "hold_falling"),
     "gives no setup, D before CLK rising and no hold, D after CLK rising"),
    (without('when : "D&Q";'), "CLK needs one internal energy when D&Q, not 0"),
    (without('when : "!D&!Q";'), "CLK needs one internal energy when !D&!Q, not 0"),
    (replaced('when : "!D&!Q";', 'when : "D&Q";'), "CLK needs one internal energy when !D&!Q, not 0"),
    (replaced('function : "IQ";', 'function : "IQN";'), "needs one output of function IQ, not 0"),
    (replaced('clocked_on : "CLK";', 'clocked_on : "!CLK";'), "no model for a flip-flop clocked on !CLK"),
    (replaced("    ff (IQ, IQN) {", "    ff (IQ, IQN) {\n    }\n    ff (IQ, IQN) {"), "needs one ff group, not 2"),
], ids=["no_pulse_width", "no_low_pulse", "no_hold", "falling_constraints", "no_energy_at_1", "no_energy_at_0",
        "energy_state_renamed", "no_stored_output", "falling_clock", "two_ff_groups"])
def test_datasheet_of_a_broken_flip_flop_fails(tmp_path, change, message):
    _, library = broken(tmp_path, change)
    with pytest.raises((CharacteriseError, liberty.LibertyError), match=message):
        datasheet.figures(library, "ad_dff_1")
