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


def test_datasheet_without_the_peer_library_fails(root, tmp_path, capsys):
    assert datasheet.main(["--out", str(tmp_path), "--peers", str(tmp_path / "absent")]) == 1
    assert "peers_tt_1p20V_25C.lib is missing" in capsys.readouterr().err
