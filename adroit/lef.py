# ------------------------------------------------------------------------------
# lef.py    LEF abstracts written from each cell's GDS
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as db

from adroit.tech.rules import RuleError
from adroit.tech.template import Template

SITE = "adroit_site"
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(RuleError):
    """A layout or schematic that gives no true abstract."""


# ------------------------------------------------------------------------------
# Schematic pin information
# ------------------------------------------------------------------------------

def pin_directions(cdl_path, cell):
    """Directions from the schematic's *.PININFO line, such as 'A:I Y:O VDD:B'."""
    path = Path(cdl_path)
    if not path.is_file():
        raise LefError(f"schematic {path} is missing")
    inside = False
    ports = None
    directions = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].upper() == ".SUBCKT" and len(words) > 1:
            inside = words[1] == cell
            if inside:
                ports = words[2:]
        elif inside and line.upper().startswith("*.PININFO"):
            for item in words[1:]:
                match = re.fullmatch(r"([^:]+):([IOB])", item)
                if not match:
                    raise LefError(f"{path}: unreadable pin information {item!r}")
                directions[match.group(1)] = DIRECTIONS[match.group(2)]
        elif inside and words[:1] and words[0].upper() == ".ENDS":
            inside = False
    if ports is None:
        raise LefError(f"{path} has no subcircuit {cell}")
    missing = [port for port in ports if port not in directions]
    if missing:
        raise LefError(f"{path}: no *.PININFO direction for {', '.join(missing)}")
    return ports, directions


# ------------------------------------------------------------------------------
# Layout reading
# ------------------------------------------------------------------------------

class Abstract:
    """Size, pins and obstructions of one cell, in nanometres."""

    def __init__(self, gds_path, cell, template):
        path = Path(gds_path)
        if not path.is_file():
            raise LefError(f"layout {path} is missing")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise LefError(f"layout {path} cannot be read: {error}") from None
        top = layout.cell(cell)
        if top is None:
            raise LefError(f"layout {path} has no cell {cell}")
        if abs(layout.dbu - 0.001) > 1e-9:
            raise LefError(f"layout {path} has database unit {layout.dbu} um, not 0.001")
        self.name = cell
        layer = lambda name: layout.layer(*template.layers(name))

        # size from the placement boundary
        boundary = db.Region(top.begin_shapes_rec(layer("prBoundary.boundary"))).merged()
        if boundary.count() != 1 or not boundary.is_box():
            raise LefError(f"{cell}: needs one rectangular prBoundary.boundary")
        self.box = boundary.bbox()
        if self.box.left != 0 or self.box.bottom != 0:
            raise LefError(f"{cell}: prBoundary.boundary must start at the origin")
        if self.box.width() % template.site_width or self.box.height() != template.height:
            raise LefError(f"{cell}: size {self.box.width()} by {self.box.height()} nm is not whole sites of {SITE}")

        # pins from labelled pin shapes
        metal = db.Region(top.begin_shapes_rec(layer("Metal1"))).merged()
        pins = db.Region(top.begin_shapes_rec(layer("Metal1.pin"))).merged()
        self.pins = {}
        for shape in top.begin_shapes_rec(layer("Metal1.text")):
            if not shape.shape().is_text():
                continue
            text = shape.shape().text.transformed(shape.trans())
            point = db.Point(text.x, text.y)
            under = [polygon for polygon in pins.each() if polygon.inside(point)]
            if not under:
                raise LefError(f"{cell}: label {text.string} lies on no Metal1 pin shape")
            self.pins.setdefault(text.string, db.Region())
            for polygon in under:
                self.pins[text.string].insert(polygon)

        # each pin owns the whole Metal1 polygon it touches
        self.ports = {}
        owned = db.Region()
        for name, region in self.pins.items():
            port = metal.interacting(region)
            if port.is_empty():
                raise LefError(f"{cell}: pin {name} has a pin shape with no Metal1 under it")
            self.ports[name] = port
            owned += port
        for name, port in self.ports.items():
            for other, other_port in self.ports.items():
                if other < name and not (port & other_port).is_empty():
                    raise LefError(f"{cell}: pins {other} and {name} share Metal1")
        self.obstruction = metal - owned

        # gate and diffusion area reached through each pin's contacts
        activ = db.Region(top.begin_shapes_rec(layer("Activ"))).merged()
        poly = db.Region(top.begin_shapes_rec(layer("GatPoly"))).merged()
        contacts = db.Region(top.begin_shapes_rec(layer("Cont")))
        diffusion = activ - poly
        self.gate_area = {}
        self.diffusion_area = {}
        for name, port in self.ports.items():
            reached = contacts.interacting(port)
            self.gate_area[name] = (poly.interacting(reached) & activ).area()
            self.diffusion_area[name] = diffusion.interacting(reached).area()


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def microns(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".") if value % 1000 else str(value // 1000)


def area(square_nanometres):
    return f"{square_nanometres / 1e6:.4f}".rstrip("0").rstrip(".")


def rectangles(region):
    lines = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            bbox = part.bbox()
            if part.num_points() != 4 or db.Polygon(bbox) != db.Polygon(part):
                raise LefError("a Metal1 shape is not rectilinear")
            lines.append(f"RECT {microns(bbox.left)} {microns(bbox.bottom)} "
                         f"{microns(bbox.right)} {microns(bbox.top)} ;")
    return sorted(lines)


def header(name, source):
    rule = "# " + "-" * 78
    return [rule, f"# {name}    abstract generated by adroit/lef.py from {source}", rule, ""]


def write_site(path, template):
    lines = header(f"{SITE}.lef", "adroit/tech/template.py") + [
        'VERSION 5.8 ;',
        '',
        f'SITE {SITE}',
        '  CLASS CORE ;',
        '  SYMMETRY Y ;',
        f'  SIZE {microns(template.site_width)} BY {microns(template.height)} ;',
        f'END {SITE}',
        '',
        'END LIBRARY',
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def write_cell(path, abstract, ports, directions, cell_class, source):
    lines = header(f"{abstract.name}.lef", source) + [
        'VERSION 5.8 ;',
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        '',
        f'MACRO {abstract.name}',
        f'  CLASS {cell_class} ;',
        '  ORIGIN 0 0 ;',
        f'  FOREIGN {abstract.name} 0 0 ;',
        f'  SIZE {microns(abstract.box.width())} BY {microns(abstract.box.height())} ;',
        '  SYMMETRY X Y ;',
        f'  SITE {SITE} ;',
    ]
    unlabelled = [port for port in ports if port not in abstract.ports]
    if unlabelled:
        raise LefError(f"{abstract.name}: no labelled pin shape for {', '.join(unlabelled)}")
    extra = [name for name in abstract.ports if name not in ports]
    if extra:
        raise LefError(f"{abstract.name}: labels {', '.join(extra)} are not ports of the schematic")
    for port in ports:
        lines += [
            f'  PIN {port}',
            f'    DIRECTION {directions[port]} ;',
            f'    USE {SUPPLIES.get(port, "SIGNAL")} ;',
        ]
        if port in SUPPLIES:
            lines.append('    SHAPE ABUTMENT ;')
        else:
            if abstract.diffusion_area[port]:
                lines.append(f'    ANTENNADIFFAREA {area(abstract.diffusion_area[port])} LAYER Metal1 ;')
            if abstract.gate_area[port]:
                lines += ['    ANTENNAMODEL OXIDE1 ;',
                          f'    ANTENNAGATEAREA {area(abstract.gate_area[port])} LAYER Metal1 ;']
        lines += ['    PORT', '      LAYER Metal1 ;']
        lines += ['        ' + line for line in rectangles(abstract.ports[port])]
        lines += ['    END', f'  END {port}']
    if not abstract.obstruction.is_empty():
        lines += ['  OBS', '    LAYER Metal1 ;']
        lines += ['      ' + line for line in rectangles(abstract.obstruction)]
        lines += ['  END']
    lines += [f'END {abstract.name}', '', 'END LIBRARY']
    Path(path).write_text("\n".join(lines) + "\n")


def write(cell, gds_path, cdl_path, lef_path, cell_class, template=None):
    template = template or Template.load()
    ports, directions = pin_directions(cdl_path, cell)
    abstract = Abstract(gds_path, cell, template)
    write_cell(lef_path, abstract, ports, directions, cell_class, Path(gds_path).as_posix())
    return abstract
