# ------------------------------------------------------------------------------
# layers.py    GDS layer numbers read from the kit's layer file
# ------------------------------------------------------------------------------

import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from adroit.tech.rules import KIT, RuleError, kit_root

LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"


class Layers:
    """GDS layer and datatype by the kit's names, such as Metal1.pin."""

    def __init__(self, numbers, source):
        self.numbers = numbers
        self.source = source

    @classmethod
    def load(cls, kit=KIT, pdk_root=None, layer_file=None):
        path = Path(layer_file) if layer_file else kit_root(kit, pdk_root) / LAYER_FILE
        if not path.is_file():
            raise RuleError(f"layer file {path} is missing")
        try:
            tree = ElementTree.parse(path)
        except ElementTree.ParseError as error:
            raise RuleError(f"layer file {path} cannot be parsed: {error}") from None
        numbers = {}
        for entry in tree.getroot().iter("properties"):
            name = entry.findtext("name")
            source = entry.findtext("source")
            if not name or not source:
                continue
            match = re.fullmatch(r"\s*(\d+)/(\d+)\s*", source)
            if not match:
                raise RuleError(f"layer {name} in {path} has no layer/datatype source: {source!r}")
            numbers[name.strip()] = (int(match.group(1)), int(match.group(2)))
        if not numbers:
            raise RuleError(f"layer file {path} names no layers")
        return cls(numbers, path)

    def __call__(self, name):
        """Layer and datatype; a bare name means its drawing purpose."""
        key = name if "." in name else name + ".drawing"
        if key not in self.numbers:
            raise RuleError(f"layer {key} is not in the kit's layer file {self.source}")
        return self.numbers[key]
