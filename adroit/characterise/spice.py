# ------------------------------------------------------------------------------
# spice.py    ngspice decks, runs and their outputs
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import threading
from collections import Counter
from pathlib import Path

from adroit.characterise import CharacteriseError

KIT     = "ihp-sg13g2"
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"could not find a valid modelname|doAnalyses: ", re.M)
PRINTED = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")

# Processor seconds of the ngspice runs, by run folder
SPENT = Counter()
LOCK  = threading.Lock()


class SimulationError(CharacteriseError):
    """An ngspice run that failed or left output that can't be read."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise SimulationError(f"PDK_ROOT must name the folder that holds {KIT}")
    return Path(root)


# ------------------------------------------------------------------------------
# Deck header
# ------------------------------------------------------------------------------

def models(corner, root=None):
    """The kit's corner sections, as signoff's re-simulation loads them."""
    folder = Path(root or pdk_root(), KIT, "libs.tech/ngspice/models")
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": "res_typ",
                "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": f"dio_{diode}"}
    lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()]
    return lines + [f".include {folder}/sg13g2_bondpad.lib"]


def header(corner, root=None):
    if corner.header:
        return f".include {Path(corner.header).resolve()}\n.option {OPTIONS}\n"
    lines = models(corner, root)
    lines += [f".option {OPTIONS}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def spiceinit(root=None):
    """Start-up lines: one thread, the kit's compiled device models."""
    osdi = sorted(Path(root or pdk_root(), KIT, "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError(f"no compiled device models under {KIT}/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(deck, folder, name="deck"):
    """Runs one deck in a folder emptied first, and returns the log's text."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None

    # wait4 gives the run's own processor time, which the CI budget counts per cell
    log = process.stdout.read()
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with LOCK:
        SPENT[folder.resolve()] += usage.ru_utime + usage.ru_stime
    (folder / f"{name}.log").write_text(log)
    if process.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {process.returncode}; see {name}.log")
    if found := ERRORS.search(log):
        raise SimulationError(f"{path}: ngspice reported '{found.group(0).strip()}'; see {name}.log")
    return log


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

def read_waveforms(path):
    """A wrdata table with one time column and vector names: {name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"waveform file {path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no waveform")
    names = lines[0]
    if names[0] != "time" or len(set(names)) != len(names):
        raise SimulationError(f"{path}: the first line must name time and each vector once")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise SimulationError(f"{path}:{number}: {len(words)} columns where the header names {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(words) or not all(map(math.isfinite, values)):
            raise SimulationError(f"{path}:{number}: unreadable number in {' '.join(words)!r}")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise SimulationError(f"{path}: time does not increase")
    return columns


def read_printed(log, names):
    """Values that the deck printed as 'name = number', each once."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SimulationError(f"{match.group(1)} was printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SimulationError(f"unreadable value in {line.strip()!r}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"ngspice did not print {', '.join(missing)}")
    return found
