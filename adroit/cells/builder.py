# ------------------------------------------------------------------------------
# builder.py    assembles a row cell from primitives and wires
# ------------------------------------------------------------------------------

from collections import namedtuple

import klayout.db as db

from adroit.pcells.primitives import box, place, stack_shapes, template
from adroit.pcells.values import length, length_list
from adroit.tech.template import up


# Half sizes are from a centre line
Sizes = namedtuple("Sizes", "wire half space end contact pad gate flush clear")


class CellBuilder:
    """One row cell: primitives placed in nanometres, wires, pins and labels."""

    def __init__(self, layout, name, sites):
        self.layout = layout
        self.template = template()
        self.cell = layout.create_cell(name)
        self.sites = sites
        self.width = sites * self.template.site_width

    # --------------------------------------------------------------------------
    # Primitives
    # --------------------------------------------------------------------------

    def rails(self, implant="core"):
        place(self.layout, self.cell, "rail_segment", {"sites": str(self.sites), "implant": implant})
        self.pin("VSS", [(0, -self.template.rail_width // 2, self.width, self.template.rail_width // 2)])
        self.pin("VDD", [(0, self.template.height - self.template.rail_width // 2,
                          self.width, self.template.height + self.template.rail_width // 2)])

    def stack(self, x, y, w, l="0.13u", ng=1, contacts="**", anchor="centre", widths="", lengths="", ends=""):
        """Place a mos_stack with its Activ's lower left corner at x, y.

        Returns the gates' centres and, for each contacted diffusion, its
        Metal1 column as (x, bottom, top), all in the cell's coordinates."""
        parameters = {"w": w, "l": l, "ng": str(ng), "contacts": contacts, "anchor": anchor}
        if widths:
            parameters["widths"] = widths
        if lengths:
            parameters["lengths"] = lengths
        if ends:
            parameters["ends"] = ends
        place(self.layout, self.cell, "mos_stack", parameters, x, y)
        grid = self.template.rules.grid_nm
        gate_length = length("l", l, grid)
        _, plan = stack_shapes(self.template, length("w", w, grid), gate_length, ng, contacts, anchor,
                               length_list("widths", widths, grid, ng),
                               length_list("lengths", lengths, grid, ng + 1), ends)
        gates = [x + left + gate_length // 2 for left in plan["gates"]]
        columns = [(x + centre, y + bottom, y + top) for centre, bottom, top in plan["metal"]]
        return gates, columns

    def tap(self):
        place(self.layout, self.cell, "tap", {"sites": str(self.sites)})

    def column(self, layer, n, x, y, ends="vertical"):
        parameters = {"layer": layer, "n": str(n)}
        if ends != "vertical":
            parameters["ends"] = ends
        place(self.layout, self.cell, "contact_column", parameters, x, y)

    def poly_contact(self, x, y, ends="horizontal"):
        """One contact on a GatPoly pad centred at x, y, which may sit beside its gate."""
        self.column("poly", 1, x, y, ends)

    # --------------------------------------------------------------------------
    # Wires, pins and labels
    # --------------------------------------------------------------------------

    def shape(self, name, x1, y1, x2, y2):
        layer, datatype = self.template.layers(name)
        self.cell.shapes(self.layout.layer(layer, datatype)).insert(box(x1, y1, x2, y2))

    def metal(self, x1, y1, x2, y2):
        self.shape("Metal1", x1, y1, x2, y2)

    def poly(self, x1, y1, x2, y2):
        self.shape("GatPoly", x1, y1, x2, y2)

    def path(self, name, width, points):
        """A Manhattan wire through points, each segment carried half a width past its ends."""
        half = width // 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{name} wire from {x1}, {y1} to {x2}, {y2} is not Manhattan")
            self.shape(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def sizes(self):
        """Metal1 wire, spacing and endcap, and the half sizes of contacts, pads and gates, in nm."""
        t = self.template
        r = t.rules.nm
        wire = max(r("M1.a"), r("Cnt.a"))
        contact = r("Cnt.a") // 2
        pad = t.poly_pad // 2
        gate = t.gate_length // 2

        # a pad centre from its gate with one edge flush, and a poly contact centre from an Activ edge
        return Sizes(wire, wire // 2, r("M1.b"), r("M1.c1"), contact, pad, gate, pad - gate, r("Cnt.e") + contact)

    def least_length(self, width):
        """Length of a Metal1 box of this width that holds the least area, M1.d."""
        rules = self.template.rules
        return up(-(-rules.nm("M1.d") * 1000 // width), rules.grid_nm)

    def pin(self, name, boxes):
        """Metal1 boxes of a port, with the kit's pin purpose and a label on the first."""
        for x1, y1, x2, y2 in boxes:
            self.shape("Metal1", x1, y1, x2, y2)
            self.shape("Metal1.pin", x1, y1, x2, y2)
        x1, y1, x2, y2 = boxes[0]
        layer, datatype = self.template.layers("Metal1.text")
        text = db.Text(name, db.Trans((x1 + x2) // 2, (y1 + y2) // 2))
        self.cell.shapes(self.layout.layer(layer, datatype)).insert(text)

    def finish(self):
        """Flatten the primitives and merge each layer, so a GDS holds one cell of plain polygons."""
        self.cell.flatten(True)
        text = self.layout.layer(*self.template.layers("Metal1.text"))
        for index in self.layout.layer_indexes():
            if index == text:
                continue
            merged = db.Region(self.cell.shapes(index)).merged()
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(merged)
        return self.cell
