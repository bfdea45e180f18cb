# ------------------------------------------------------------------------------
# test_second_simulation.py    Liberty delays against a separate .meas simulation
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from adroit import liberty
from adroit.characterise.grid import LOADS, SLEWS, STATED_LOAD, STATED_SLEW

MAIN    = Path(__file__).parent.parent
NETLIST = MAIN / "build" / "extracted" / "ad_inv_1.spice"
LIBRARY = MAIN / "lib" / "adroit_tt_1p20V_25C.lib"
DECK    = Path(__file__).parent / "cases" / "inverter_delay.sp"
KIT     = "ihp-sg13g2"

VDD     = 1.2          # volts, tt corner
TEMP    = 25           # degrees C
HALF    = 0.5          # delay points, share of VDD
LOW     = 0.2          # slew points, share of VDD
HIGH    = 0.8

RISE    = 0.5e-9       # input edges start here
FALL    = 2.5e-9
STOP    = 4.5e-9
STEP    = 0.5e-12      # largest step, the characteriser's is 3.8 ps here
TAIL    = 30           # log lines shown on a failure

# At the stated point cell_rise (63 ps) is 14% above cell_fall (55 ps) and the rise slew (50 ps)
# is 38% above the fall slew (36 ps), so 2% on delays and 3% on slews catch a swapped rise and
# fall as well as a factor of two.
TOLERANCES = {"cell_rise": 0.02, "cell_fall": 0.02, "rise_transition": 0.03, "fall_transition": 0.03}
SWAPPED    = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
              "rise_transition": "fall_transition", "fall_transition": "rise_transition"}

MEASURED = re.compile(r"^(\w+)\s*=\s*(\S+)\s+targ=", re.M)
FAILED   = re.compile(r"^\s*(Error\b.*|.*\bfailed!.*|.*interrupted due to error.*|.*aborted.*)$", re.M)


# ------------------------------------------------------------------------------
# ngspice run
# ------------------------------------------------------------------------------

def kit_ngspice():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        pytest.fail(f"PDK_ROOT must name the folder that holds {KIT}")
    return Path(root, KIT, "libs.tech", "ngspice")


def spiceinit(folder):
    # ngspice reads .spiceinit from SPICE_USERINIT_DIR, set to the run folder in run()
    osdi = sorted((kit_ngspice() / "osdi").glob("*.osdi"))
    if not osdi:
        pytest.fail(f"no compiled device models in {kit_ngspice() / 'osdi'}")
    lines = ["set num_threads=1"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck():
    slew = SLEWS[STATED_SLEW]
    ramp = slew / (HIGH - LOW)                     # 0.06 ns 20% to 80% is 0.1 ns rail to rail
    values = {"models": kit_ngspice() / "models" / "cornerMOSlv.lib", "netlist": NETLIST.resolve(),
              "temp": TEMP, "vdd": VDD, "load": LOADS[STATED_LOAD],
              "rise": RISE, "rise_end": RISE + ramp, "fall": FALL, "fall_end": FALL + ramp,
              "stop": STOP, "step": STEP, "half": HALF * VDD, "low": LOW * VDD, "high": HIGH * VDD}
    return DECK.read_text().format(**{key: value if isinstance(value, Path) else f"{value:.6g}"
                                      for key, value in values.items()})


def tail(log):
    return "\n".join(log.splitlines()[-TAIL:])


def read_measured(log, names):
    """The .meas results in seconds; a failed, missing, repeated or garbled one fails."""
    if found := FAILED.search(log):
        pytest.fail(f"ngspice reported '{found.group(1).strip()}'\n{tail(log)}")
    values = {}
    for name, text in MEASURED.findall(log):
        if name not in names:
            continue
        if name in values:
            pytest.fail(f"{name} was measured twice\n{tail(log)}")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            pytest.fail(f"{name} has an unreadable value {text!r}\n{tail(log)}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        pytest.fail(f"ngspice measured no {', '.join(missing)}\n{tail(log)}")
    return values


def extracted(netlist, cell):
    """Fails unless signoff extract has written the cell's netlist."""
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run `signoff extract signoff/adroit.toml {cell}`")
    return netlist


def run_deck(folder, name, text):
    """Runs one deck in folder with the kit's device models; its log, or a failed test."""
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail("ngspice is not on PATH")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        pytest.fail(f"ngspice exited with {done.returncode}\n{tail(log)}")
    return log


def run(folder):
    extracted(NETLIST, "ad_inv_1")
    return run_deck(folder, "inverter_delay", deck())


def agrees(name, measured, stated):
    """Fails unless the measured value is within the table's tolerance of the stated one."""
    share = abs(measured / stated - 1)
    if share > TOLERANCES[name]:
        pytest.fail(f"{name}: .meas gives {measured * 1e12:.2f} ps, the Liberty {stated * 1e12:.2f} ps, "
                    f"{share:.1%} apart, beyond {TOLERANCES[name]:.0%}")


# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverter_delay")
    return read_measured(run(folder), list(TOLERANCES))


@pytest.fixture(scope="module")
def stated():
    """The Liberty's values at the stated point, in seconds."""
    library = liberty.read(LIBRARY)
    assert library.get("time_unit") == "1ns"
    assert library.get("capacitive_load_unit") == ["1", "pf"]
    assert float(library.get("nom_voltage")) == VDD
    assert float(library.get("nom_temperature")) == TEMP
    for edge in ("rise", "fall"):
        assert float(library.get(f"input_threshold_pct_{edge}")) == HALF * 100
        assert float(library.get(f"output_threshold_pct_{edge}")) == HALF * 100
        assert float(library.get(f"slew_lower_threshold_pct_{edge}")) == LOW * 100
        assert float(library.get(f"slew_upper_threshold_pct_{edge}")) == HIGH * 100
    timing = library.named("cell", "ad_inv_1").named("pin", "Y").all("timing")[0]
    values = {}
    for name in TOLERANCES:
        slews, loads, rows = timing.table(name)
        assert slews[STATED_SLEW] == pytest.approx(SLEWS[STATED_SLEW] * 1e9)
        assert loads[STATED_LOAD] == pytest.approx(LOADS[STATED_LOAD] * 1e12)
        values[name] = rows[STATED_SLEW][STATED_LOAD] * 1e-9
    return values


# ------------------------------------------------------------------------------
# Liberty against .meas
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(TOLERANCES))
def test_stated_point_agrees(name, measured, stated):
    agrees(name, measured[name], stated[name])


@pytest.mark.parametrize("name", list(TOLERANCES))
def test_tolerance_rejects_swap_and_factor_of_two(name, stated):
    for wrong in (stated[SWAPPED[name]], 2 * stated[name], stated[name] / 2):
        with pytest.raises(pytest.fail.Exception, match=f"{name}: .* beyond"):
            agrees(name, wrong, stated[name])


# ------------------------------------------------------------------------------
# Checks of this file's own reading
# ------------------------------------------------------------------------------

LOG = """
cell_fall           =  5.548361e-11 targ=  6.054836e-10 trig=  5.500000e-10
cell_rise           =  6.316680e-11 targ=  2.613167e-09 trig=  2.550000e-09
"""


def test_agrees_just_inside_and_past_the_limit():
    agrees("cell_rise", 1.0199e-10, 1e-10)
    agrees("cell_rise", 0.9801e-10, 1e-10)
    with pytest.raises(pytest.fail.Exception, match="2.0% apart"):
        agrees("cell_rise", 1.0201e-10, 1e-10)
    with pytest.raises(pytest.fail.Exception, match="2.0% apart"):
        agrees("cell_rise", 0.9799e-10, 1e-10)


def test_reads_measured_values():
    assert read_measured(LOG, ["cell_rise", "cell_fall"]) == {"cell_rise": 6.316680e-11, "cell_fall": 5.548361e-11}


def test_failed_measurement_fails():
    log = LOG + " .meas tran rise_transition trig v(y) val=0.24 rise=1 failed!\n"
    with pytest.raises(pytest.fail.Exception, match="failed!"):
        read_measured(log, ["cell_rise"])


def test_missing_measurement_fails():
    with pytest.raises(pytest.fail.Exception, match="measured no rise_transition"):
        read_measured(LOG, ["cell_rise", "rise_transition"])


def test_repeated_measurement_fails():
    with pytest.raises(pytest.fail.Exception, match="cell_rise was measured twice"):
        read_measured(LOG + LOG, ["cell_rise"])


@pytest.mark.parametrize("text", ["nan1", "nan", "-1e-11", "0"])
def test_garbled_measurement_fails(text):
    with pytest.raises(pytest.fail.Exception, match=f"unreadable value '{text}'"):
        read_measured(f"cell_rise = {text} targ= 1e-9 trig= 0\n", ["cell_rise"])


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sys.modules[__name__], "NETLIST", tmp_path / "ad_inv_1.spice")
    with pytest.raises(pytest.fail.Exception, match="ad_inv_1.spice is missing"):
        run(tmp_path)
