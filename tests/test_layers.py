# ------------------------------------------------------------------------------
# test_layers.py    GDS layer numbers read from the kit's layer file
# ------------------------------------------------------------------------------

import pytest

from adroit.tech.layers import Layers
from adroit.tech.rules import RuleError


@pytest.fixture(scope="module")
def layers():
    return Layers.load()


@pytest.mark.parametrize("name, number", [
    ("Activ", (1, 0)),
    ("Activ.drawing", (1, 0)),
    ("Metal1.pin", (8, 2)),
    ("Metal1.text", (8, 25)),
    ("prBoundary.boundary", (189, 4)),
])
def test_kit_layer_numbers(layers, name, number):
    assert layers(name) == number


def test_unknown_layer(layers):
    with pytest.raises(RuleError, match=r"layer Metal99\.drawing is not in the kit's layer file"):
        layers("Metal99")


def test_missing_layer_file(tmp_path):
    with pytest.raises(RuleError, match="layer file .*absent.lyp is missing"):
        Layers.load(layer_file=tmp_path / "absent.lyp")


def test_garbled_layer_file(cases):
    with pytest.raises(RuleError, match="garbled_layers.lyp cannot be parsed"):
        Layers.load(layer_file=cases / "garbled_layers.lyp")


def test_layer_file_without_layers(cases):
    with pytest.raises(RuleError, match="empty_layers.lyp names no layers"):
        Layers.load(layer_file=cases / "empty_layers.lyp")


def test_unsupported_kit():
    with pytest.raises(RuleError, match="kit 'nokit' is not supported"):
        Layers.load(kit="nokit")
