# ------------------------------------------------------------------------------
# bench.py    settings of a command bench that signoff runs
# ------------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import replace
from pathlib import Path

from adroit.characterise import CharacteriseError, corners

CLOSE = 1e-6           # share by which the run's supply and temperature may differ from the corner's


class BenchError(CharacteriseError):
    """A setting, a Liberty table or a run from which a bench can give no figure."""


def close(found, expected):
    return len(found) == len(expected) and all(math.isclose(a, b, rel_tol=CLOSE) for a, b in zip(found, expected))


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def bench_corner(limits=corners.LIMITS):
    """The limits file's corner that signoff runs, read from signoff's own models and supply."""
    name = setting("SIGNOFF_CORNER")
    (corner,) = corners.pick(corners.load(limits), [name])
    for key, expected in (("SIGNOFF_VDD", corner.vdd), ("SIGNOFF_TEMP", corner.temp)):
        try:
            value = float(setting(key))
        except ValueError:
            raise BenchError(f"{key} {os.environ[key]!r} is not a number") from None
        if not math.isclose(value, expected, rel_tol=CLOSE):
            raise BenchError(f"{key} is {value:g}, where corner {name} of {limits} has {expected:g}")
    header = Path(setting("SIGNOFF_HEADER"))
    if not header.is_file():
        raise BenchError(f"signoff's header {header} is missing")
    return replace(corner, header=str(header))


def command(bench, figures):
    """Prints the figures that figures(corner) gives at the corner that signoff runs; the exit status."""
    try:
        found = figures(bench_corner())
    except CharacteriseError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0
