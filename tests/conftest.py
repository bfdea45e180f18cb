# ------------------------------------------------------------------------------
# conftest.py    shared fixtures of the adroit tests
# ------------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from adroit.tech.rules import DECK, KIT, Rules
from adroit.tech.template import Template

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def cases():
    """Folder of the small input files of the tests."""
    return CASES


@pytest.fixture(scope="session")
def template():
    """The row template of the installed kit, derived and checked once."""
    return Template.load()


@pytest.fixture(scope="session")
def deck():
    """The kit's raw rule values in nanometres, read here without adroit's code."""
    path = Path(os.environ["PDK_ROOT"]) / KIT / DECK
    table = json.loads(path.read_text())["drc_rules"]
    return {key: round(value * 1000) for key, value in table.items()
            if isinstance(value, (int, float)) and not isinstance(value, bool)}


@pytest.fixture
def rules_with(template):
    """Rules of the kit with some values changed, given in micrometres by key: M1_b=0.21."""
    def make(**changes):
        values = dict(template.rules.values)
        for key, value in changes.items():
            assert key in values, f"{key} is not a rule of the kit's deck"
            values[key] = value
        return Rules(values, f"kit deck with {changes}")
    return make


@pytest.fixture
def derived(template, rules_with):
    """A template derived (not yet checked) from the kit's rules with some values changed."""
    def make(**changes):
        return Template(rules_with(**changes), template.layers).derive()
    return make


@pytest.fixture
def opensta(tmp_path):
    """Reads a Liberty file in OpenSTA and returns what it said, with its count of cells."""
    def read(path):
        assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {path}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                              capture_output=True, text=True, timeout=120)
        said = done.stdout + done.stderr
        assert done.returncode == 0, said
        return said
    return read


@pytest.fixture
def settings(monkeypatch, tmp_path):
    """signoff's settings of a tt run, each of which a test may change or remove."""
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25", "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return monkeypatch
