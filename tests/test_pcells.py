# ------------------------------------------------------------------------------
# test_pcells.py    parameter strings and AdroitPrimitives geometry
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from adroit.pcells.primitives import place, stack_plan, stack_shapes
from adroit.pcells.values import ParameterError, count, length


def region(cell, template, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*template.layers(name)))).merged()


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["0.13u", "130n", " 0.13u "])
def test_length(text):
    assert length("l", text, 5) == 130


@pytest.mark.parametrize("text", ["0.13", "abc", "", "0.13 um", "-0.13u"])
def test_unreadable_length(text):
    with pytest.raises(ParameterError, match="is not a length such as"):
        length("l", text, 5)


@pytest.mark.parametrize("text", ["0.123u", "131n", "1.5n"])
def test_length_off_grid(text):
    with pytest.raises(ParameterError, match=r"off the 5 nm manufacturing grid \(rule grid\)"):
        length("w", text, 5)


def test_count():
    assert count("ng", "2") == 2
    with pytest.raises(ParameterError, match="ng=0 is below 1"):
        count("ng", "0", least=1)
    with pytest.raises(ParameterError, match="ng='x' is not a whole number"):
        count("ng", "x")


# ------------------------------------------------------------------------------
# MOS stack plan and limits
# ------------------------------------------------------------------------------

def test_gate_length_under_gat_a(template):
    with pytest.raises(ParameterError, match=r"l=0\.125u is under Gat\.a 0\.13u"):
        stack_plan(template, 900, 125, 1, "**")
    assert stack_plan(template, 900, 130, 1, "**")["gates"] == [340]


def test_width_without_a_contact(template):
    with pytest.raises(ParameterError, match=r"w=0\.29u holds no contact with Cnt\.c 0\.07u"):
        stack_shapes(template, 290, 130, 1, "**", "centre")
    shapes, _ = stack_shapes(template, 300, 130, 1, "**", "centre")
    assert sum(1 for layer, _ in shapes if layer == "Cont") == 2


def test_contacts_of_wrong_length(template):
    with pytest.raises(ParameterError, match="must give one mark for each of the 3 diffusions"):
        stack_plan(template, 900, 130, 2, "**")


def test_more_contacts_than_fit(template):
    # w=0.9u holds (900 - 2*70 + 180) // 340 = 2 contacts
    with pytest.raises(ParameterError, match=r"contacts\[0\]=3 do not fit w=0\.9u"):
        stack_shapes(template, 900, 130, 1, "3*", "centre")
    stack_shapes(template, 900, 130, 1, "2*", "centre")


def test_uncontacted_stack_needs_no_contact_room(template):
    shapes, plan = stack_shapes(template, 200, 130, 1, "--", "centre")
    assert plan["columns"] == []


@pytest.mark.parametrize("parameters, message", [
    ({"l": "0.125u"},      r"l=0\.125u is under Gat\.a"),
    ({"w": "0.29u"},       r"w=0\.29u holds no contact"),
    ({"w": "0.123u"},      r"off the 5 nm manufacturing grid"),
    ({"contacts": "***"},  r"contacts='\*\*\*' must give one mark"),
    ({"contacts": "3*"},   r"contacts\[0\]=3 do not fit"),
    ({"ng": "0"},          r"ng=0 is below 1"),
    ({"anchor": "left"},   r"anchor='left' is not one of"),
])
def test_place_refuses_before_klayout(layout, parameters, message):
    layout, top = layout
    with pytest.raises(ParameterError, match=message):
        place(layout, top, "mos_stack", parameters)
    assert layout.cells() == 1


def test_place_unknown_primitive(layout):
    layout, top = layout
    with pytest.raises(ParameterError, match="PCell nmos is not in AdroitPrimitives"):
        place(layout, top, "nmos", {})


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

@pytest.fixture
def stack(layout, template):
    layout, top = layout
    return place(layout, top, "mos_stack", {"w": "0.9u", "ng": "1", "contacts": "**"})


def test_stack_activ(stack, template):
    # contacted end 0.07 + 0.16 + 0.11, gate 0.13, contacted end again
    assert [box for box in region(stack, template, "Activ").each()] == [db.Polygon(db.Box(0, 0, 810, 900))]


def test_stack_gate_extends_gat_c(stack, template):
    gate = region(stack, template, "GatPoly")
    assert gate.count() == 1 and gate.is_box()
    assert gate.bbox() == db.Box(340, -180, 470, 900 + 180)


def test_stack_contacts(stack, template):
    contacts = region(stack, template, "Cont")
    assert contacts.count() == 4
    assert all(c.bbox().width() == 160 and c.bbox().height() == 160 and c.is_box() for c in contacts.each())
    assert contacts.bbox().left == 70 and contacts.bbox().right == 810 - 70
    activ = db.Region(db.Box(0, 0, 810, 900))
    assert (contacts - activ.sized(-70)).is_empty()


def test_rail_segment(layout, template):
    layout, top = layout
    cell = place(layout, top, "rail_segment", {"sites": "3"})
    half = template.rail_width // 2
    assert half == 135
    rails = db.Region(db.Box(0, -half, 1440, half)) + db.Region(db.Box(0, 3360 - half, 1440, 3360 + half))
    assert (region(cell, template, "Metal1") ^ rails).is_empty()
    assert region(cell, template, "prBoundary.boundary").bbox() == db.Box(0, 0, 3 * 480, 3360)


# ------------------------------------------------------------------------------
# Stepped widths, diffusion lengths and endcaps
# ------------------------------------------------------------------------------

def test_stack_steps_before_the_wide_gate(layout, template):
    layout, top = layout
    cell = place(layout, top, "mos_stack", {"w": "0.3u", "ng": "2", "contacts": "1*1", "anchor": "bottom",
                                            "widths": "0.3u,0.74u"})
    # gates at 340 and 850, the step Act.c before the wide gate
    step = 850 - 230
    activ = db.Region(db.Box(0, 0, 850, 300)) + db.Region(db.Box(step, 0, 1320, 740))
    assert (region(cell, template, "Activ") ^ activ).is_empty()
    gates = sorted(region(cell, template, "GatPoly").each(), key=lambda gate: gate.bbox().left)
    assert [gate.bbox().top for gate in gates] == [300 + 180, 740 + 180]
    # the shared diffusion holds only the contacts that fit the narrow gate
    shared = [c for c in region(cell, template, "Cont").each() if c.bbox().left > 470 and c.bbox().right < 850]
    assert len(shared) == 1


def test_stack_lengths(template):
    plan = stack_plan(template, 300, 130, 2, "1-1", [None, 440, None])
    assert plan["gates"] == [340, 340 + 130 + 440]
    with pytest.raises(ParameterError, match=r"lengths\[1\]=0\.17u is under Gat\.b 0\.18u"):
        stack_plan(template, 300, 130, 2, "1-1", [None, 170, None])
    with pytest.raises(ParameterError, match=r"lengths\[1\] leaves no room for the Activ step"):
        stack_shapes(template, 300, 130, 2, "1-1", "bottom", [300, 740], [None, 250, None])


def test_stack_and_column_endcaps(layout, template):
    # both primitives have an 'ends' parameter, each read at its own place
    layout, top = layout
    stack = place(layout, top, "mos_stack", {"w": "0.3u", "contacts": "11", "anchor": "bottom", "ends": "hv"})
    metal = sorted(region(stack, template, "Metal1").each(), key=lambda shape: shape.bbox().left)
    assert [(m.bbox().width(), m.bbox().height()) for m in metal] == [(260, 160), (160, 260)]
    column = place(layout, top, "contact_column", {"layer": "poly", "ends": "horizontal"})
    assert region(column, template, "Metal1").bbox() == db.Box(-130, -80, 130, 80)
