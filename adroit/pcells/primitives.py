# ------------------------------------------------------------------------------
# primitives.py    AdroitPrimitives PCells on the row template
# ------------------------------------------------------------------------------

import klayout.db as db

from adroit.pcells.values import ParameterError, at_least, choice, count, length
from adroit.tech.template import Template

LIBRARY = "AdroitPrimitives"

_template = None


def template():
    global _template
    if _template is None:
        _template = Template.load()
    return _template


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


# ------------------------------------------------------------------------------
# Contact columns
# ------------------------------------------------------------------------------

def contacts_that_fit(t, span, enclosure):
    r = t.rules.nm
    pitch = r("Cnt.a") + r("Cnt.b")
    return max(0, (span - 2 * enclosure + r("Cnt.b")) // pitch)


def column_shapes(t, layer, number):
    """A column of Cont with its enclosures; origin at the lowest contact's centre."""
    r = t.rules.nm
    size = r("Cnt.a")
    pitch = size + r("Cnt.b")
    half = size // 2
    enclosure = r("Cnt.c") if layer == "activ" else r("Cnt.d")
    top = (number - 1) * pitch
    shapes = [("Cont", box(-half, i * pitch - half, half, i * pitch + half)) for i in range(number)]
    under = "Activ" if layer == "activ" else "GatPoly"
    shapes.append((under, box(-half - enclosure, -half - enclosure, half + enclosure, top + half + enclosure)))
    end = r("M1.c1")
    shapes.append(("Metal1", box(-half, -half - end, half, top + half + end)))
    return shapes


# ------------------------------------------------------------------------------
# MOS stacks
# ------------------------------------------------------------------------------

def stack_plan(t, width, gate_length, gates, contacts):
    """Diffusion edges and gate positions along x, from the Activ's left edge."""
    r = t.rules.nm
    if len(contacts) != gates + 1:
        raise ParameterError(f"contacts={contacts!r} must give one mark for each of the {gates + 1} diffusions")
    at_least("l", gate_length, "Gat.a", t.rules)
    at_least("w", width, "Act.a", t.rules)
    ends = r("Cnt.c") + r("Cnt.a") + r("Cnt.f")
    inner = r("Cnt.a") + 2 * r("Cnt.f")
    x = 0
    plan = {"gates": [], "columns": []}
    for index, mark in enumerate(contacts):
        contacted = mark != "-"
        if index in (0, gates):
            span = ends if contacted else r("Act.c")
        else:
            span = inner if contacted else r("Gat.b")
        if contacted:
            if index == 0:
                centre = x + r("Cnt.c") + r("Cnt.a") // 2
            elif index == gates:
                centre = x + r("Cnt.f") + r("Cnt.a") // 2
            else:
                centre = x + span // 2
            plan["columns"].append((index, centre, mark))
        x += span
        if index < gates:
            plan["gates"].append(x)
            x += gate_length
    plan["length"] = x
    return plan


def stack_shapes(t, width, gate_length, gates, contacts, anchor):
    r = t.rules.nm
    plan = stack_plan(t, width, gate_length, gates, contacts)
    shapes = [("Activ", box(0, 0, plan["length"], width))]
    for left in plan["gates"]:
        shapes.append(("GatPoly", box(left, -r("Gat.c"), left + gate_length, width + r("Gat.c"))))
    pitch = r("Cnt.a") + r("Cnt.b")
    plan["metal"] = []
    most = contacts_that_fit(t, width, r("Cnt.c"))
    if most < 1 and plan["columns"]:
        raise ParameterError(f"w={width / 1000:g}u holds no contact with Cnt.c {r('Cnt.c') / 1000:g}u on both sides")
    for index, centre, mark in plan["columns"]:
        number = most if mark == "*" else count(f"contacts[{index}]", mark)
        if number > most:
            raise ParameterError(f"contacts[{index}]={number} do not fit w={width / 1000:g}u with Cnt.b and Cnt.c")
        span = (number - 1) * pitch
        if anchor == "bottom" and mark != "*":
            first = r("Cnt.c") + r("Cnt.a") // 2
        elif anchor == "top" and mark != "*":
            first = width - r("Cnt.c") - r("Cnt.a") // 2 - span
        else:
            first = (width - span) // 2
            first -= first % t.rules.grid_nm
        for layer, shape in column_shapes(t, "activ", number):
            if layer == "Activ":
                continue
            shapes.append((layer, shape.moved(centre, first)))
            if layer == "Metal1":
                plan["metal"].append((centre, shape.bottom + first, shape.top + first))
    return shapes, plan


# ------------------------------------------------------------------------------
# Rails, wells and ties
# ------------------------------------------------------------------------------

def rail_shapes(t, sites, implant):
    width = sites * t.site_width
    half = t.rail_width // 2
    shapes = [
        ("Metal1", box(0, -half, width, half)),
        ("Metal1", box(0, t.height - half, width, t.height + half)),
        ("NWell", box(-t.nwell_overhang, t.nwell_bottom, width + t.nwell_overhang, t.nwell_top)),
        ("prBoundary.boundary", box(0, 0, width, t.height)),
    ]
    if implant == "core":
        shapes.append(("pSD", box(0, t.psd_bottom, width, t.psd_top)))
    return shapes


def tap_shapes(t, sites):
    r = t.rules.nm
    width = sites * t.site_width
    left, right = t.tie_inset, width - t.tie_inset
    number = contacts_that_fit(t, right - left, r("Cnt.c"))
    if number < 1:
        raise ParameterError(f"sites={sites} leave no room for a tie contact (Cnt.c, tie inset)")
    pitch = r("Cnt.a") + r("Cnt.b")
    first = (width - (number - 1) * pitch) // 2
    size = r("Cnt.a")
    end = r("M1.c1")
    shapes = [
        ("Activ", box(left, t.ntap_bottom, right, t.ntap_top)),
        ("Activ", box(left, t.ptap_bottom, right, t.ptap_top)),
        ("pSD", box(0, t.tap_psd_bottom, width, t.tap_psd_top)),
    ]
    for bottom in (t.ntap_bottom, t.ptap_bottom):
        low = bottom + r("Cnt.c")
        for index in range(number):
            x = first + index * pitch - size // 2
            shapes.append(("Cont", box(x, low, x + size, low + size)))
    outer_left = first - size // 2 - end
    outer_right = first + (number - 1) * pitch + size // 2 + end
    shapes.append(("Metal1", box(outer_left, t.ntap_bottom + r("Cnt.c"), outer_right, t.height)))
    shapes.append(("Metal1", box(outer_left, 0, outer_right, t.ptap_bottom + r("Cnt.c") + size)))
    return shapes


# ------------------------------------------------------------------------------
# Parameter readers, shared by the PCells and by place()
# ------------------------------------------------------------------------------

def mos_stack(parameters):
    t = template()
    grid = t.rules.grid_nm
    shapes, _ = stack_shapes(t, length("w", parameters.get("w", "0.9u"), grid),
                             length("l", parameters.get("l", "0.13u"), grid),
                             count("ng", parameters.get("ng", "1")),
                             parameters.get("contacts", "**"),
                             choice("anchor", parameters.get("anchor", "centre"), ("bottom", "top", "centre")))
    return shapes


def contact_column(parameters):
    return column_shapes(template(), choice("layer", parameters.get("layer", "activ"), ("activ", "poly")),
                         count("n", parameters.get("n", "1")))


def rail_segment(parameters):
    return rail_shapes(template(), count("sites", parameters.get("sites", "1")),
                       choice("implant", parameters.get("implant", "core"), ("core", "none")))


def tap(parameters):
    return tap_shapes(template(), count("sites", parameters.get("sites", "2")))


PRIMITIVES = {
    "mos_stack":      (mos_stack,      {"w": "0.9u", "l": "0.13u", "ng": "1", "contacts": "**",
                                        "anchor": "centre"}),
    "contact_column": (contact_column, {"layer": "activ", "n": "1"}),
    "rail_segment":   (rail_segment,   {"sites": "1", "implant": "core"}),
    "tap":            (tap,            {"sites": "2"}),
}

DESCRIPTIONS = {
    "w":        "Width",
    "l":        "Gate length",
    "ng":       "Gates",
    "contacts": "Contacts of each diffusion: a count, * for as many as fit, - for none",
    "anchor":   "Where counted columns sit: bottom, top or centre",
    "layer":    "Contacted layer: activ or poly",
    "n":        "Contacts",
    "sites":    "Width in sites",
    "implant":  "pSD band: core or none",
}


# ------------------------------------------------------------------------------
# PCell declaration
# ------------------------------------------------------------------------------

class Primitive(db.PCellDeclarationHelper):
    """One PCell of the library; every parameter is a kit-style string."""

    def __init__(self, name):
        super().__init__()
        self.primitive = name
        self.shaper, defaults = PRIMITIVES[name]
        for key, default in defaults.items():
            self.param(key, self.TypeString, DESCRIPTIONS[key], default=default)

    def values(self):
        return {key: getattr(self, key) for key in PRIMITIVES[self.primitive][1]}

    def display_text_impl(self):
        words = " ".join(f"{key}={value}" for key, value in self.values().items())
        return f"{self.primitive}({words})"

    def produce_impl(self):
        t = template()
        for name, shape in self.shaper(self.values()):
            layer, datatype = t.layers(name)
            self.cell.shapes(self.layout.layer(layer, datatype)).insert(shape)


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

_library = None


def library():
    """Register AdroitPrimitives once and return it."""
    global _library
    if _library is None:
        lib = db.Library()
        lib.description = "adroit primitives on the 8-track row template"
        lib.layout().dbu = 0.001
        for name in PRIMITIVES:
            lib.layout().register_pcell(name, Primitive(name))
        lib.register(LIBRARY)
        _library = lib
    return _library


def place(layout, parent, name, parameters, x=0, y=0):
    """Instantiate a primitive in parent at x, y in nanometres."""
    library()

    # KLayout turns an exception inside produce_impl into a marker, so check first
    if name not in PRIMITIVES:
        raise ParameterError(f"PCell {name} is not in {LIBRARY}")
    PRIMITIVES[name][0](parameters)
    cell = layout.create_cell(name, LIBRARY, parameters)
    if cell is None:
        raise ParameterError(f"PCell {name} is not in {LIBRARY}")
    parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
    return cell
