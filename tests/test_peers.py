# ------------------------------------------------------------------------------
# test_peers.py    kit cell areas read from a macro's own SIZE
# ------------------------------------------------------------------------------

import shutil

import pytest

from adroit.characterise import CharacteriseError
from adroit.characterise.__main__ import PEER_LEF, peer_area


@pytest.fixture
def root(tmp_path, cases):
    """A kit folder whose cell LEF is the case file."""
    path = tmp_path / PEER_LEF
    path.parent.mkdir(parents=True)
    shutil.copy(cases / "peer_macros.lef", path)
    return tmp_path


def test_area_from_the_macro_size(root):
    assert peer_area("peer_sized", root) == pytest.approx(1.44 * 3.78)


def test_macro_without_size_does_not_take_the_next_one(root):
    with pytest.raises(CharacteriseError, match="no macro peer_nosize with a SIZE"):
        peer_area("peer_nosize", root)


def test_unknown_macro_fails(root):
    with pytest.raises(CharacteriseError, match="no macro peer_missing"):
        peer_area("peer_missing", root)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="is missing"):
        peer_area("peer_sized", tmp_path)
