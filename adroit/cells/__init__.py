# ------------------------------------------------------------------------------
# __init__.py    the library's cells in build order
# ------------------------------------------------------------------------------

from adroit.cells import ad_dlhq_1, ad_fill_1, ad_icg_1, ad_inv_1, ad_tap

CELLS = {
    "ad_inv_1":  ad_inv_1,
    "ad_tap":    ad_tap,
    "ad_fill_1": ad_fill_1,
    "ad_dlhq_1": ad_dlhq_1,
    "ad_icg_1":  ad_icg_1,
}


def logic_cells():
    """Cells with a Liberty function or a latch, which are characterised and modelled."""
    return [name for name, module in CELLS.items()
            if getattr(module, "FUNCTIONS", None) or getattr(module, "LATCH", None)]


def peers():
    """Kit cells that the datasheets set beside the library's own."""
    return [module.PEER for module in CELLS.values() if getattr(module, "PEER", "")]
