# ------------------------------------------------------------------------------
# test_document.py    the committed template datasheet against a fresh one
# ------------------------------------------------------------------------------

from pathlib import Path

from adroit.tech.document import document

COMMITTED = Path(__file__).parent.parent / "doc" / "template.rst"


def test_committed_datasheet_is_current(template):
    assert COMMITTED.read_text() == document(template), "run make update and commit doc/template.rst"


def test_every_clearance_is_listed(template):
    text = document(template)
    for item in template.clearances:
        assert item.name in text

