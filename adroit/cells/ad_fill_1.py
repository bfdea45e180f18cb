# ------------------------------------------------------------------------------
# ad_fill_1.py    layout of the one-site filler
# ------------------------------------------------------------------------------

from adroit.cells.builder import CellBuilder

SITES = 1
CLASS = "CORE SPACER"


def build(layout):
    cell = CellBuilder(layout, "ad_fill_1", SITES)

    # rails, NWell and the pSD band keep the row's implants continuous
    cell.rails()
    return cell.finish()
