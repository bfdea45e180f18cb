# ------------------------------------------------------------------------------
# test_template.py    the row template recomputed from the deck's values
# ------------------------------------------------------------------------------

import re

import pytest

from adroit.tech.template import TemplateError

HEIGHT = 3360      # 8 Metal1 tracks of 420 nm
TRACK = 420
NMOS = 900


def up(value, grid):
    return -(-value // grid) * grid


# ------------------------------------------------------------------------------
# Values recomputed from the raw deck, in nanometres
# ------------------------------------------------------------------------------

def test_rail_width(template, deck):
    # a via landing on track 1 keeps M1.b to the rail
    rail = 2 * (TRACK - deck["V1_a"] // 2 - deck["V1_c"] - deck["M1_b"])
    assert rail == 270
    assert template.rail_width == rail


def test_nmos_band(template, deck):
    # gate endcap Gat.c past the Activ, half of Gat.b to the mirrored row's endcap
    bottom = deck["Gat_c"] + deck["Gat_b"] // 2
    assert bottom == 270
    assert (template.nmos_bottom, template.nmos_top) == (bottom, bottom + NMOS)


def test_nwell_edge(template, deck):
    assert deck["pSD_j"] <= deck["NW_d"]          # NW.d sets the edge, not pSD.j
    edge = deck["Gat_c"] + deck["Gat_b"] // 2 + NMOS + deck["NW_d"]
    assert edge == 1480
    assert template.nwell_bottom == template.psd_bottom == edge


def test_pmos_band(template, deck):
    bottom = 1480 + deck["NW_c"]
    top = HEIGHT - deck["Gat_c"] - deck["Gat_b"] // 2
    assert (bottom, top, top - bottom) == (1790, 3090, 1300)
    assert (template.pmos_bottom, template.pmos_top) == (bottom, top)
    assert template.pmos_width == 1300


def test_psd_overhang(template, deck):
    overhang = up((deck["pSD_a"] + 1) // 2, deck["grid"])
    assert overhang == 155
    assert template.psd_overhang == overhang
    assert template.psd_top == HEIGHT + overhang


def test_tap_edges(template, deck):
    tie = deck["Cnt_a"] + 2 * deck["Cnt_c"]
    ntap_top = HEIGHT - 155 - deck["pSD_d1"]
    ptap_bottom = 155 + deck["pSD_c1"]
    assert (ntap_top - tie, ntap_top) == (2875, 3175)
    assert (ptap_bottom, ptap_bottom + tie) == (185, 485)
    assert (template.ntap_bottom, template.ntap_top) == (2875, 3175)
    assert (template.ptap_bottom, template.ptap_top) == (185, 485)
    assert template.nwell_top == max(3090 + deck["NW_c"], ntap_top + deck["NW_e"]) == 3415


def test_every_clearance_is_met(template):
    assert len(template.clearances) > 30
    assert [item.name for item in template.clearances if not item.met] == []


@pytest.mark.parametrize("name, value, least", [
    ("rail width",                      270, 160),
    ("VSS rail to landing on track 1",  420 - (95 + 10) - 135, 180),
    ("landings on adjacent tracks",     420 - 210, 180),
    ("vias on adjacent tracks",         420 - 190, 220),
    ("NWell to NMOS",                   1480 - 1170, 310),
    ("PMOS width",                      3090 - 1790, 1250),
    ("poly contact between the bands", 1790 - 1170 - 160, 2 * 140),
    ("ptap to NWell",                   1480 - 485, 240),
])
def test_clearance_by_hand(template, name, value, least):
    item = {item.name: item for item in template.clearances}[name]
    assert (item.value, item.least) == (value, least)


def clearances_from_deck(d):
    """Every clearance of the row as (value, least), worked out from the deck's values."""
    half = lambda value: up((value + 1) // 2, d["grid"])
    landing = d["V1_a"] // 2 + d["V1_c"]                        # half height of a Via1 landing
    rail = TRACK - landing - d["M1_b"]                           # half width of a rail
    nmos_bottom = d["Gat_c"] + half(d["Gat_b"])
    nmos_top = nmos_bottom + NMOS
    edge = nmos_top + max(d["NW_d"], d["pSD_j"])                 # NWell and pSD edge
    pmos_bottom = edge + max(d["NW_c"], d["pSD_i"])
    overhang = half(max(d["pSD_a"], d["pSD_b"]))                 # pSD past the top edge
    pmos_top = min(HEIGHT + overhang - d["pSD_i"], HEIGHT - nmos_bottom)
    inset = max(half(d["Act_b"]), d["pSD_c"])                    # diffusion from a cell side
    nwell_out = d["NW_c"] - inset                                # NWell past a cell side
    tie = d["Cnt_a"] + 2 * d["Cnt_c"]
    ntap_top = HEIGHT - overhang - d["pSD_d1"]
    ptap_bottom = overhang + d["pSD_c1"]
    nwell_top = max(pmos_top + d["NW_c"], ntap_top + d["NW_e"])
    tie_inset = max(half(d["Act_b"]), d["NW_e"] - nwell_out, d["pSD_d1"])
    return {
        "rail width":                               (2 * rail, d["M1_a"]),
        "VSS rail to landing on track 1":           (TRACK - landing - rail, d["M1_b"]),
        "landing on track 7 to VDD rail":           (HEIGHT - rail - 7 * TRACK - landing, d["M1_b"]),
        "landings on adjacent tracks":              (TRACK - 2 * landing, d["M1_b"]),
        "landings on adjacent sites":               (480 - d["V1_a"] - 2 * d["V1_c1"], d["M1_b"]),
        "vias on adjacent tracks":                  (TRACK - d["V1_a"], d["V1_b"]),
        "vias on adjacent sites":                   (480 - d["V1_a"], d["V1_b"]),
        "Metal2 wires on adjacent sites":           (480 - d["Mn_a"], d["Mn_b"]),
        "NMOS endcaps across VSS":                  (2 * (nmos_bottom - d["Gat_c"]), d["Gat_b"]),
        "PMOS endcaps across VDD":                  (2 * (HEIGHT - pmos_top - d["Gat_c"]), d["Gat_b"]),
        "NWell to NMOS":                            (edge - nmos_top, d["NW_d"]),
        "NWell around PMOS":                        (pmos_bottom - edge, d["NW_c"]),
        "NWell around PMOS at the top":             (nwell_top - pmos_top, d["NW_c"]),
        "NWell around PMOS at the sides":           (nwell_out + inset, d["NW_c"]),
        "pSD to NMOS gate":                         (edge - nmos_top, d["pSD_j"]),
        "pSD around PMOS gate":                     (pmos_bottom - edge, d["pSD_i"]),
        "pSD around PMOS gate at the top":          (HEIGHT + overhang - pmos_top, d["pSD_i"]),
        "pSD around PMOS at the sides":             (inset, d["pSD_c"]),
        "pSD band width":                           (HEIGHT + overhang - edge, d["pSD_a"]),
        "NWell band width":                         (nwell_top - edge, d["NW_a"]),
        "diffusion across a cell edge":             (2 * inset, d["Act_b"]),
        "PMOS width":                               (pmos_top - pmos_bottom, 1250),
        "poly contact between the bands":           (pmos_bottom - nmos_top - d["Cnt_a"], 2 * d["Cnt_e"]),
        "pSD bands of mirrored rows at a corner":   (2 * overhang, d["pSD_a"]),
        "ntap to the next row's pSD":               (HEIGHT - overhang - ntap_top, d["pSD_d1"]),
        "ntaps of mirrored rows":                   (2 * (HEIGHT - ntap_top), d["Act_b"]),
        "NWell around the ntap":                    (ntap_top - tie - edge, d["NW_e"]),
        "NWell around the ntap at the top":         (nwell_top - ntap_top, d["NW_e"]),
        "NWell around the ntap at the sides":       (nwell_out + tie_inset, d["NW_e"]),
        "ptaps of mirrored rows":                   (2 * ptap_bottom, d["Act_b"]),
        "tap pSD of mirrored rows":                 (2 * overhang, d["pSD_b"]),
        "tap pSD height":                           (tie + 2 * d["pSD_c1"], d["pSD_a"]),
        "tap pSD to a neighbour's NMOS":            (inset, d["pSD_d"]),
        "tap pSD to a neighbour's NMOS gate":       (inset + max(d["Act_c"], d["Cnt_f"]), d["pSD_j"]),
        "tap pSD to the mirrored row's NMOS gate":  (overhang + nmos_bottom, d["pSD_j"]),
        "ptap to NWell":                            (edge - ptap_bottom - tie, d["NW_f"]),
    }


def test_every_clearance_from_the_deck(template, deck):
    expected = clearances_from_deck(deck)
    found = {item.name: (item.value, item.least) for item in template.clearances}
    assert found == expected


# ------------------------------------------------------------------------------
# One grid step either side of a limit
# ------------------------------------------------------------------------------

LIMITS = [
    # rule changed, value that exactly meets, value one step past, clearance, its rule
    ("M1_a",  0.27,  0.275, "rail width",                              "M1.a"),
    ("M1_b",  0.19,  0.195, "landings on adjacent sites",              "M1.b"),
    ("V1_b",  0.23,  0.235, "vias on adjacent tracks",                 "V1.b"),
    ("Mn_b",  0.28,  0.285, "Metal2 wires on adjacent sites",          "Mn.b"),
    ("NW_c",  0.36,  0.365, "PMOS width",                              "template"),
    ("NW_d",  0.36,  0.365, "PMOS width",                              "template"),
    ("NW_a",  1.935, 1.94,  "NWell band width",                        "NW.a"),
    ("NW_e",  1.395, 1.4,   "NWell around the ntap",                   "NW.e"),
    ("NW_f",  0.995, 1.0,   "ptap to NWell",                           "NW.f"),
    ("pSD_a", 0.36,  0.365, "tap pSD height",                          "pSD.a"),
    ("pSD_d", 0.18,  0.185, "tap pSD to a neighbour's NMOS",           "pSD.d"),
    ("Act_b", 0.37,  0.375, "ntaps of mirrored rows",                  "Act.b"),
    ("Cnt_e", 0.23,  0.235, "poly contact between the bands",         "Cnt.e"),
    ("Gat_c", 0.055, 0.05,  "tap pSD to the mirrored row's NMOS gate", "pSD.j"),
    ("pSD_c", 0.18,  0.175, "tap pSD to a neighbour's NMOS",           "pSD.d"),
    ("Cnt_c", 0.045, 0.04,  "tap pSD height",                          "pSD.a"),
]


@pytest.mark.parametrize("key, met, past, name, rule", LIMITS, ids=[limit[0] for limit in LIMITS])
def test_limit_exactly_met(derived, key, met, past, name, rule):
    items = {item.name: item for item in derived(**{key: met}).check()}
    assert items[name].value == items[name].least


@pytest.mark.parametrize("key, met, past, name, rule", LIMITS, ids=[limit[0] for limit in LIMITS])
def test_limit_one_step_past(derived, key, met, past, name, rule):
    with pytest.raises(TemplateError, match=re.escape(name) + r" is [0-9.]+ um, under " + re.escape(rule)):
        derived(**{key: past}).check()


def test_rail_width_follows_m1_b(derived):
    # M1.b at 0.235 gives a rail of exactly M1.a, but the landings on adjacent
    # tracks (0.21 um apart) break M1.b first; at 0.24 the rail breaks M1.a too
    assert derived(M1_b=0.235).rail_width == 160
    with pytest.raises(TemplateError, match="landings on adjacent tracks") as error:
        derived(M1_b=0.235).check()
    assert "rail width" not in str(error.value)
    assert derived(M1_b=0.24).rail_width == 150
    with pytest.raises(TemplateError, match=r"rail width is 0\.150 um, under M1\.a 0\.160 um"):
        derived(M1_b=0.24).check()


def test_values_off_the_grid(derived):
    with pytest.raises(TemplateError, match="off the manufacturing grid: nmos_bottom"):
        derived(Gat_c=0.183).check()


def test_landings_on_adjacent_sites(derived):
    # M1.b 0.195 um: landings on adjacent Metal2 tracks of one Metal1 track are 0.19 um apart
    template = derived(M1_b=0.195)
    assert template.site_width - template.landing_width == 190
    with pytest.raises(TemplateError, match="M1.b"):
        template.check()


# ------------------------------------------------------------------------------
# Each greater or lesser of two rules, with either one ahead
# ------------------------------------------------------------------------------

PICKS = [
    # rules changed, template value, expected in nanometres
    ({},                         "nwell_bottom",    1170 + 310),
    ({"pSD_j": 0.35},            "nwell_bottom",    1170 + 350),
    ({},                         "pmos_bottom",     1480 + 310),
    ({"pSD_i": 0.33},            "pmos_bottom",     1480 + 330),
    ({},                         "pmos_top",        3360 - 180 - 90),
    ({"pSD_i": 0.46},            "pmos_top",        3360 + 155 - 460),
    ({},                         "psd_overhang",    155),
    ({"pSD_a": 0.40},            "psd_overhang",    200),
    ({"pSD_b": 0.40},            "psd_overhang",    200),
    ({},                         "diffusion_inset", 180),
    ({"Act_b": 0.40},            "diffusion_inset", 200),
    ({},                         "nwell_top",       3175 + 240),
    ({"NW_e": 0.20},             "nwell_top",       3090 + 310),
    ({},                         "tie_inset",       240 - 130),
    ({"Act_b": 0.24},            "tie_inset",       120),
    ({"pSD_d1": 0.15},           "tie_inset",       150),
]


@pytest.mark.parametrize("changes, name, expected", PICKS,
                         ids=[f"{name}-{'-'.join(changes) or 'kit'}" for changes, name, _ in PICKS])
def test_greater_or_lesser_follows_either_rule(derived, changes, name, expected):
    assert getattr(derived(**changes), name) == expected
