# ------------------------------------------------------------------------------
# test_spice.py    ngspice decks, runs and the reading of their outputs
# ------------------------------------------------------------------------------

import resource
from pathlib import Path

import pytest

from adroit.characterise import spice
from adroit.characterise.corners import Corner

TYPICAL = Corner("tt", "tt", 1.2, 25, "lib/adroit_tt_1p20V_25C.lib")
SLOW    = Corner("ss", "ss", 1.08, 125, "lib/adroit_ss_1p08V_125C.lib")

DIVIDER = """* divider of two equal resistors
v1 a 0 1.2
r1 a mid 1k
r2 mid 0 1k
.control
op
let half = v(mid)
print half
quit
.endc
.end
"""


# ------------------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------------------

def test_waveform_table_read_by_vector_name(cases):
    waves = spice.read_waveforms(cases / "waveform_rise_to_80p5pct.txt")
    assert list(waves) == ["time", "v(a)", "v(y)", "i(vvdd)", "i(va)"]
    assert len(waves["time"]) == 13
    assert waves["time"][-1] == pytest.approx(1.2e-9)
    assert waves["v(a)"][0] == 1.2
    assert waves["v(y)"][-1] == pytest.approx(0.966)


@pytest.mark.parametrize("name, message", [
    ("empty",                "holds no waveform"),
    ("header_only",          "holds no waveform"),
    ("no_header",            "the first line must name time"),
    ("missing_column",       r":5: 4 columns where the header names 5"),
    ("not_a_number",         r":5: unreadable number"),
    ("time_not_increasing",  "time does not increase"),
])
def test_garbled_waveform_table_fails(cases, name, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.read_waveforms(cases / f"waveform_{name}.txt")


def test_missing_waveform_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="absent.txt is missing"):
        spice.read_waveforms(tmp_path / "absent.txt")


def test_waveform_table_with_nan_fails(cases):
    with pytest.raises(spice.SimulationError):
        spice.read_waveforms(cases / "waveform_nan.txt")


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

def test_printed_values_read_by_name():
    log = "No. of Data Rows : 1\npower0 = 1.5e-12\nother = 3\n  power1 = 2.0000000000e-11  \n"
    assert spice.read_printed(log, ["power0", "power1"]) == {"power0": 1.5e-12, "power1": 2e-11}


def test_printed_value_missing_fails():
    with pytest.raises(spice.SimulationError, match="ngspice did not print power1"):
        spice.read_printed("power0 = 1.5e-12\n", ["power0", "power1"])


def test_printed_value_printed_twice_fails():
    with pytest.raises(spice.SimulationError, match="power0 was printed twice"):
        spice.read_printed("power0 = 1.5e-12\npower0 = 1.6e-12\n", ["power0"])


def test_printed_value_not_a_number_fails():
    with pytest.raises(spice.SimulationError, match="unreadable value in 'power0 = 1.5e-1x'"):
        spice.read_printed("power0 = 1.5e-1x\n", ["power0"])


def test_printed_nan_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_printed("power0 = nan\n", ["power0"])


# ------------------------------------------------------------------------------
# Deck header
# ------------------------------------------------------------------------------

def test_models_name_the_corner_sections(tmp_path):
    lines = spice.models(SLOW, tmp_path)
    folder = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"
    assert lines[0] == f".lib {folder}/cornerMOSlv.lib mos_ss"
    assert f".lib {folder}/cornerDIO.lib dio_ss" in lines
    assert lines[-1] == f".include {folder}/sg13g2_bondpad.lib"


def test_models_are_files_of_the_installed_kit():
    for line in spice.models(TYPICAL):
        assert Path(line.split()[1]).is_file(), line


def test_header_sets_temperature_and_supply(tmp_path):
    text = spice.header(SLOW, tmp_path)
    assert ".temp 125\n" in text
    assert ".param vdd=1.08\n" in text


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SimulationError, match="PDK_ROOT must name the folder"):
        spice.header(TYPICAL)


def test_kit_without_compiled_models_fails(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(spice.SimulationError, match="no compiled device models"):
        spice.spiceinit(tmp_path)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_run_returns_the_log_of_a_good_deck(tmp_path):
    log = spice.run(DIVIDER, tmp_path / "divider")
    assert spice.read_printed(log, ["half"]) == {"half": pytest.approx(0.6)}
    assert (tmp_path / "divider/deck.log").read_text() == log
    assert "set num_threads=1" in (tmp_path / "divider/.spiceinit").read_text()


def test_run_of_a_deck_naming_a_missing_include_fails(tmp_path):
    deck = "* missing include\n.include absent_models.lib\n" + DIVIDER.split("\n", 1)[1]
    with pytest.raises(spice.SimulationError, match="ngspice exited with 1"):
        spice.run(deck, tmp_path / "missing")
    assert "absent_models.lib" in (tmp_path / "missing/deck.log").read_text()


def test_run_that_logs_an_error_but_exits_0_fails(tmp_path):
    deck = DIVIDER.replace("op\n", "op\nfrobnicate\n")
    with pytest.raises(spice.SimulationError, match="ngspice reported 'no such command'"):
        spice.run(deck, tmp_path / "command")


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="ngspice is not on PATH"):
        spice.run(DIVIDER, tmp_path / "divider")


def test_run_empties_its_folder_first(tmp_path):
    folder = tmp_path / "divider"
    folder.mkdir()
    (folder / "stale.txt").write_text("left from an earlier run\n")
    spice.run(DIVIDER, folder)
    assert not (folder / "stale.txt").exists()


def test_processor_time_of_a_run_equals_the_kernel_account_of_reaped_children(tmp_path):
    # A transient of a few thousand steps, so the run takes a measurable time.
    deck = DIVIDER.replace("op\n", "tran 1p 20n\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, tmp_path / "divider")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    spent = spice.SPENT[(tmp_path / "divider").resolve()]
    assert spent > 0
    assert spent == pytest.approx(children, rel=0.01, abs=2e-3)
