# ------------------------------------------------------------------------------
# test_icg_glitch.py    GCLK count, energy and deck of the icg_glitch bench
# ------------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from adroit import glitch
from adroit.characterise import CharacteriseError, measure, spice
from adroit.glitch import EARLY, LATE, SET_UP, Schedule, Window

VDD = 1.2

# Three cycles, gated off, on and off again: rising edges at 2, 6 and 10 ns, the end at 12 ns
TINY = Schedule(((), ((-SET_UP, 1),), ((-SET_UP, 0),))).check()


@pytest.fixture
def count(cases):
    """Faults that the case waveform shows under the three-cycle schedule."""
    def read(name):
        waves = spice.read_waveforms(cases / f"glitch_{name}.txt")
        return glitch.faults(TINY, waves["time"], waves["v(icg_gclk)"], VDD)
    return read


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    """The post script on a run folder holding the given waveform; its exit code and output."""
    def post(waveform):
        shutil.copy(waveform, tmp_path / glitch.WAVEFORM)
        (tmp_path / "cells.spice").write_text(cells())
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
        code = glitch.main([])
        found = capsys.readouterr()
        return code, found.out, found.err
    return post


def cells(order=None):
    """A run's cells.spice with the port order of the schematics, or the one given."""
    ports = dict(glitch.ports(), **(order or {}))
    return "".join(f".subckt {cell} {' '.join(names)}\n.ends\n" for cell, names in ports.items())


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def test_due_cycles_follow_the_gate_level_set_up_before_each_rising_edge():
    due = [int(found) for found in glitch.SCHEDULE.due()]
    assert due == [0] * 6 + [1] * 6 + [1, 0, 1, 0, 1, 0] + [1, 0, 0, 1, 0]
    assert TINY.due() == [False, True, False]


def test_bench_toggles_gate_early_midway_and_late_each_way_while_clk_is_high():
    inside = sorted((offset, level) for cycle in glitch.SCHEDULE.cycles for offset, level in cycle
                    if 0 < offset < glitch.HIGH)
    for offset in (EARLY, glitch.MIDDLE, LATE):
        assert (offset, 0) in inside and (offset, 1) in inside


@pytest.mark.parametrize("offset", [EARLY, LATE, -SET_UP, -LATE])
def test_toggle_at_each_limit_is_legal(offset):
    Schedule((((offset, 1),), ())).check()


@pytest.mark.parametrize("offset", [EARLY - 1e-12, LATE + 1e-12, -SET_UP + 1e-12, -LATE - 1e-12])
def test_toggle_just_past_each_limit_fails(offset):
    with pytest.raises(glitch.GlitchError, match="lies in no legal place"):
        Schedule((((offset, 1),), ())).check()


def test_toggle_to_the_level_gate_has_fails():
    with pytest.raises(glitch.GlitchError, match="keeps level 0"):
        Schedule((((EARLY, 0),), ())).check()


def test_toggles_whose_ramps_overlap_fail():
    with pytest.raises(glitch.GlitchError, match="before the last one's ramp ends"):
        Schedule((((EARLY, 1), (EARLY + glitch.EDGE / 2, 0)), ())).check()


def test_energy_window_holding_a_toggle_fails():
    cycles = ((), (), (), ((EARLY, 1),), ())
    with pytest.raises(glitch.GlitchError, match="hold a GATE toggle"):
        Schedule(cycles, (Window("gated_off", 2, 2),)).check()
    Schedule(cycles, (Window("gated_off", 2, 1),)).check()


def test_energy_window_ending_past_the_run_fails():
    with pytest.raises(glitch.GlitchError, match="outside the idle cycles and the run"):
        Schedule(((), (), (), ()), (Window("gated_off", 2, 2),)).check()


# ------------------------------------------------------------------------------
# GCLK count, each limit just inside and just past
# ------------------------------------------------------------------------------

def test_clean_gclk_counts_nothing(count):
    assert count("clean") == []


def test_excursion_to_9p5_percent_where_no_pulse_is_due_is_not_counted(count):
    assert count("excursion_9p5pct") == []


def test_excursion_to_10p5_percent_where_no_pulse_is_due_is_counted(count):
    assert [cycle for cycle, _ in count("excursion_10p5pct")] == [2]


def test_due_pulse_peaking_at_89p5_percent_is_counted(count):
    (cycle, what), = count("due_89p5pct")
    assert cycle == 1 and "under 90%" in what


def test_due_pulse_peaking_at_90p5_percent_is_not_counted(count):
    assert count("due_90p5pct") == []


def test_extra_pulse_at_the_first_instant_is_counted(count):
    (cycle, what), = count("extra_first_instant")
    assert cycle == 0 and "at 0 ns" in what


def test_extra_pulse_at_the_last_instant_is_counted(count):
    (cycle, what), = count("extra_last_instant")
    assert cycle == 2 and "no pulse is due" in what


def test_missing_pulse_is_counted(count):
    assert count("missing_pulse") == [(1, "no GCLK pulse where one is due")]


def test_waveform_ending_before_the_schedule_fails(count):
    with pytest.raises(measure.MeasureError, match="outside the waveform"):
        count("ends_early")


def test_second_excursion_in_a_due_cycle_is_counted():
    time = [0, 6.1e-9, 6.2e-9, 7e-9, 7.1e-9, 7.2e-9, 7.3e-9, 8.1e-9, 8.2e-9, 12e-9]
    values = [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0]
    assert [cycle for cycle, _ in glitch.faults(TINY, time, values, VDD)] == [1]


@pytest.mark.parametrize("begin, found", [(5.96e-9, []), (5.94e-9, [1, 1])])
def test_due_pulse_must_begin_once_the_clk_source_starts_to_rise(begin, found):
    # CLK's source ramps from 5.95 ns; GCLK crosses 10% at a tenth of its 0.1 ns ramp
    time = [0, begin - 0.01e-9, begin + 0.09e-9, 8.1e-9, 8.2e-9, 12e-9]
    values = [0, 0, VDD, VDD, 0, 0]
    assert [cycle for cycle, _ in glitch.faults(TINY, time, values, VDD)] == found


@pytest.mark.parametrize("values", [[0, 1.0, 1.1, 0], [0, 1.1, 1.0, 0]])
def test_excursion_peak_is_the_greatest_value_in_either_order(values):
    (found,) = glitch.excursions([0, 1, 2, 3], values, 0.5, 0, 3)
    assert found.peak == 1.1
    assert found.begin == pytest.approx(0.5 / (values[1]))
    assert found.end == pytest.approx(2 + (values[2] - 0.5) / values[2])


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def test_energy_per_cycle_matches_the_hand_calculation(cases):
    waves = spice.read_waveforms(cases / "glitch_energy_two_cycles.txt")

    # Between 1 and 9 ns the cell gives 1 nA for 8 ns and two 100 uA triangles of 20 ps, the CLK
    # driver four 200 uA triangles and the unloaded driver four 150 uA ones. The 500 uA
    # triangles at 0.2 and 9.5 ns lie outside.
    # Charges in fC, so that pytest's absolute tolerance of 1e-12 does not swamp them.
    cell = 1e-9 * 8e-9 * 1e15 + 2 * 0.5 * 100e-6 * 20e-12 * 1e15
    clock = 4 * 0.5 * 200e-6 * 20e-12 * 1e15
    reference = 4 * 0.5 * 150e-6 * 20e-12 * 1e15
    expected = VDD * (cell + clock - reference) / 2
    assert expected == pytest.approx(2.4048)
    assert glitch.energy(waves, VDD, "icg", 1e-9, 9e-9, 2) * 1e15 == pytest.approx(expected, rel=1e-9)


def test_energy_window_past_the_waveform_fails(cases):
    waves = spice.read_waveforms(cases / "glitch_energy_two_cycles.txt")
    with pytest.raises(measure.MeasureError, match="outside the waveform"):
        glitch.energy(waves, VDD, "icg", 1e-9, 13e-9, 3)


def test_energy_of_a_missing_supply_fails(cases):
    waves = spice.read_waveforms(cases / "glitch_energy_two_cycles.txt")
    with pytest.raises(measure.MeasureError, match=r"no waveform i\(vkit_cell\)"):
        glitch.energy(waves, VDD, "kit", 1e-9, 9e-9, 2)


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def bench_waveform(path, icg_current=-1e-6):
    """Square GCLK pulses in every due cycle of the bench, and steady supply currents."""
    time, gclk = [0.0], [0.0]
    for index, due in enumerate(glitch.SCHEDULE.due()):
        rise = glitch.SCHEDULE.rise(index)
        if due:
            time += [rise + 0.1e-9, rise + 0.2e-9, rise + 2.1e-9, rise + 2.2e-9]
            gclk += [0.0, VDD, VDD, 0.0]
    time.append(glitch.SCHEDULE.stop)
    gclk.append(0.0)
    currents = {"i(vicg_cell)": icg_current, "i(vicg_clk)": -2e-6, "i(vkit_cell)": -2e-6,
                "i(vkit_clk)": -2e-6, "i(vref_clk)": -1e-6}
    names = ["time", "v(icg_gclk)", "v(kit_gclk)", *currents]
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in (t, v, v, *currents.values())) for t, v in zip(time, gclk)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_post_script_prints_every_figure(tmp_path, run):
    code, out, err = run(bench_waveform(tmp_path / "wave.txt"))
    assert code == 0, err
    printed = dict(line.split(" = ") for line in out.splitlines())

    # steady currents over 4 cycles of 4 ns: (1 + 2 - 1) uA and (2 + 2 - 1) uA times 4 ns and 1.2 V
    assert printed["extra_pulses"] == "0" and printed["kit_extra_pulses"] == "0"
    for window in ("gated_off", "gated_on"):
        assert float(printed[f"icg_{window}_fj"]) == pytest.approx(9.6)
        assert float(printed[f"kit_{window}_fj"]) == pytest.approx(14.4)
        assert float(printed[f"{window}_over_kit"]) == pytest.approx(2 / 3)


def test_post_script_names_the_cycle_of_each_fault(tmp_path, run):
    path = bench_waveform(tmp_path / "wave.txt")
    lines = path.read_text().splitlines()

    # a GCLK pulse of the icg alone in cycle 13, which GATE turned on only after its rising edge
    rise = glitch.SCHEDULE.rise(13)
    extra = [f"{t:.9e} {v:.9e} 0 -1e-6 -2e-6 -2e-6 -2e-6 -1e-6"
             for t, v in ((rise + 0.5e-9, 0), (rise + 0.6e-9, VDD), (rise + 0.7e-9, 0))]
    rows = sorted(lines[1:] + extra, key=lambda line: float(line.split()[0]))
    path.write_text("\n".join([lines[0], *rows]) + "\n")
    code, out, err = run(path)
    assert code == 0, err
    assert "ad_icg_1 cycle 13: GCLK reaches 1.2 V" in out
    assert "extra_pulses = 1\n" in out and "kit_extra_pulses = 0\n" in out


@pytest.mark.parametrize("name, message", [
    ("empty", "holds no waveform"),
    ("garbled", "unreadable number"),
    ("no_icg_column", r"no waveform v\(icg_gclk\)"),
])
def test_unreadable_waveform_fails_the_post_script(cases, run, name, message):
    code, out, err = run(cases / f"glitch_{name}.txt")
    assert code == 1 and out == ""
    assert re.search(message, err)


def test_missing_waveform_fails_the_post_script(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert glitch.main([]) == 1
    assert "is missing" in capsys.readouterr().err


def test_post_script_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert glitch.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_cell_with_other_port_order_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(cells({"ad_icg_1": ("CLK", "GATE", "GCLK", "VDD", "VSS")}))
    with pytest.raises(glitch.GlitchError, match="the deck was written for GATE CLK GCLK VDD VSS"):
        glitch.check_ports(path)


def test_run_without_a_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ad_inv_1 A Y VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="has no subcircuit ad_icg_1"):
        glitch.check_ports(path)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_committed_deck_is_the_generated_one():
    assert Path("benches/icg_glitch.sp").read_text() == glitch.deck()


def test_deck_drives_gate_from_the_schedule():
    deck = glitch.deck()
    assert deck.splitlines()[0].startswith("icg_glitch")
    assert "xicg icg_gate icg_clk icg_gclk vdd_icg 0 ad_icg_1" in deck
    assert "xkit kit_gclk kit_clk kit_gate vdd_kit 0 sg13g2_lgcp_1" in deck
    assert "+ 5.02e-08 {vdd} 5.03e-08 0" in deck       # cycle 12 falls 0.25 ns after its edge at 50 ns
