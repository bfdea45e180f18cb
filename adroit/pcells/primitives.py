# ------------------------------------------------------------------------------
# primitives.py    AdroitPrimitives PCells on the row template
# ------------------------------------------------------------------------------

import klayout.db as db

from adroit.pcells.values import ParameterError, at_least, choice, count, length, length_list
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


def column_shapes(t, layer, number, ends="vertical"):
    """A column of Cont with its enclosures; origin at the lowest contact's centre.

    The Metal1 endcaps of M1.c1 sit above and below the column, or on its
    left and right sides where a horizontal wire takes the contact."""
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
    if ends == "vertical":
        shapes.append(("Metal1", box(-half, -half - end, half, top + half + end)))
    else:
        shapes.append(("Metal1", box(-half - end, -half, half + end, top + half)))
    return shapes


# ------------------------------------------------------------------------------
# MOS stacks
# ------------------------------------------------------------------------------

def stack_plan(t, width, gate_length, gates, contacts, lengths=None):
    """Diffusion edges and gate positions along x, from the Activ's left edge.

    lengths gives each diffusion's length, None for the least its contacts allow."""
    r = t.rules.nm
    if len(contacts) != gates + 1:
        raise ParameterError(f"contacts={contacts!r} must give one mark for each of the {gates + 1} diffusions")
    lengths = lengths or [None] * (gates + 1)
    if len(lengths) != gates + 1:
        raise ParameterError(f"lengths must give one value for each of the {gates + 1} diffusions")
    at_least("l", gate_length, "Gat.a", t.rules)
    at_least("w", width, "Act.a", t.rules)
    ends = r("Cnt.c") + r("Cnt.a") + r("Cnt.f")
    inner = r("Cnt.a") + 2 * r("Cnt.f")
    x = 0
    plan = {"gates": [], "columns": [], "diffusions": []}
    for index, mark in enumerate(contacts):
        contacted = mark != "-"
        if index in (0, gates):
            least, rule = (ends, "Cnt.c + Cnt.a + Cnt.f") if contacted else (r("Act.c"), "Act.c")
        else:
            least, rule = (inner, "Cnt.a + 2 Cnt.f") if contacted else (r("Gat.b"), "Gat.b")
        span = least if lengths[index] is None else lengths[index]
        if span < least:
            raise ParameterError(f"lengths[{index}]={span / 1000:g}u is under {rule} {least / 1000:g}u")

        # contacts of an end keep Cnt.f from the gate, inner ones sit in the middle
        if contacted:
            if index == 0:
                centre = x + span - r("Cnt.f") - r("Cnt.a") // 2
            elif index == gates:
                centre = x + r("Cnt.f") + r("Cnt.a") // 2
            else:
                centre = x + span // 2
                centre -= centre % t.rules.grid_nm
            plan["columns"].append((index, centre, mark))
        plan["diffusions"].append((x, x + span))
        x += span
        if index < gates:
            plan["gates"].append(x)
            x += gate_length
    plan["length"] = x
    return plan


def band_offset(anchor, spare, grid):
    """Where a narrower gate sits in the band of the widest, from its bottom."""
    if anchor == "bottom":
        return 0
    if anchor == "top":
        return spare
    return spare // 2 - spare // 2 % grid


def activ_steps(t, plan, gate_length, widths, offsets):
    """Activ of a stack whose gates differ in width, one box per gate.

    A diffusion between a narrow and a wide gate steps out Act.c before the
    wide gate, which leaves the narrow gate's endcap Gat.d clear of it."""
    r = t.rules.nm
    shapes = []
    gates = len(widths)
    for index, left in enumerate(plan["gates"]):
        right = left + gate_length
        start, _ = plan["diffusions"][index]
        _, stop = plan["diffusions"][index + 1]
        if index > 0 and widths[index - 1] < widths[index]:
            start = left - r("Act.c")
            if start - plan["gates"][index - 1] - gate_length < r("Gat.d"):
                raise ParameterError(f"lengths[{index}] leaves no room for the Activ step (Act.c + Gat.d)")
        if index < gates - 1 and widths[index + 1] < widths[index]:
            stop = right + r("Act.c")
            if plan["gates"][index + 1] - stop < r("Gat.d"):
                raise ParameterError(f"lengths[{index + 1}] leaves no room for the Activ step (Act.c + Gat.d)")
        shapes.append(("Activ", box(start, offsets[index], stop, offsets[index] + widths[index])))
    return shapes


def stack_shapes(t, width, gate_length, gates, contacts, anchor, widths=None, lengths=None, ends=""):
    r = t.rules.nm
    grid = t.rules.grid_nm
    plan = stack_plan(t, width, gate_length, gates, contacts, lengths)
    ends = ends or "v" * (gates + 1)
    if len(ends) != gates + 1 or set(ends) - {"v", "h"}:
        raise ParameterError(f"ends={ends!r} must give v or h for each of the {gates + 1} diffusions")
    widths = [width if value is None else value for value in widths] if widths else [width] * gates
    if len(widths) != gates:
        raise ParameterError(f"widths must give one value for each of the {gates} gates")
    for index, value in enumerate(widths):
        at_least(f"widths[{index}]", value, "Act.a", t.rules)

    # one Activ box for gates of one width, else a box for each gate placed by anchor
    full = max(widths)
    offsets = [band_offset(anchor, full - value, grid) for value in widths]
    if len(set(widths)) == 1:
        shapes = [("Activ", box(0, 0, plan["length"], full))]
    else:
        shapes = activ_steps(t, plan, gate_length, widths, offsets)
    for left, value, offset in zip(plan["gates"], widths, offsets):
        shapes.append(("GatPoly", box(left, offset - r("Gat.c"), left + gate_length, offset + value + r("Gat.c"))))

    # contacts of a diffusion fit its narrower gate
    pitch = r("Cnt.a") + r("Cnt.b")
    plan["metal"] = []
    for index, centre, mark in plan["columns"]:
        side = [i for i in (index - 1, index) if 0 <= i < gates]
        narrow = min(side, key=lambda i: widths[i])
        band, base = widths[narrow], offsets[narrow]
        most = contacts_that_fit(t, band, r("Cnt.c"))
        if most < 1:
            raise ParameterError(f"w={band / 1000:g}u holds no contact with Cnt.c {r('Cnt.c') / 1000:g}u on both sides")
        number = most if mark == "*" else count(f"contacts[{index}]", mark)
        if number > most:
            raise ParameterError(f"contacts[{index}]={number} do not fit w={band / 1000:g}u with Cnt.b and Cnt.c")
        span = (number - 1) * pitch
        if anchor == "bottom" and mark != "*":
            first = r("Cnt.c") + r("Cnt.a") // 2
        elif anchor == "top" and mark != "*":
            first = band - r("Cnt.c") - r("Cnt.a") // 2 - span
        else:
            first = (band - span) // 2
            first -= first % grid
        first += base
        direction = "vertical" if ends[index] == "v" else "horizontal"
        for layer, shape in column_shapes(t, "activ", number, direction):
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
    gates = count("ng", parameters.get("ng", "1"))
    shapes, _ = stack_shapes(t, length("w", parameters.get("w", "0.9u"), grid),
                             length("l", parameters.get("l", "0.13u"), grid),
                             gates,
                             parameters.get("contacts", "**"),
                             choice("anchor", parameters.get("anchor", "centre"), ("bottom", "top", "centre")),
                             length_list("widths", parameters.get("widths", ""), grid, gates),
                             length_list("lengths", parameters.get("lengths", ""), grid, gates + 1),
                             parameters.get("ends", "").strip())
    return shapes


def contact_column(parameters):
    return column_shapes(template(), choice("layer", parameters.get("layer", "activ"), ("activ", "poly")),
                         count("n", parameters.get("n", "1")),
                         choice("ends", parameters.get("ends", "vertical"), ("vertical", "horizontal")))


def rail_segment(parameters):
    return rail_shapes(template(), count("sites", parameters.get("sites", "1")),
                       choice("implant", parameters.get("implant", "core"), ("core", "none")))


def tap(parameters):
    return tap_shapes(template(), count("sites", parameters.get("sites", "2")))


PRIMITIVES = {
    "mos_stack":      (mos_stack,      {"w": "0.9u", "l": "0.13u", "ng": "1", "contacts": "**",
                                        "anchor": "centre", "widths": "", "lengths": "", "ends": ""}),
    "contact_column": (contact_column, {"layer": "activ", "n": "1", "ends": "vertical"}),
    "rail_segment":   (rail_segment,   {"sites": "1", "implant": "core"}),
    "tap":            (tap,            {"sites": "2"}),
}

DESCRIPTIONS = {
    "w":        "Width",
    "l":        "Gate length",
    "ng":       "Gates",
    "contacts": "Contacts of each diffusion: a count, * for as many as fit, - for none",
    "anchor":   "Where counted columns sit: bottom, top or centre",
    "widths":   "Width of each gate for an Activ that steps, empty for w throughout",
    "lengths":  "Length of each diffusion, - or empty for the least it needs",
    "ends":     "Metal1 endcaps, vertical or horizontal for a column, v or h per diffusion for a stack",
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
        # Every primitive gets a class of its own, because KLayout keeps each
        # parameter's slot on the declaration's class. A name that two primitives
        # hold at different places would otherwise read the other's value.
        for name in PRIMITIVES:
            declaration = type(f"Primitive_{name}", (Primitive,), {})
            lib.layout().register_pcell(name, declaration(name))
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
