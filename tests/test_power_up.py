# ------------------------------------------------------------------------------
# test_power_up.py    first captures and deck of the power_up bench
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from adroit import glitch, powerup
from adroit.characterise import CharacteriseError, measure, spice
from adroit.powerup import NEXT, SETTLED, Flop

VDD = 1.2


@pytest.fixture
def judged(cases):
    """(captured, time, value) of the case waveform's Q against D."""
    def read(name, d):
        waves = spice.read_waveforms(cases / f"power_up_{name}.txt")
        return powerup.judge(waves["time"], waves["v(q)"], d, VDD)
    return read


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    """The post script on a run folder holding the given waveform; its exit code and output."""
    def post(waveform):
        (tmp_path / powerup.WAVEFORM).write_text(Path(waveform).read_text())
        (tmp_path / "cells.spice").write_text(cells())
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
        code = powerup.main([])
        found = capsys.readouterr()
        return code, found.out, found.err
    return post


def cells(order=None):
    """A run's cells.spice with the port order of the schematics, or the one given."""
    ports = dict(powerup.ports(), **(order or {}))
    return "".join(f".subckt {cell} {' '.join(names)}\n.ends\n" for cell, names in ports.items())


def bench_waveform(path, wrong=()):
    """Every Q of the bench settling at D after the first edge, or at the other rail for the named starts."""
    every = powerup.starts()
    finals = [VDD * (start.d ^ (start.name in wrong)) for start in every]
    rows = [(0.0, [0.0] * len(every)), (2.2e-9, [0.0] * len(every)), (2.4e-9, finals), (powerup.STOP, finals)]
    lines = [" ".join(["time"] + [start.q for start in every])]
    lines += [" ".join(f"{value:.9e}" for value in (t, *values)) for t, values in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Starts and storage levels
# ------------------------------------------------------------------------------

def test_every_flip_flop_starts_from_each_pair_of_stored_values_with_each_d():
    states = [(start.flop.cell, start.iqm, start.iq, start.d) for start in powerup.starts()]
    assert len(states) == 8 * len(powerup.FLOPS) and len(set(states)) == len(states)


@pytest.mark.parametrize("iqm, iq, levels", [
    (0, 0, {"M": 0, "MB": 1, "S": 1, "SB": 0}),
    (0, 1, {"M": 0, "MB": 1, "S": 0, "SB": 1}),
    (1, 0, {"M": 1, "MB": 0, "S": 1, "SB": 0}),
    (1, 1, {"M": 1, "MB": 0, "S": 0, "SB": 1}),
])
def test_storage_levels_follow_the_stored_values(iqm, iq, levels):
    (flop,) = [flop for flop in powerup.FLOPS if flop.cell == "ad_dff_1"]
    assert flop.levels(iqm, iq) == levels


def test_inverted_master_level_turns_the_master_nets_over():
    flop = Flop("ad_any_1", "any", "M", "!IQM", "MB", "S", "IQ", "SB")
    assert flop.levels(1, 1) == {"M": 0, "MB": 1, "S": 1, "SB": 0}


@pytest.mark.parametrize("master, slave", [("IQ", "!IQ"), ("IQM", "IQM"), ("!IQM", "Q")])
def test_storage_level_of_another_stored_value_fails(master, slave):
    with pytest.raises(powerup.PowerUpError, match="are not IQM or !IQM and IQ or !IQ"):
        Flop("ad_any_1", "any", "M", master, "MB", "S", slave, "SB")


def test_storage_table_agrees_with_each_cell_module():
    from adroit.cells import CELLS
    for flop in powerup.FLOPS:
        assert flop.cell in CELLS, f"{flop.cell} has no cell module, so its STORAGE can't be compared"
        storage = CELLS[flop.cell].STORAGE
        for net, stored, level in ((flop.master, "IQM", flop.master_level), (flop.slave, "IQ", flop.slave_level)):
            inverse = flop.master_inverse if stored == "IQM" else flop.slave_inverse
            assert storage.get(net) == level, f"{flop.cell}: STORAGE gives {net} as {storage.get(net)}"
            assert storage.get(inverse) == (level[1:] if level.startswith("!") else "!" + level)


# ------------------------------------------------------------------------------
# Q after the first edge, each limit just inside and just past
# ------------------------------------------------------------------------------

def test_q_rising_to_90p5_percent_is_captured(judged):
    captured, _, value = judged("rise_to_90p5pct", 1)
    assert captured and value == pytest.approx(0.905 * VDD)


def test_q_rising_to_89p5_percent_is_a_wrong_capture(judged):
    captured, _, value = judged("rise_to_89p5pct", 1)
    assert not captured and value == pytest.approx(0.895 * VDD)


def test_q_falling_to_9p5_percent_is_captured(judged):
    captured, _, value = judged("fall_to_9p5pct", 0)
    assert captured and value == pytest.approx(0.095 * VDD)


def test_q_falling_to_10p5_percent_is_a_wrong_capture(judged):
    captured, _, value = judged("fall_to_10p5pct", 0)
    assert not captured and value == pytest.approx(0.105 * VDD)


def test_q_taking_the_other_level_is_a_wrong_capture(judged):
    assert judged("wrong_capture", 1)[0]
    assert not judged("wrong_capture", 0)[0]


def test_q_moving_after_the_first_check_is_a_wrong_capture(judged, cases):
    waves = spice.read_waveforms(cases / "power_up_moves_before_next_edge.txt")
    assert measure.value_at(waves["time"], waves["v(q)"], SETTLED) == VDD
    captured, at, value = judged("moves_before_next_edge", 1)
    assert not captured and value == 0 and 4.6e-9 <= at <= NEXT


def test_run_ending_before_the_second_check_fails(judged):
    with pytest.raises(measure.MeasureError, match="outside the waveform"):
        judged("ends_early", 1)


@pytest.mark.parametrize("values, found", [([0.0, 0.3, 0.0, 0.5, 0.0], (3, 0.5)),
                                            ([0.0, 0.5, 0.0, 0.3, 0.0], (1, 0.5))])
def test_farthest_point_is_the_greatest_excursion_in_either_order(values, found):
    assert powerup.farthest([0, 1, 2, 3, 4], values, 0.0, 0, 4) == found


@pytest.mark.parametrize("values, found", [([1.2, 0.9, 1.2, 1.3, 1.2], (1, 0.9)),
                                            ([1.2, 1.3, 1.2, 0.9, 1.2], (3, 0.9))])
def test_farthest_point_counts_either_side_of_the_rail(values, found):
    assert powerup.farthest([0, 1, 2, 3, 4], values, 1.2, 0, 4) == found


def test_judged_span_runs_from_the_settled_edge_to_the_next_rising_edge():
    # CLK's source ramps over 1.95 ns to 2.05 ns and from 5.95 ns again
    assert SETTLED == pytest.approx(1.95e-9 + 1.9e-9, abs=1e-15)
    assert NEXT == pytest.approx(5.95e-9, abs=1e-15)
    assert powerup.STOP > NEXT


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def test_post_script_counts_no_wrong_capture_on_a_clean_run(tmp_path, run):
    code, out, err = run(bench_waveform(tmp_path / "wave.txt"))
    assert code == 0, err
    assert out.count(": captured,") == 8
    assert out.endswith("wrong_captures = 0\nstarts = 8\n")


def test_post_script_names_the_start_of_each_wrong_capture(tmp_path, run):
    code, out, err = run(bench_waveform(tmp_path / "wave.txt", wrong=("dff_m1_q0_d1", "dff_m0_q1_d0")))
    assert code == 0, err
    assert "ad_dff_1 from IQM 1, IQ 0 with D 1: wrong capture, Q at 0 V" in out
    assert "ad_dff_1 from IQM 0, IQ 1 with D 0: wrong capture, Q at 1.2 V" in out
    assert "wrong_captures = 2\nstarts = 8\n" in out


def test_post_script_lines_hold_no_other_figure(tmp_path, run):
    code, out, _ = run(bench_waveform(tmp_path / "wave.txt"))
    # signoff reads every line that starts with a name and an equals sign as a figure
    figures = [line for line in out.splitlines() if re.match(r"\s*\w+\s*=", line)]
    assert code == 0 and figures == ["wrong_captures = 0", "starts = 8"]


@pytest.mark.parametrize("name, message", [
    ("empty", "holds no waveform"),
    ("garbled", "unreadable number"),
    ("no_column", r"no waveform v\(q_dff_m1_q1_d1\)"),
])
def test_unreadable_waveform_fails_the_post_script(cases, run, name, message):
    code, out, err = run(cases / f"power_up_{name}.txt")
    assert code == 1 and out == ""
    assert re.search(message, err)


def test_run_too_short_fails_the_post_script(tmp_path, run):
    path = bench_waveform(tmp_path / "wave.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    code, out, err = run(path)
    assert code == 1 and out == ""
    assert "outside the waveform" in err


def test_missing_waveform_fails_the_post_script(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert powerup.main([]) == 1
    assert "is missing" in capsys.readouterr().err


def test_post_script_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert powerup.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_bench_without_a_flip_flop_fails(tmp_path):
    waves = spice.read_waveforms(bench_waveform(tmp_path / "wave.txt"))
    with pytest.raises(powerup.PowerUpError, match="holds no flip-flop"):
        powerup.figures(waves, VDD, flops=())


def test_cell_with_other_port_order_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(cells({"ad_dff_1": ("CLK", "D", "Q", "VDD", "VSS")}))
    with pytest.raises(CharacteriseError, match="the deck was written for D CLK Q VDD VSS"):
        glitch.check_ports(path, expected=powerup.ports())


def test_run_without_the_flip_flop_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ad_inv_1 A Y VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="has no subcircuit ad_dff_1"):
        glitch.check_ports(path, expected=powerup.ports())


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_committed_deck_is_the_generated_one():
    assert Path("benches/power_up.sp").read_text() == powerup.deck()


def test_deck_sets_each_copy_from_its_start():
    deck = powerup.deck()
    assert deck.splitlines()[0].startswith("power_up")
    assert "xdff_m1_q0_d1 d_dff_m1_q0_d1 clk q_dff_m1_q0_d1 vdd 0 ad_dff_1" in deck
    assert "vd_dff_m1_q0_d1 d_dff_m1_q0_d1 0 {vdd}" in deck
    assert ".ic v(xdff_m1_q0_d1.m)={vdd} v(xdff_m1_q0_d1.mb)=0 v(xdff_m1_q0_d1.s)={vdd} v(xdff_m1_q0_d1.sb)=0" in deck
    assert "vclk clk 0 pulse(0 {vdd} 1.95e-09 1e-10 1e-10 1.9e-09 4e-09)" in deck


def test_deck_runs_without_uic():
    control = powerup.deck().split(".control")[1]
    assert "tran " in control and "uic" not in control.lower()
