# ------------------------------------------------------------------------------
# rules.py    rule values read from the kit's DRC deck
# ------------------------------------------------------------------------------

import json
import math
import os
from pathlib import Path

KIT = "ihp-sg13g2"
DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class RuleError(Exception):
    """A kit, deck file or rule that cannot be read."""


# ------------------------------------------------------------------------------
# Kit location
# ------------------------------------------------------------------------------

def kit_root(kit=KIT, pdk_root=None):
    if kit != KIT:
        raise RuleError(f"kit '{kit}' is not supported; adroit is drawn for {KIT} only")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set; it must name the folder that holds " + KIT)
    path = Path(root) / kit
    if not path.is_dir():
        raise RuleError(f"kit folder {path} does not exist")
    return path


# ------------------------------------------------------------------------------
# Rule table
# ------------------------------------------------------------------------------

class Rules:
    """Rule values in micrometres, looked up by the kit's rule names (M1.b, Gat.c)."""

    def __init__(self, values, source):
        self.values = values
        self.source = source

    @classmethod
    def load(cls, kit=KIT, pdk_root=None, deck=None):
        path = Path(deck) if deck else kit_root(kit, pdk_root) / DECK
        if not path.is_file():
            raise RuleError(f"rule deck values {path} are missing")
        try:
            document = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise RuleError(f"rule deck values {path} cannot be parsed: {error}") from None
        table = document.get("drc_rules") if isinstance(document, dict) else None
        if not isinstance(table, dict) or not table:
            raise RuleError(f"rule deck values {path} hold no 'drc_rules' table")
        rules = cls(dict(table), path)
        rules("grid")
        return rules

    def __call__(self, name):
        key = name.replace(".", "_")
        if key not in self.values:
            raise RuleError(f"rule {name} is not in the kit's deck values {self.source}")
        value = self.values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleError(f"rule {name} in {self.source} is not a number: {value!r}")
        return float(value)

    def nm(self, name):
        """The rule's value in nanometres, the layout's database unit."""
        return round(self(name) * 1000)

    @property
    def grid_nm(self):
        return self.nm("grid")
