# ------------------------------------------------------------------------------
# __init__.py    characterisation of the library's cells in ngspice
# ------------------------------------------------------------------------------


class CharacteriseError(Exception):
    """A run, a waveform or a cell description that gives no trustworthy figure."""
