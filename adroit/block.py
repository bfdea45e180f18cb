# ------------------------------------------------------------------------------
# block.py    instances, area and Metal1 tracks of a routed block
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from adroit.tech.template import TRACK_PITCH, TRACKS

FILLERS     = {"ad_fill_1"}
RAIL_TRACKS = (1, TRACKS - 1)
FLIPPED     = {"S", "FS"}


class BlockError(Exception):
    """A routed block or abstract that cannot be read, or a block that misses its aim."""


@dataclass
class Row:
    x:      int
    y:      int
    orient: str
    sites:  int
    step:   int


@dataclass
class Block:
    design:    str
    units:     int
    die:       tuple
    rows:      list
    masters:   Counter
    wires:     Counter = field(default_factory=Counter)
    off_track: int = 0


# ------------------------------------------------------------------------------
# LEF sizes
# ------------------------------------------------------------------------------

def sizes(paths):
    """{name: (width, height)} in um of every MACRO and SITE in the LEF files."""
    found = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise BlockError(f"{path} is missing")
        text = path.read_text()
        for kind, name in re.findall(r"^\s*(MACRO|SITE) (\S+)\s*$", text, re.M):
            body = re.search(rf"^\s*{kind} {re.escape(name)}\s*$(.*?)^\s*END {re.escape(name)}\s*$", text, re.M | re.S)
            size = body and re.search(r"^\s*SIZE (\S+) BY (\S+) ;", body.group(1), re.M)
            if not size:
                raise BlockError(f"{path}: {kind} {name} has no SIZE")
            try:
                found[name] = (float(size.group(1)), float(size.group(2)))
            except ValueError:
                raise BlockError(f"{path}: {kind} {name} has an unread SIZE") from None
    return found


# ------------------------------------------------------------------------------
# DEF reading
# ------------------------------------------------------------------------------

def section(text, name, path):
    body = re.search(rf"^{name} (\d+) ;(.*?)^END {name}\s*$", text, re.M | re.S)
    if not body:
        raise BlockError(f"{path} has no {name} section")
    entries = [entry.strip() for entry in body.group(2).split(";") if entry.strip()]
    return int(body.group(1)), entries


def read(path, site_height_um):
    """The block of a DEF file; the site's height places each row's tracks."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    text = path.read_text(errors="replace")
    design = re.search(r"^DESIGN (\S+) ;", text, re.M)
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    if not design or not units or not die or not re.search(r"^END DESIGN", text, re.M):
        raise BlockError(f"{path} is cut off or is not DEF: DESIGN, UNITS, DIEAREA and END DESIGN are needed")

    # rows
    rows = []
    for line in re.findall(r"^ROW .*$", text, re.M):
        match = re.fullmatch(r"ROW \S+ \S+ (-?\d+) (-?\d+) (N|S|FN|FS) DO (\d+) BY 1 STEP (\d+) 0 ;", line.strip())
        if not match:
            raise BlockError(f"{path}: unread row {line.strip()!r}")
        x, y, orient, sites, step = match.groups()
        rows.append(Row(int(x), int(y), orient, int(sites), int(step)))
    if not rows:
        raise BlockError(f"{path} has no row")

    # instances
    count, entries = section(text, "COMPONENTS", path)
    if count != len(entries):
        raise BlockError(f"{path}: COMPONENTS says {count} and holds {len(entries)}")
    masters = Counter()
    for entry in entries:
        words = entry.split()
        if len(words) < 3 or words[0] != "-":
            raise BlockError(f"{path}: unread component {entry[:60]!r}")
        masters[words[2]] += 1

    block = Block(design.group(1), int(units.group(1)), tuple(map(int, die.groups())), rows, masters)
    site_height = round(site_height_um * block.units)

    # Metal1 wires along a row
    _, nets = section(text, "NETS", path)
    pitch = TRACK_PITCH * block.units // 1000
    for net in nets:
        for x1, y1, x2, y2 in re.findall(r"(?:ROUTED|NEW) Metal1 \( (\S+) (\S+)(?: \S+)? \) \( (\S+) (\S+)", net):
            if y2 != "*" or x2 == "*":
                continue
            if not re.fullmatch(r"-?\d+", y1):
                raise BlockError(f"{path}: unread Metal1 wire at y {y1!r}")
            y = int(y1)
            row = next((row for row in rows if row.y <= y < row.y + site_height), None)
            offset = y - row.y if row else -1
            if row is None or offset % pitch:
                block.off_track += 1
                continue
            track = offset // pitch
            block.wires[TRACKS - track if row.orient in FLIPPED else track] += 1
    return block


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def core(block, site_height):
    """(x0, y0, x1, y1) in DEF units: the box round every row."""
    return (min(row.x for row in block.rows), min(row.y for row in block.rows),
            max(row.x + row.sites * row.step for row in block.rows), max(row.y + site_height for row in block.rows))


def site_height_um(abstracts, site):
    if site not in abstracts:
        raise BlockError(f"no LEF gives the site {site}")
    return abstracts[site][1]


def figures(block, abstracts, site):
    """Areas in um2 and the utilisation of the core by every instance but fillers."""
    scale = block.units
    site_height = round(site_height_um(abstracts, site) * scale)
    x0, y0, x1, y1 = core(block, site_height)
    unknown = sorted(set(block.masters) - set(abstracts))
    if unknown:
        raise BlockError(f"no LEF gives the size of {', '.join(unknown)}")
    area = {master: count * abstracts[master][0] * abstracts[master][1] for master, count in block.masters.items()}
    core_area = (x1 - x0) * (y1 - y0) / scale ** 2
    placed = sum(value for master, value in area.items() if master not in FILLERS)
    die = block.die
    return {
        "die_um2":     (die[2] - die[0]) * (die[3] - die[1]) / scale ** 2,
        "core_um2":    core_area,
        "core_origin": (x0 / scale, y0 / scale),
        "rows":        len(block.rows),
        "cells_um2":   placed,
        "utilisation": placed / core_area,
        "area":        area,
    }


def missing_tracks(block):
    """Tracks beside the rails that carry no Metal1 wire."""
    return [track for track in RAIL_TRACKS if not block.wires[track]]


def listed_tracks(pending, design):
    """Rail tracks that the open list names as bare in this design, by their rows' keys."""
    path = Path(pending)
    if not path.is_file():
        raise BlockError(f"open list {path} is missing")
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        match = re.fullmatch(rf"library:block:{re.escape(design)}:track_(\d+)", words[0])
        if not match:
            continue
        track = int(match.group(1))
        if track not in RAIL_TRACKS:
            raise BlockError(f"{path}: {words[0]} names track {track}, which is not beside a rail")
        if len(words) < 2:
            raise BlockError(f"{path}: {words[0]} gives no reason")
        found.append(track)
    return found


def judge_tracks(block, listed):
    """Notes of listed misses; a bare track that is not listed, or a listed one that is not bare, fails."""
    bare = missing_tracks(block)
    unlisted = [track for track in bare if track not in listed]
    if unlisted:
        raise BlockError(f"no Metal1 wire runs on track {' or '.join(map(str, unlisted))} beside the rails")
    stale = [track for track in listed if track not in bare]
    if stale:
        raise BlockError(f"the open list names track {' and '.join(map(str, stale))} of {block.design} as bare, "
                         f"but it carries wires; remove the row")
    return [f"listed miss: no Metal1 wire runs on track {track} beside the rails" for track in bare]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(block, numbers):
    lines = [f"block {block.design}", "", f"{'master':<12} {'instances':>9} {'area (um2)':>11}"]
    for master in sorted(block.masters):
        lines.append(f"{master:<12} {block.masters[master]:>9} {numbers['area'][master]:>11.2f}")
    lines += [
        "",
        f"{'die area':<24} {numbers['die_um2']:>10.2f} um2",
        f"{'core area':<24} {numbers['core_um2']:>10.2f} um2",
        f"{'core origin':<24} {numbers['core_origin'][0]:>10.2f} {numbers['core_origin'][1]:.2f} um",
        f"{'rows':<24} {numbers['rows']:>10}",
        f"{'cells but fillers':<24} {numbers['cells_um2']:>10.2f} um2",
        f"{'utilisation':<24} {100 * numbers['utilisation']:>10.1f} %",
        "",
        f"{'Metal1 track':<12} {'wires':>6}",
    ]
    lines += [f"{track:<12} {block.wires[track]:>6}" for track in range(1, TRACKS)]
    lines.append(f"{'off track':<12} {block.off_track:>6}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adroit.block")
    parser.add_argument("def_file", help="the routed block's DEF")
    parser.add_argument("--lef", nargs="+", required=True, help="LEF files of the site and every master")
    parser.add_argument("--site", default="adroit_site")
    parser.add_argument("--pending", default="signoff/pending", help="the open list, whose rows may name a bare track")
    args = parser.parse_args(argv)
    try:
        abstracts = sizes(args.lef)
        block = read(args.def_file, site_height_um(abstracts, args.site))
        print(report(block, figures(block, abstracts, args.site)), end="")
        for note in judge_tracks(block, listed_tracks(args.pending, block.design)):
            print(note)
    except BlockError as error:
        print(f"adroit.block: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
