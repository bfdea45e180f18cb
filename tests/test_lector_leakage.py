# ------------------------------------------------------------------------------
# test_lector_leakage.py    leakage figures and deck of the lector_leakage bench
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from adroit import glitch, lector
from adroit.characterise import CharacteriseError

VDD   = 1.2
STATE = ("a0_b0", "a0_b1", "a1_b0", "a1_b1")

# Each input held at VDD delivers this current, and one held at 0 takes it in and counts nothing.
GATE = 2e-12

# What ngspice writes before the printed currents
OPENING = """
Note: No compatibility mode selected!

Circuit: * run at tt, 1.2 v, 25 c

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using KLU as Direct Linear Solver

No. of Data Rows : 1
"""


def run_log(lector_pw, kit_pw):
    """The printed lines of a run whose copies leak the given picowatts, state by state in STATE's order."""
    lines = []
    for copy in lector.copies():
        watts = dict(zip(STATE, lector_pw if copy.tag == "lector" else kit_pw))[copy.state] * 1e-12
        held = sum(copy.levels().values())
        lines.append(f"{copy.printed('VDD')} = {-watts / VDD + held * GATE:.10e}")
        lines += [f"{copy.printed(pin)} = {-GATE if value else GATE:.10e}" for pin, value in copy.levels().items()]
    return lines


def cells(order=None):
    """A run's cells.spice with the port order of the schematics, or the one given."""
    ports = dict(lector.ports(), **(order or {}))
    return "".join(f".subckt {cell} {' '.join(names)}\n.ends\n" for cell, names in ports.items())


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    """The post script on a run folder holding the given printed lines; its exit code, figures and errors."""
    def post(lines, order=None):
        if lines is not None:
            closing = "\nNote: Simulation executed from .control section \n"
            (tmp_path / lector.LOG).write_text(OPENING + "\n".join(lines) + closing)
        (tmp_path / "cells.spice").write_text(cells(order))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
        code = lector.main([])
        found = capsys.readouterr()
        figures = dict(line.split(" = ") for line in found.out.splitlines())
        return code, figures, found.err
    return post


# ------------------------------------------------------------------------------
# Leakage of one copy
# ------------------------------------------------------------------------------

def test_leakage_counts_the_supply_and_the_inputs_held_at_vdd():
    # 1.2 V times 80 pA from VDD and 10 pA from A; B at 0 takes in 13 pA, which counts nothing
    (copy,) = [copy for copy in lector.copies() if copy.name == "lector_a1_b0"]
    printed = {"i_lector_a1_b0_vdd": -80e-12, "i_lector_a1_b0_a": -10e-12, "i_lector_a1_b0_b": 13e-12}
    assert lector.leakage(printed, copy, VDD) == pytest.approx(108e-12)


def test_leakage_of_an_input_at_vdd_taking_current_in_is_less():
    (copy,) = [copy for copy in lector.copies() if copy.name == "kit_a0_b1"]
    printed = {"i_kit_a0_b1_vdd": -80e-12, "i_kit_a0_b1_a": -10e-12, "i_kit_a0_b1_b": 5e-12}
    assert lector.leakage(printed, copy, VDD) == pytest.approx(90e-12)


def test_every_cell_is_held_in_each_input_state_once():
    held = [(copy.cell, copy.a, copy.b) for copy in lector.copies()]
    assert len(held) == 8 and len(set(held)) == 8
    assert {copy.state for copy in lector.copies()} == set(STATE)


# ------------------------------------------------------------------------------
# Post script, the mean just under and just past the bound
# ------------------------------------------------------------------------------

def test_mean_ratio_just_under_one_is_printed_under_one(run):
    # The ratio of the means is 399.9 over 400, where the mean of the state ratios would be 1.17.
    code, figures, err = run(run_log((100, 50, 100, 149.9), (50, 100, 150, 100)))
    assert code == 0, err
    assert figures["over_kit_and2"] == "0.99975"
    assert float(figures["over_kit_and2"]) < 1.0


def test_mean_ratio_just_past_one_is_printed_past_one(run):
    code, figures, err = run(run_log((100, 50, 100, 150.1), (50, 100, 150, 100)))
    assert code == 0, err
    assert figures["over_kit_and2"] == "1.00025"
    assert float(figures["over_kit_and2"]) > 1.0


@pytest.mark.parametrize("turn", [False, True])
def test_mean_over_unequal_states_is_the_same_in_either_order_of_the_lines(run, turn):
    lines = run_log((60, 90, 120, 300), (100, 100, 200, 400))
    code, figures, err = run(lines[::-1] if turn else lines)
    assert code == 0, err
    assert float(figures["over_kit_and2"]) == pytest.approx(570 / 800, rel=1e-5)


# ------------------------------------------------------------------------------
# Post script, each state's figures
# ------------------------------------------------------------------------------

def test_post_script_prints_each_state_of_each_cell(run):
    code, figures, err = run(run_log((60, 90, 120, 300), (100, 150, 200, 400)))
    assert code == 0, err
    for state, ours, kit in zip(STATE, (60, 90, 120, 300), (100, 150, 200, 400)):
        assert float(figures[f"lector_{state}_pw"]) == pytest.approx(ours, rel=1e-5)
        assert float(figures[f"kit_{state}_pw"]) == pytest.approx(kit, rel=1e-5)
        assert float(figures[f"over_kit_{state}"]) == pytest.approx(ours / kit, rel=1e-5)


def test_swapped_states_in_the_log_swap_their_figures(run):
    _, plain, _ = run(run_log((60, 90, 120, 300), (100, 150, 200, 400)))
    code, swapped, err = run(run_log((60, 120, 90, 300), (100, 200, 150, 400)))
    assert code == 0, err
    for name in ("lector_{}_pw", "kit_{}_pw"):
        assert swapped[name.format("a0_b1")] == plain[name.format("a1_b0")]
        assert swapped[name.format("a1_b0")] == plain[name.format("a0_b1")]
        assert swapped[name.format("a0_b0")] == plain[name.format("a0_b0")]
    assert swapped["over_kit_and2"] == plain["over_kit_and2"]


def test_post_script_lines_hold_no_other_figure(run):
    code, figures, _ = run(run_log((60, 90, 120, 300), (100, 150, 200, 400)))
    names = [f"{tag}_{state}_pw" for tag in ("lector", "kit") for state in STATE]
    names += [f"over_kit_{state}" for state in STATE] + ["over_kit_and2"]
    assert code == 0 and list(figures) == names


# ------------------------------------------------------------------------------
# Post script, runs that give no figure
# ------------------------------------------------------------------------------

def test_missing_log_fails_the_post_script(run):
    code, figures, err = run(None)
    assert code == 1 and figures == {}
    assert "run log" in err and "is missing" in err


def test_garbled_value_fails_the_post_script(run):
    lines = run_log((60, 90, 120, 300), (100, 150, 200, 400))
    lines[4] = lines[4][:-3] + "x11"
    code, figures, err = run(lines)
    assert code == 1 and figures == {}
    assert "unreadable value" in err and "i_lector_a0_b1_a" in err


def test_missing_value_fails_the_post_script(run):
    lines = run_log((60, 90, 120, 300), (100, 150, 200, 400))
    lines = [line for line in lines if not line.startswith("i_kit_a1_b1_b ")]
    code, figures, err = run(lines)
    assert code == 1 and figures == {}
    assert "ngspice did not print i_kit_a1_b1_b" in err


def test_repeated_value_fails_the_post_script(run):
    lines = run_log((60, 90, 120, 300), (100, 150, 200, 400))
    code, figures, err = run(lines + lines[6:7])
    assert code == 1 and figures == {}
    assert "i_lector_a1_b0_vdd was printed twice" in err


@pytest.mark.parametrize("pw", [0, -5])
def test_leakage_not_positive_fails_the_post_script(run, pw):
    code, figures, err = run(run_log((60, pw, 120, 300), (100, 150, 200, 400)))
    assert code == 1 and figures == {}
    assert "ad_lector_and2_1 with A 0, B 1 leaks" in err and "must be positive" in err


def test_kit_leakage_not_positive_fails_the_post_script(run):
    code, figures, err = run(run_log((60, 90, 120, 300), (100, 150, 200, 0)))
    assert code == 1 and figures == {}
    assert "sg13g2_and2_1 with A 1, B 1 leaks" in err


def test_cell_with_other_port_order_fails_the_post_script(run):
    code, figures, err = run(run_log((60, 90, 120, 300), (100, 150, 200, 400)),
                             {"sg13g2_and2_1": ("A", "B", "X", "VDD", "VSS")})
    assert code == 1 and figures == {}
    assert "the deck was written for X A B VDD VSS" in err


def test_run_without_the_lector_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt sg13g2_and2_1 X A B VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="has no subcircuit ad_lector_and2_1"):
        glitch.check_ports(path, expected=lector.ports())


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_committed_deck_is_the_generated_one():
    assert Path("benches/lector_leakage.sp").read_text() == lector.deck()


def test_deck_holds_each_copy_on_its_own_sources():
    deck = lector.deck()
    assert deck.splitlines()[0].startswith("lector_leakage")
    assert "xlector_a0_b1 a_lector_a0_b1 b_lector_a0_b1 x_lector_a0_b1 vdd_lector_a0_b1 0 ad_lector_and2_1" in deck
    assert "xkit_a1_b0 x_kit_a1_b0 a_kit_a1_b0 b_kit_a1_b0 vdd_kit_a1_b0 0 sg13g2_and2_1" in deck
    assert "vlector_a0_b1_vdd vdd_lector_a0_b1 0 {vdd}" in deck
    assert "vlector_a0_b1_a a_lector_a0_b1 0 0" in deck and "vlector_a0_b1_b b_lector_a0_b1 0 {vdd}" in deck
    assert "vkit_a1_b0_a a_kit_a1_b0 0 {vdd}" in deck and "vkit_a1_b0_b b_kit_a1_b0 0 0" in deck
    assert len(re.findall(r"(?m)^v\S+ vdd_\S+ 0 \{vdd\}$", deck)) == 8


def test_deck_prints_every_current_after_one_operating_point():
    circuit, control = lector.deck().split(".control")
    assert control.split().count("op") == 1 and "tran" not in control
    assert re.findall(r"(?m)^print (\S+)$", control) == lector.printed_names()
    assert "let i_kit_a1_b1_b = i(vkit_a1_b1_b)" in control
    assert not re.search(r"(?m)^c", circuit)
