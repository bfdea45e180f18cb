# ------------------------------------------------------------------------------
# test_liberty.py    Liberty libraries written and read back, and the corners
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from adroit import liberty
from adroit.characterise import CharacteriseError, combinational, corners, logic
from adroit.characterise.grid import Grid

ROOT    = Path(__file__).parent.parent
LIMITS  = ROOT / "signoff" / "adroit.limits.toml"
CORNER  = corners.Corner("tt", "tt", 1.2, 25, "build/lib/made_up_tt.lib")
GRID    = Grid((0.02e-9, 0.15e-9), (1e-15, 4e-15, 12e-15))
PRINTED = 1e-5         # relative error of six significant digits, with a margin

# Each table holds distinct made-up values, rows by slew and columns by load.
TABLES = {kind: [[(number + 1) * (1.23456789e-11 + 1e-12 * i + 1e-13 * j) for j in range(3)]
                 for i in range(2)]
          for number, kind in enumerate(combinational.TABLES)}
TABLES["rise_power"] = [[value * 1e-4 for value in row] for row in TABLES["rise_power"]]
TABLES["fall_power"] = [[-value * 1e-5 for value in row] for row in TABLES["fall_power"]]


def made_up_cell():
    arc = logic.Arc("A", "Y", "positive_unate", (((("B", 1),), "rise"),))
    result = combinational.ArcResult(arc, TABLES, 1.2345678e-15, 1.3456789e-15)
    output = liberty.OutputPin("Y", "(A&B)", 48e-15, [result])
    inputs = [liberty.InputPin("A", 1.2345678e-15, 1.3456789e-15, 1.5e-9),
              liberty.InputPin("B", 2e-15, 2.2e-15, 1.5e-9)]
    leakage = {"!A&!B": 1.1e-12, "!A&B": 2.2e-12, "A&!B": 3.3e-12, "A&B": 4.4e-12}
    return liberty.Cell("made_up_and", 5.44, inputs, [output], leakage)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path = tmp_path_factory.mktemp("liberty") / "made_up_tt.lib"
    fill = liberty.Cell("made_up_fill", 0.9072, physical="filler")
    liberty.write(path, CORNER, [made_up_cell(), fill], {"made_up_and": GRID}, "test_liberty.py")
    return liberty.parse(path.read_text())


# ------------------------------------------------------------------------------
# Written and read back
# ------------------------------------------------------------------------------

def test_library_header(library):
    assert library.arguments == ["made_up_tt"]
    assert float(library.get("nom_voltage")) == 1.2
    assert float(library.get("nom_temperature")) == 25
    assert library.get("time_unit") == "1ns"
    assert library.get("capacitive_load_unit") == ["1", "pf"]
    for edge in ("rise", "fall"):
        assert float(library.get(f"input_threshold_pct_{edge}")) == 50
        assert float(library.get(f"slew_lower_threshold_pct_{edge}")) == 20
        assert float(library.get(f"slew_upper_threshold_pct_{edge}")) == 80


def test_cell_figures_read_back(library):
    cell = library.named("cell", "made_up_and")
    assert float(cell.get("area")) == pytest.approx(5.44, rel=PRINTED)
    assert float(cell.get("cell_leakage_power")) == pytest.approx(2.75, rel=PRINTED)
    leakage = {group.get("when"): float(group.get("value")) for group in cell.all("leakage_power")}
    assert leakage == pytest.approx({"!A&!B": 1.1, "!A&B": 2.2, "A&!B": 3.3, "A&B": 4.4}, rel=PRINTED)
    pin = cell.named("pin", "A")
    assert pin.get("direction") == "input"
    assert float(pin.get("rise_capacitance")) == pytest.approx(1.2345678e-3, rel=PRINTED)
    assert float(pin.get("fall_capacitance")) == pytest.approx(1.3456789e-3, rel=PRINTED)
    assert float(pin.get("capacitance")) == pytest.approx((1.2345678e-3 + 1.3456789e-3) / 2, rel=PRINTED)
    assert float(pin.get("max_transition")) == pytest.approx(1.5, rel=PRINTED)


def test_timing_tables_read_back(library):
    pin = library.named("cell", "made_up_and").named("pin", "Y")
    assert pin.get("function") == "(A&B)"
    assert float(pin.get("max_capacitance")) == pytest.approx(0.048, rel=PRINTED)
    (timing,) = pin.all("timing")
    assert timing.get("related_pin") == "A"
    assert timing.get("timing_sense") == "positive_unate"
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        slews, loads, rows = timing.table(kind)
        assert slews == pytest.approx([0.02, 0.15], rel=PRINTED)
        assert loads == pytest.approx([0.001, 0.004, 0.012], rel=PRINTED)
        for row, written in zip(rows, TABLES[kind]):
            assert row == pytest.approx([value / 1e-9 for value in written], rel=PRINTED)


def test_energy_tables_read_back(library):
    (power,) = library.named("cell", "made_up_and").named("pin", "Y").all("internal_power")
    assert power.get("related_pin") == "A"
    for kind in ("rise_power", "fall_power"):
        _, _, rows = power.table(kind)
        for row, written in zip(rows, TABLES[kind]):
            assert row == pytest.approx([value / 1e-12 for value in written], rel=PRINTED)


def test_physical_cell_has_no_pins_or_tables(library):
    cell = library.named("cell", "made_up_fill")
    assert cell.get("is_filler_cell") == "true"
    assert cell.get("dont_use") == "true"
    assert cell.groups == []


def test_logic_cell_without_a_grid_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="made_up_and has no table grid"):
        liberty.write(tmp_path / "made_up.lib", CORNER, [made_up_cell()], {}, "test_liberty.py")


# ------------------------------------------------------------------------------
# Place in the package
# ------------------------------------------------------------------------------

def test_liberty_imports_nothing_of_the_characteriser():
    """The Liberty writer and reader lie below the characteriser, which imports them."""
    script = "import sys, adroit.liberty; print(*sorted(name for name in sys.modules if name.startswith('adroit')))"
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    loaded = done.stdout.split()
    assert "adroit.liberty" in loaded and "adroit.thresholds" in loaded
    assert [name for name in loaded if name.startswith("adroit.characterise")] == []


def test_liberty_error_is_no_characterisation_error():
    assert not issubclass(liberty.LibertyError, CharacteriseError)


# ------------------------------------------------------------------------------
# Garbled text
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("",                                          "an empty Liberty file"),
    ("/* only a comment */\n",                    "an empty Liberty file"),
    ("library (x) {\n  cell (a) {\n    area : 1;\n  }\n", "expected '}', found 'the end'"),
    ("library (x) {\n}\ndate : today;\n",         "one library group and nothing else"),
    ("library (x) {\n}\nlibrary (y) {\n}\n",      "one library group and nothing else"),
    ("cell (a) {\n}\n",                           "one library group and nothing else"),
    ('library (x) {\n  date : "today;\n}\n',      "can't read Liberty from"),
    ("library (x) {\n  area : 1\n}\n",            r"expected ';', found '\}'"),
    ("library (x) {\n  area :",                   "ends inside a statement"),
    ("library (x) {\n  area",                     "area ends the file"),
])
def test_garbled_text_fails(text, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.parse(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="absent.lib is missing"):
        liberty.read(tmp_path / "absent.lib")


def test_empty_file_fails_with_its_name(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("")
    with pytest.raises(liberty.LibertyError, match="empty.lib: an empty Liberty file"):
        liberty.read(path)


def timing(values):
    text = ("library (x) {\n  cell (a) {\n    cell_rise (t) {\n"
            '      index_1 ("0.02, 0.15");\n      index_2 ("0.001, 0.004, 0.012");\n'
            f"      values ( {values} );\n    }}\n  }}\n}}\n")
    return liberty.parse(text).named("cell", "a")


def test_table_matching_its_indices_reads():
    assert timing('"1, 2, 3", "4, 5, 6"').table("cell_rise")[2] == [[1, 2, 3], [4, 5, 6]]


@pytest.mark.parametrize("values", ['"1, 2, 3"', '"1, 2, 3", "4, 5, 6", "7, 8, 9"',
                                    '"1, 2", "4, 5"', '"1, 2, 3", "4, 5, 6, 7"'])
def test_table_not_matching_its_indices_fails(values):
    with pytest.raises(liberty.LibertyError, match="cell_rise table is not 2 by 3"):
        timing(values).table("cell_rise")


def test_missing_table_fails():
    with pytest.raises(liberty.LibertyError, match="has 0 cell_fall tables"):
        timing('"1, 2, 3", "4, 5, 6"').table("cell_fall")


def test_table_value_not_a_number_fails():
    with pytest.raises(liberty.LibertyError):
        timing('"1, 2, 3", "4, x, 6"').table("cell_rise")


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def test_corners_of_the_limits_file():
    found = corners.load(LIMITS)
    assert [corner.name for corner in found] == ["tt", "ss"]
    assert found[1] == corners.Corner("ss", "ss", 1.08, 125, "lib/adroit_ss_1p08V_125C.lib")
    assert found[0].library == "adroit_tt_1p20V_25C"


def test_corners_picked_in_the_order_asked():
    assert [corner.name for corner in corners.pick(corners.load(LIMITS), ["ss", "tt"])] == ["ss", "tt"]


def test_unknown_corner_fails():
    with pytest.raises(CharacteriseError, match="unknown corner ff; the limits file has tt, ss"):
        corners.pick(corners.load(LIMITS), ["tt", "ff"])


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="limits file .*absent.toml is missing"):
        corners.load(tmp_path / "absent.toml")


def test_garbled_limits_file_fails(cases):
    with pytest.raises(CharacteriseError, match="limits_garbled.toml: "):
        corners.load(cases / "limits_garbled.toml")


def test_limits_file_without_a_corner_fails(cases):
    with pytest.raises(CharacteriseError, match="limits_no_corner.toml names no corner"):
        corners.load(cases / "limits_no_corner.toml")
