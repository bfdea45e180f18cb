# ------------------------------------------------------------------------------
# test_bench.py    settings and output of a command bench
# ------------------------------------------------------------------------------

import pytest

from adroit import bench
from adroit.characterise import CharacteriseError, spice

LIMITS = "signoff/adroit.limits.toml"


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

def test_corner_takes_signoffs_header(settings):
    corner = bench.bench_corner(LIMITS)
    assert (corner.name, corner.vdd, corner.lib) == ("tt", 1.2, "lib/adroit_tt_1p20V_25C.lib")
    assert corner.header.endswith("header.spice")
    assert spice.header(corner).startswith(f".include {corner.header}")


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_CORNER", None, "SIGNOFF_CORNER is not set"),
    ("SIGNOFF_CORNER", "made_up_corner", "unknown corner made_up_corner"),
    ("SIGNOFF_VDD", "1.2000025", "SIGNOFF_VDD is 1.2"),
    ("SIGNOFF_VDD", "1.2 V", "is not a number"),
    ("SIGNOFF_TEMP", "125", "SIGNOFF_TEMP is 125"),
    ("SIGNOFF_HEADER", "/made/up/header.spice", "is missing"),
])
def test_wrong_setting_fails(settings, name, value, message):
    if value is None:
        settings.delenv(name)
    else:
        settings.setenv(name, value)
    with pytest.raises(CharacteriseError, match=message):
        bench.bench_corner(LIMITS)


def test_supply_within_a_millionth_passes(settings):
    settings.setenv("SIGNOFF_VDD", "1.2000005")
    assert bench.bench_corner(LIMITS).name == "tt"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_prints_counts_whole_and_figures_to_six_digits(settings, capsys):
    assert bench.command("made_up_bench", lambda corner: {"misses": 3, "delay_ps": 1234.5678}) == 0
    assert capsys.readouterr().out.splitlines() == ["misses = 3", "delay_ps = 1234.57"]


def test_command_hands_the_figures_signoffs_corner(settings, capsys):
    assert bench.command("made_up_bench", lambda corner: {"vdd": corner.vdd}) == 0
    assert capsys.readouterr().out == "vdd = 1.2\n"


def test_command_fails_when_the_figures_fail(settings, capsys):
    def figures(corner):
        raise CharacteriseError("made-up run that gives no figure")
    assert bench.command("made_up_bench", figures) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "made_up_bench: made-up run that gives no figure" in captured.err


def test_command_without_signoffs_corner_fails(settings, capsys):
    settings.delenv("SIGNOFF_CORNER")
    assert bench.command("made_up_bench", lambda corner: {"vdd": corner.vdd}) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err
