# ------------------------------------------------------------------------------
# test_lef.py    LEF abstracts compared with the GDS geometry of the cells
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as db
import pytest

from adroit import lef, views
from adroit.cells import CELLS

CDL = Path(__file__).parent.parent / "cells" / "ad_inv_1.cdl"


def pins_of(text):
    """Each PIN's RECTs as a merged region in nanometres, and the OBS block if any."""
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.S | re.M):
        boxes = re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)
        region = db.Region()
        for box in boxes:
            region.insert(db.Box(*(round(float(value) * 1000) for value in box)))
        pins[name] = region.merged()
    return pins


@pytest.fixture(scope="module")
def inverter(tmp_path_factory, template):
    folder = tmp_path_factory.mktemp("ad_inv_1")
    gds = views.write_gds("ad_inv_1", folder)
    path = folder / "ad_inv_1.lef"
    lef.write("ad_inv_1", gds, CDL, path, "CORE", template)
    return path.read_text()


@pytest.fixture
def small_gds(tmp_path, template):
    """Writes a one-site cell 'cx' from Metal1 boxes, pin boxes and labels."""
    def make(metal=(), pins=(), labels=()):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("cx")
        layer = lambda name: layout.layer(*template.layers(name))
        cell.shapes(layer("prBoundary.boundary")).insert(db.Box(0, 0, 480, 3360))
        for box in metal:
            cell.shapes(layer("Metal1")).insert(db.Box(*box))
        for box in pins:
            cell.shapes(layer("Metal1.pin")).insert(db.Box(*box))
        for name, x, y in labels:
            cell.shapes(layer("Metal1.text")).insert(db.Text(name, db.Trans(x, y)))
        path = tmp_path / "cx.gds"
        layout.write(str(path))
        return path
    return make


@pytest.fixture
def small_cdl(tmp_path):
    path = tmp_path / "cx.cdl"
    path.write_text(".SUBCKT cx A Y\n*.PININFO A:I Y:O\n.ENDS\n")
    return path


# ------------------------------------------------------------------------------
# ad_inv_1 against the geometry worked out here
# ------------------------------------------------------------------------------

def test_inverter_size(inverter):
    assert "  SIZE 1.44 BY 3.36 ;" in inverter.splitlines()


def test_inverter_pins(inverter, template):
    t, r = template, template.rules.nm
    contact, end, half_rail = r("Cnt.a"), r("M1.c1"), t.rail_width // 2
    width = 3 * t.site_width
    # contacts at the Activ's ends sit Cnt.c from its edges, the drain's after the gate
    source = t.diffusion_inset + r("Cnt.c") + contact // 2                                      # 330
    drain = t.diffusion_inset + r("Cnt.c") + contact + r("Cnt.f") + r("Gat.a") + r("Cnt.f") + contact // 2  # 840
    band = (t.nmos_top + t.pmos_bottom) // 2                                                    # 1480
    pitch = contact + r("Cnt.b")
    # NMOS 0.9 um: 2 contacts centred on the drain, 2 from the bottom on the source
    n_drain_low = t.nmos_bottom + (t.nmos_width - pitch) // 2 - contact // 2 - end              # 420
    n_source_top = t.nmos_bottom + r("Cnt.c") + pitch + contact + end                          # 890
    # PMOS 1.3 um: 3 contacts centred on both diffusions
    p_low = t.pmos_bottom + (t.pmos_width - 2 * pitch) // 2 - contact // 2 - end               # 1970
    p_high = p_low + 2 * pitch + contact + 2 * end                                              # 2910
    a_landing = t.landing(t.m2_track(0), t.m1_tracks[2])
    y_landing = t.landing(t.m2_track(2), t.m1_tracks[3])
    expected = {
        "A":   [(a_landing[0], a_landing[1], source + contact // 2 + end, band + contact // 2 + end)],
        "Y":   [(drain - contact // 2, n_drain_low, drain + contact // 2, p_high),
                (drain - contact // 2, y_landing[1], y_landing[2], y_landing[3])],
        "VSS": [(0, -half_rail, width, half_rail),
                (source - contact // 2, 0, source + contact // 2, n_source_top)],
        "VDD": [(0, t.height - half_rail, width, t.height + half_rail),
                (source - contact // 2, p_low, source + contact // 2, t.height)],
    }
    assert expected["A"] == [(95, 1155, 460, 1610)]
    pins = pins_of(inverter)
    assert sorted(pins) == ["A", "VDD", "VSS", "Y"]
    for name, boxes in expected.items():
        region = db.Region()
        for box in boxes:
            region.insert(db.Box(*box))
        assert (pins[name] ^ region).is_empty(), name


def test_inverter_rails_and_directions(inverter):
    assert "        RECT 0 -0.135 1.44 0.135 ;" in inverter.splitlines()
    assert "        RECT 0 3.225 1.44 3.495 ;" in inverter.splitlines()
    assert re.search(r"PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;", inverter)
    assert re.search(r"PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;", inverter)


def test_inverter_antenna_areas(inverter, template):
    r = template.rules.nm
    widths = template.nmos_width + template.pmos_width
    gate = r("Gat.a") * widths                                    # one gate across both bands
    drain = (r("Cnt.f") + r("Cnt.a") + r("Cnt.c")) * widths        # contacted end beside the gate
    assert (gate, drain) == (286000, 748000)
    assert re.search(r"PIN A\n.*\n.*\n    ANTENNAMODEL OXIDE1 ;\n    ANTENNAGATEAREA 0.286 LAYER Metal1 ;", inverter)
    assert re.search(r"PIN Y\n.*\n.*\n    ANTENNADIFFAREA 0.748 LAYER Metal1 ;", inverter)


def test_inverter_has_no_obstruction(inverter):
    assert "OBS" not in inverter


def test_site(tmp_path, template):
    path = tmp_path / "site.lef"
    lef.write_site(path, template)
    assert "  SIZE 0.48 BY 3.36 ;" in path.read_text().splitlines()


# ------------------------------------------------------------------------------
# Every cell of the library
# ------------------------------------------------------------------------------

def landings_covered(port, template, width):
    """Via1 landings on track crossings that lie wholly inside a pin's Metal1."""
    found = []
    for site in range(width // template.site_width):
        for track in template.m1_tracks:
            landing = db.Region(db.Box(*template.landing(template.m2_track(site), track)))
            if (landing - port).is_empty():
                found.append((site, track))
    return found


@pytest.fixture(scope="module")
def abstracts(tmp_path_factory, template):
    folder = tmp_path_factory.mktemp("cells")
    return {name: lef.Abstract(views.write_gds(name, folder), name, template) for name in CELLS}


@pytest.mark.parametrize("name", list(CELLS))
def test_cell_width_is_its_sites(abstracts, template, name):
    assert abstracts[name].box.width() == CELLS[name].SITES * template.site_width


@pytest.mark.parametrize("name", list(CELLS))
def test_signal_pins_cover_a_landing(abstracts, template, name):
    abstract = abstracts[name]
    for pin, port in abstract.ports.items():
        if pin not in lef.SUPPLIES:
            assert landings_covered(port, template, abstract.box.width()), f"{name} pin {pin}"


def test_pin_just_short_of_a_landing(template):
    landing = template.landing(template.m2_track(0), template.m1_tracks[2])
    port = db.Region(db.Box(*landing))
    assert landings_covered(port, template, template.site_width) == [(0, template.m1_tracks[2])]
    short = db.Region(db.Box(landing[0] + 5, landing[1], landing[2], landing[3]))
    assert landings_covered(short, template, template.site_width) == []


# ------------------------------------------------------------------------------
# Inputs that give no true abstract
# ------------------------------------------------------------------------------

def test_schematic_without_pininfo(tmp_path):
    cdl = tmp_path / "ad_inv_1.cdl"
    cdl.write_text(".SUBCKT ad_inv_1 A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos\n.ENDS\n")
    with pytest.raises(lef.LefError, match=r"no \*\.PININFO direction for A, Y, VDD, VSS"):
        lef.pin_directions(cdl, "ad_inv_1")


def test_schematic_without_the_subcircuit(tmp_path):
    cdl = tmp_path / "other.cdl"
    cdl.write_text(".SUBCKT ad_buf_1 A Y\n*.PININFO A:I Y:O\n.ENDS\n")
    with pytest.raises(lef.LefError, match="has no subcircuit ad_inv_1"):
        lef.pin_directions(cdl, "ad_inv_1")


def test_missing_schematic(tmp_path):
    with pytest.raises(lef.LefError, match="schematic .* is missing"):
        lef.pin_directions(tmp_path / "absent.cdl", "ad_inv_1")


def test_missing_gds(tmp_path, template):
    with pytest.raises(lef.LefError, match="layout .*absent.gds is missing"):
        lef.write("ad_inv_1", tmp_path / "absent.gds", CDL, tmp_path / "x.lef", "CORE", template)
    assert not (tmp_path / "x.lef").exists()


def test_small_cell_gives_its_pins(small_gds, small_cdl, tmp_path, template):
    gds = small_gds(metal=[(100, 1000, 300, 1200), (100, 2000, 300, 2200)],
                    pins=[(100, 1000, 300, 1200), (100, 2000, 300, 2200)],
                    labels=[("A", 200, 1100), ("Y", 200, 2100)])
    lef.write("cx", gds, small_cdl, tmp_path / "cx.lef", "CORE", template)
    pins = pins_of((tmp_path / "cx.lef").read_text())
    assert pins["A"].bbox() == db.Box(100, 1000, 300, 1200)


def test_label_off_any_pin_shape(small_gds, small_cdl, tmp_path, template):
    gds = small_gds(metal=[(100, 1000, 300, 1200), (100, 2000, 300, 2200)],
                    pins=[(100, 1000, 300, 1200), (100, 2000, 300, 2200)],
                    labels=[("A", 200, 1100), ("Y", 200, 1500)])
    with pytest.raises(lef.LefError, match="cx: label Y lies on no Metal1 pin shape"):
        lef.write("cx", gds, small_cdl, tmp_path / "cx.lef", "CORE", template)


def test_two_labels_on_one_polygon(small_gds, small_cdl, tmp_path, template):
    # two pin boxes joined by one Metal1 polygon: a short between A and Y
    gds = small_gds(metal=[(100, 1000, 300, 2200)],
                    pins=[(100, 1000, 300, 1200), (100, 2000, 300, 2200)],
                    labels=[("A", 200, 1100), ("Y", 200, 2100)])
    with pytest.raises(lef.LefError, match="cx: pins A and Y share Metal1"):
        lef.write("cx", gds, small_cdl, tmp_path / "cx.lef", "CORE", template)


def test_pin_shape_without_metal(small_gds, small_cdl, tmp_path, template):
    gds = small_gds(metal=[(100, 2000, 300, 2200)],
                    pins=[(100, 1000, 300, 1200), (100, 2000, 300, 2200)],
                    labels=[("A", 200, 1100), ("Y", 200, 2100)])
    with pytest.raises(lef.LefError):
        lef.write("cx", gds, small_cdl, tmp_path / "cx.lef", "CORE", template)
