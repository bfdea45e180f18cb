# ------------------------------------------------------------------------------
# ad_tap.py    layout of the well and substrate tie
# ------------------------------------------------------------------------------

from adroit.cells.builder import CellBuilder
from adroit.tech.template import TAP_SITES

SITES = TAP_SITES
CLASS = "CORE WELLTAP"


def build(layout):
    cell = CellBuilder(layout, "ad_tap", SITES)

    # rails and NWell without the core pSD band, which would cover the ntap
    cell.rails(implant="none")

    # ties under both rails
    cell.tap()
    return cell.finish()
