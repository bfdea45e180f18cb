# ------------------------------------------------------------------------------
# corners.py    corners read from the locked limits file
# ------------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from adroit.characterise import CharacteriseError

LIMITS = Path("signoff/adroit.limits.toml")
PROCESSES = ("tt", "ss", "ff")


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    lib:     str
    header:  str = ""      # a bench's file of models, temperature and supply, in place of the kit's

    @property
    def library(self):
        """The Liberty library name, the file name without its suffix."""
        return Path(self.lib).stem

    @property
    def peers(self):
        """The library name of the kit cells characterised at this corner."""
        return "peers_" + self.library.split("_", 1)[-1]


def load(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"limits file {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    corners = []
    for entry in table.get("corner", []):
        try:
            name, process = entry["name"], entry["process"]
            vdd, temp = float(entry["vdd"]), float(entry["temp"])
            libs = entry["lib"]
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError(f"{path}: corner {entry!r} lacks {error}") from None
        if process not in PROCESSES:
            raise CharacteriseError(f"{path}: corner {name} has unknown process {process!r}")
        if not 0 < vdd < 2:
            raise CharacteriseError(f"{path}: corner {name} has supply {vdd} V, outside the 1.2 V devices' range")
        if len(libs) != 1:
            raise CharacteriseError(f"{path}: corner {name} must name one Liberty file")
        corners.append(Corner(name, process, vdd, temp, libs[0]))
    if not corners:
        raise CharacteriseError(f"{path} names no corner")
    return corners


def pick(corners, names):
    """The corners named, in the order given; an unknown name fails."""
    known = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CharacteriseError(f"unknown corner {', '.join(unknown)}; the limits file has {', '.join(known)}")
    return [known[name] for name in names]
