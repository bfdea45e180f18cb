# ------------------------------------------------------------------------------
# test_views_from_liberty.py    Verilog models and datasheets from the committed Liberty
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from adroit import datasheet, liberty, verilog
from adroit.characterise import combinational, logic
from adroit.characterise.corners import Corner
from adroit.characterise.grid import STATED_LOAD, STATED_SLEW, Grid

ROOT    = Path(__file__).parent.parent
TYPICAL = "lib/adroit_tt_1p20V_25C.lib"


@pytest.fixture
def root(monkeypatch):
    """The generators name the committed files relative to the repository root."""
    monkeypatch.chdir(ROOT)
    return ROOT


def stated(timing, kind):
    _, _, rows = timing.table(kind)
    return rows[STATED_SLEW][STATED_LOAD]


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(path.stem for path in (ROOT / "verilog").glob("*.v")))
def test_committed_model_is_rebuilt_unchanged(root, name):
    text = verilog.model(name, liberty.read(TYPICAL), TYPICAL)
    assert text == (root / "verilog" / f"{name}.v").read_text()


def test_specify_delays_are_the_stated_point_of_the_typical_tables(root):
    (timing,) = liberty.read(TYPICAL).named("cell", "ad_inv_1").named("pin", "Y").all("timing")
    rise, fall = stated(timing, "cell_rise"), stated(timing, "cell_fall")
    assert f"{rise:.3f}" != f"{fall:.3f}"
    text = (root / "verilog/ad_inv_1.v").read_text()
    assert f"(A => Y) = ({rise:.3f}, {fall:.3f});" in text


def test_specify_delays_of_a_made_up_library(root, tmp_path):
    # Rows differ from columns and rise from fall, so a swapped index or edge shows.
    grid = Grid.for_drive(1)
    tables = {kind: [[(number + 1) * 0.1e-9 + 0.01e-9 * i + 0.001e-9 * j for j in range(5)] for i in range(5)]
              for number, kind in enumerate(combinational.TABLES)}
    arc = logic.Arc("A", "Y", "negative_unate", (((), "fall"),))
    result = combinational.ArcResult(arc, tables, 3e-15, 3e-15)
    cell = liberty.Cell("ad_inv_1", 4.8384, [liberty.InputPin("A", 3e-15, 3e-15, 1.5e-9)],
                        [liberty.OutputPin("Y", "!A", 150e-15, [result])])
    path = liberty.write(tmp_path / "made_up_tt.lib", Corner("tt", "tt", 1.2, 25, "made_up_tt.lib"),
                         [cell], {"ad_inv_1": grid}, "test_views_from_liberty.py")
    text = verilog.model("ad_inv_1", liberty.read(path), str(path))
    assert "(A => Y) = (0.112, 0.312);" in text
    assert "// delays at input slew 0.06 ns and load 0.012 pF" in text
    assert "assign Y = ~A;" in text


def test_model_from_a_missing_library_fails(root, tmp_path, capsys):
    assert verilog.main(["--lib", str(tmp_path / "absent.lib"), "--out", str(tmp_path)]) == 1
    assert "absent.lib is missing" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

def test_committed_datasheets_are_rebuilt_unchanged(root, tmp_path):
    committed = sorted((root / "doc" / "datasheet").glob("*.md"))
    assert datasheet.main(["--out", str(tmp_path)] + [path.stem for path in committed]) == 0
    for path in committed:
        assert (tmp_path / path.name).read_text() == path.read_text(), path.name


def test_datasheet_delays_are_the_stated_point_of_the_typical_tables(root):
    (timing,) = liberty.read(TYPICAL).named("cell", "ad_inv_1").named("pin", "Y").all("timing")
    text = (root / "doc/datasheet/ad_inv_1.md").read_text()
    for edge, kind in (("rising", "cell_rise"), ("falling", "cell_fall")):
        row = re.search(rf"^\| delay, A to Y {edge} \| ps \| (\S+) \|", text, re.M)
        assert float(row.group(1)) == pytest.approx(stated(timing, kind) * 1e3, rel=1e-3)
    assert stated(timing, "cell_rise") != pytest.approx(stated(timing, "cell_fall"), rel=1e-3)


@pytest.mark.parametrize("name, noted", [("ad_dff_1", True), ("ad_dlhq_1", True), ("ad_icg_1", True),
                                         ("ad_inv_1", False), ("ad_lector_and2_1", False)])
def test_datasheet_names_the_load_of_the_constraint_searches(root, name, noted):
    text = (root / "doc/datasheet" / f"{name}.md").read_text()
    assert ("Setup, hold and pulse widths are measured with 1 fF on the output." in text) == noted


def test_datasheet_without_the_peer_library_fails(root, tmp_path, capsys):
    assert datasheet.main(["--out", str(tmp_path), "--peers", str(tmp_path / "absent")]) == 1
    assert "peers_tt_1p20V_25C.lib is missing" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Leakage by input state
# ------------------------------------------------------------------------------

def leakage_cell(states):
    """A two-input cell's Liberty group holding leakage_power groups of the given (when, value) pairs."""
    groups = "\n".join(f'    leakage_power () {{\n      value : {value};\n      when : "{when}";\n    }}'
                       for when, value in states)
    text = ('library (made_up) {\n  cell (made_up_and2) {\n    area : 1;\n' + groups +
            '\n    pin (A) {\n      direction : "input";\n    }\n    pin (B) {\n      direction : "input";\n    }\n'
            '    pin (X) {\n      direction : "output";\n      function : "(A&B)";\n    }\n  }\n}\n')
    return liberty.parse(text).named("cell", "made_up_and2")


FOUR_STATES = [("!A&!B", 11.0), ("!A&B", 22.0), ("A&!B", 33.0), ("A&B", 44.0)]


def test_leakage_rows_follow_their_own_state():
    rows = datasheet.state_leakage(leakage_cell(FOUR_STATES))
    assert rows == [("leakage, A=0 B=0", "pW", 11.0), ("leakage, A=0 B=1", "pW", 22.0),
                    ("leakage, A=1 B=0", "pW", 33.0), ("leakage, A=1 B=1", "pW", 44.0)]


def test_leakage_rows_of_states_given_in_reverse_keep_their_values():
    rows = datasheet.state_leakage(leakage_cell(list(reversed(FOUR_STATES))))
    assert dict((label, value) for label, _, value in rows) == {
        "leakage, A=0 B=0": 11.0, "leakage, A=0 B=1": 22.0, "leakage, A=1 B=0": 33.0, "leakage, A=1 B=1": 44.0}


@pytest.mark.parametrize("states", [FOUR_STATES[:3], FOUR_STATES[:3] + [("A", 44.0)],
                                    FOUR_STATES[:3] + [("A&C", 44.0)], FOUR_STATES[:3] + [("", 44.0)],
                                    FOUR_STATES[:3] + [("!A&!B", 44.0)], FOUR_STATES + [("A&B", 44.0)]],
                         ids=["a state missing", "an input missing", "an unknown pin", "no condition",
                              "a state twice for a missing one", "a fifth state"])
def test_leakage_rows_of_a_garbled_cell_fail(states):
    with pytest.raises(datasheet.CharacteriseError):
        datasheet.state_leakage(leakage_cell(states))


def test_datasheet_gives_the_leakage_of_each_state_beside_the_kit(root):
    text = (root / "doc/datasheet/ad_inv_1.md").read_text()
    cell = liberty.read(TYPICAL).named("cell", "ad_inv_1")
    values = {power.get("when"): float(power.get("value")) for power in cell.all("leakage_power")}
    assert values["!A"] != pytest.approx(values["A"], rel=0.1)
    for when, label in (("!A", "A=0"), ("A", "A=1")):
        row = re.search(rf"^\| leakage, {label} \| pW \| (\S+) \| \S+ \| (\S+) \|", text, re.M)
        assert row, f"no leakage row for {label}"
        assert float(row.group(1)) == pytest.approx(values[when], rel=1e-3)
