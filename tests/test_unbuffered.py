# ------------------------------------------------------------------------------
# test_unbuffered.py    stand-ins refuse a real clock or a violation
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def _run(cases):
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(cases / "flow" / "unbuffered_clocks.tcl")],
                         capture_output=True, text=True, env=os.environ | {"ADROIT_HOME": str(ROOT)})
    assert run.returncode == 0, run.stderr
    return run.stdout.splitlines()


def test_virtual_clock_passes_and_real_clock_is_refused(cases):
    lines = _run(cases)
    assert "adroit: clock_tree_synthesis not run, the block has only virtual clocks" in lines
    assert "refused: adroit: clock real has a source, and the library has no buffer for its tree" in lines
    assert "ran with a real clock" not in lines


def test_repair_passes_a_clean_block_and_refuses_an_overload(cases):
    lines = _run(cases)
    assert "adroit: repair_design not run, no slew or capacitance violation and no buffer" in lines
    assert "refused: adroit: 0 slew and 1 capacitance violations need repair, and the library has no buffer" in lines
    assert "repair passed an overload" not in lines
