# ------------------------------------------------------------------------------
# __init__.py    the library's cells in build order
# ------------------------------------------------------------------------------

from adroit.cells import ad_dff_1, ad_dlhq_1, ad_fill_1, ad_icg_1, ad_inv_1, ad_lector_and2_1, ad_tap

CELLS = {
    "ad_inv_1":         ad_inv_1,
    "ad_tap":           ad_tap,
    "ad_fill_1":        ad_fill_1,
    "ad_dlhq_1":        ad_dlhq_1,
    "ad_icg_1":         ad_icg_1,
    "ad_lector_and2_1": ad_lector_and2_1,
    "ad_dff_1":         ad_dff_1,
}


def logic_cells():
    """Cells with a Liberty function, a latch, a clock gate or a flip-flop, which are characterised and modelled."""
    return [name for name, module in CELLS.items()
            if any(getattr(module, key, None) for key in ("FUNCTIONS", "LATCH", "CLOCK_GATE", "FLIP_FLOP"))]


def peers():
    """Kit cells that the datasheets set beside the library's own."""
    return [module.PEER for module in CELLS.values() if getattr(module, "PEER", "")]
