# ------------------------------------------------------------------------------
# test_rules.py    rule values read from the kit's DRC deck
# ------------------------------------------------------------------------------

import pytest

from adroit.tech.rules import Rules, RuleError


@pytest.fixture(scope="module")
def rules():
    return Rules.load()


def test_known_rule_by_kit_name(rules):
    assert rules("M1.b") == pytest.approx(0.18)
    assert rules.nm("M1.b") == 180


def test_grid_is_5_nm(rules):
    assert rules.grid_nm == 5


def test_unknown_rule_names_the_rule(rules):
    with pytest.raises(RuleError, match=r"rule M1\.zz is not in"):
        rules("M1.zz")


def test_rule_without_a_number_fails_when_asked(rules):
    assert rules.values["LBE_h"] == "No value"
    with pytest.raises(RuleError, match=r"rule LBE\.h .* is not a number: 'No value'"):
        rules.nm("LBE.h")


def test_unsupported_kit():
    with pytest.raises(RuleError, match=r"kit 'nokit' is not supported; adroit is drawn for ihp-sg13g2 only"):
        Rules.load(kit="nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuleError, match="PDK_ROOT is not set"):
        Rules.load()


def test_pdk_root_without_the_kit(tmp_path):
    with pytest.raises(RuleError, match="kit folder .* does not exist"):
        Rules.load(pdk_root=tmp_path)


def test_missing_deck_file(tmp_path):
    with pytest.raises(RuleError, match="rule deck values .*absent.json are missing"):
        Rules.load(deck=tmp_path / "absent.json")


def test_missing_deck_file_in_the_kit(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(RuleError, match="sg13g2_tech_default.json are missing"):
        Rules.load(pdk_root=tmp_path)


def test_garbled_deck_file(cases):
    with pytest.raises(RuleError, match="garbled_rules.json cannot be parsed"):
        Rules.load(deck=cases / "garbled_rules.json")


def test_deck_file_without_rule_table(cases):
    with pytest.raises(RuleError, match="no_table_rules.json hold no 'drc_rules' table"):
        Rules.load(deck=cases / "no_table_rules.json")


def test_deck_file_without_grid(tmp_path):
    deck = tmp_path / "no_grid.json"
    deck.write_text('{"drc_rules": {"M1_b": 0.18}}')
    with pytest.raises(RuleError, match="rule grid is not in"):
        Rules.load(deck=deck)
