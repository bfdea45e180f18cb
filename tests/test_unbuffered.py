# ------------------------------------------------------------------------------
# test_unbuffered.py    clock tree stand-in refuses a real clock
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def test_virtual_clock_passes_and_real_clock_is_refused(cases):
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(cases / "flow" / "unbuffered_clocks.tcl")],
                         capture_output=True, text=True, env=os.environ | {"ADROIT_HOME": str(ROOT)})
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert "adroit: clock_tree_synthesis not run, the block has only virtual clocks" in lines
    assert "refused: adroit: clock real has a source, and the library has no buffer for its tree" in lines
    assert "ran with a real clock" not in lines
