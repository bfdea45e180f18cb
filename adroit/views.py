# ------------------------------------------------------------------------------
# views.py    writes each cell's GDS and LEF from source
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from adroit import lef
from adroit.cells import CELLS
from adroit.tech.rules import RuleError
from adroit.tech.template import Template


def write_gds(name, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    CELLS[name].build(layout)
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adroit.views")
    parser.add_argument("--gds", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("--lef", default="build/lef", help="folder for CELL.lef and the site")
    parser.add_argument("cells", nargs="*", help="cells to write (default: all)")
    options = parser.parse_args(argv)
    names = options.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error("unknown cell: " + ", ".join(unknown))
    try:
        template = Template.load()
        Path(options.lef).mkdir(parents=True, exist_ok=True)
        lef.write_site(Path(options.lef) / f"{lef.SITE}.lef", template)
        for name in names:
            gds = write_gds(name, options.gds)
            lef.write(name, gds, f"cells/{name}.cdl", Path(options.lef) / f"{name}.lef",
                      CELLS[name].CLASS, template)
            print(f"views: {name}")
    except RuleError as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
