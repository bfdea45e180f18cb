# ------------------------------------------------------------------------------
# template.py    the 8-track row template derived from kit rules
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from adroit.tech.layers import Layers
from adroit.tech.rules import RuleError, Rules

# ------------------------------------------------------------------------------
# Fixed choices of the architecture, in nanometres
# ------------------------------------------------------------------------------

TRACK_PITCH = 420        # Metal1 and Metal3 track pitch
TRACKS      = 8          # Metal1 pitches in one row
SITE_WIDTH  = 480        # Metal2 pitch, one site
SITE_OFFSET = 240        # Metal2 track at each site centre
NMOS_WIDTH  = 900        # one-finger NMOS of the row
PMOS_LEAST  = 1250       # one-finger PMOS the row must hold
TAP_SITES   = 2          # width of ad_tap in sites


class TemplateError(RuleError):
    """A template value that breaks a kit rule or a requirement of the row."""


def up(value, grid):
    return -(-value // grid) * grid


def down(value, grid):
    return (value // grid) * grid


@dataclass
class Clearance:
    name:    str
    value:   int
    rule:    str
    least:   int

    @property
    def met(self):
        return self.value >= self.least


@dataclass
class Template:
    rules:  Rules
    layers: Layers
    clearances: list = field(default_factory=list)

    @classmethod
    def load(cls, kit="ihp-sg13g2", pdk_root=None):
        template = cls(Rules.load(kit, pdk_root), Layers.load(kit, pdk_root))
        template.derive()
        template.check()
        return template

    # --------------------------------------------------------------------------
    # Derivation
    # --------------------------------------------------------------------------

    def derive(self):
        r = self.rules.nm
        grid = self.rules.grid_nm
        half = lambda value: up(-(-value // 2), grid)

        # row and tracks
        self.height = TRACK_PITCH * TRACKS
        self.site_width = SITE_WIDTH
        self.m1_tracks = [TRACK_PITCH * k for k in range(1, TRACKS)]
        self.m2_offset = SITE_OFFSET

        # via landing on a track crossing, endcaps along x
        self.via_size = r("V1.a")
        self.via_side = r("V1.c")
        self.via_end = r("V1.c1")
        self.landing_width = self.via_size + 2 * self.via_end
        self.landing_height = self.via_size + 2 * self.via_side

        # rails, so that a landing on track 1 keeps M1.b to the rail
        rail_half = self.m1_tracks[0] - self.landing_height // 2 - r("M1.b")
        self.rail_width = 2 * down(rail_half, grid)

        # pSD band past the top edge, so that bands of mirrored rows meeting only
        # at a corner still join with pSD.a width
        self.psd_overhang = half(max(r("pSD.a"), r("pSD.b")))
        self.psd_top = self.height + self.psd_overhang

        # NMOS band, its gate endcap clear of the mirrored row's endcap
        self.nmos_bottom = r("Gat.c") + half(r("Gat.b"))
        self.nmos_top = self.nmos_bottom + NMOS_WIDTH

        # NWell edge and pSD edge, one line between the bands
        self.nwell_bottom = self.nmos_top + max(r("NW.d"), r("pSD.j"))
        self.psd_bottom = self.nwell_bottom
        self.pmos_bottom = max(self.nwell_bottom + r("NW.c"), self.psd_bottom + r("pSD.i"))

        # PMOS band, its gate endcap clear of the mirrored row's endcap
        self.pmos_top = min(self.psd_top - r("pSD.i"), self.height - r("Gat.c") - half(r("Gat.b")))

        # diffusion and wiring clear of the cell's sides
        self.diffusion_inset = max(half(r("Act.b")), r("pSD.c"))
        self.metal_inset = half(r("M1.b"))
        self.poly_inset = half(r("Gat.b"))
        self.nwell_overhang = max(0, r("NW.c") - self.diffusion_inset)

        # ties of ad_tap, clear of the pSD that mirrored rows bring across the rails
        self.tie_height = r("Cnt.a") + 2 * r("Cnt.c")
        self.ntap_top = self.height - self.psd_overhang - r("pSD.d1")
        self.ntap_bottom = self.ntap_top - self.tie_height
        self.tap_psd_bottom = self.psd_overhang
        self.ptap_bottom = self.tap_psd_bottom + r("pSD.c1")
        self.ptap_top = self.ptap_bottom + self.tie_height
        self.tap_psd_top = self.ptap_top + r("pSD.c1")
        self.tie_inset = max(half(r("Act.b")), r("NW.e") - self.nwell_overhang, r("pSD.d1"))
        self.nwell_top = max(self.pmos_top + r("NW.c"), self.ntap_top + r("NW.e"))
        self.tap_sites = TAP_SITES
        self.tap_distance = min(r("LU.a"), r("LU.b"))

        # device pitches
        self.gate_length = r("Gat.a")
        self.contact = r("Cnt.a")
        self.contact_space = r("Cnt.b")
        self.contacted_end = r("Cnt.f") + r("Cnt.a") + r("Cnt.c")
        self.contacted_pitch = r("Gat.a") + 2 * r("Cnt.f") + r("Cnt.a")
        self.poly_pad = r("Cnt.a") + 2 * r("Cnt.d")
        return self

    # --------------------------------------------------------------------------
    # Clearances, each against the rule that bounds it
    # --------------------------------------------------------------------------

    def check(self):
        r = self.rules.nm
        grid = self.rules.grid_nm
        track1_landing = self.m1_tracks[0] - self.landing_height // 2
        track7_landing = self.m1_tracks[-1] + self.landing_height // 2
        items = [
            Clearance("rail width",                         self.rail_width,                                "M1.a",   r("M1.a")),
            Clearance("VSS rail to landing on track 1",     track1_landing - self.rail_width // 2,          "M1.b",   r("M1.b")),
            Clearance("landing on track 7 to VDD rail",     self.height - self.rail_width // 2 - track7_landing, "M1.b", r("M1.b")),
            Clearance("landings on adjacent tracks",        TRACK_PITCH - self.landing_height,              "M1.b",   r("M1.b")),
            Clearance("landings on adjacent sites",         SITE_WIDTH - self.landing_width,                "M1.b",   r("M1.b")),
            Clearance("vias on adjacent tracks",            TRACK_PITCH - self.via_size,                    "V1.b",   r("V1.b")),
            Clearance("vias on adjacent sites",             SITE_WIDTH - self.via_size,                     "V1.b",   r("V1.b")),
            Clearance("Metal2 wires on adjacent sites",     SITE_WIDTH - r("Mn.a"),                         "Mn.b",   r("Mn.b")),
            Clearance("NMOS endcaps across VSS",            2 * (self.nmos_bottom - r("Gat.c")),            "Gat.b",  r("Gat.b")),
            Clearance("PMOS endcaps across VDD",            2 * (self.height - self.pmos_top - r("Gat.c")), "Gat.b",  r("Gat.b")),
            Clearance("NWell to NMOS",                      self.nwell_bottom - self.nmos_top,              "NW.d",   r("NW.d")),
            Clearance("NWell around PMOS",                  self.pmos_bottom - self.nwell_bottom,           "NW.c",   r("NW.c")),
            Clearance("NWell around PMOS at the top",       self.nwell_top - self.pmos_top,                 "NW.c",   r("NW.c")),
            Clearance("NWell around PMOS at the sides",     self.nwell_overhang + self.diffusion_inset,     "NW.c",   r("NW.c")),
            Clearance("pSD to NMOS gate",                   self.psd_bottom - self.nmos_top,                "pSD.j",  r("pSD.j")),
            Clearance("pSD around PMOS gate",               self.pmos_bottom - self.psd_bottom,             "pSD.i",  r("pSD.i")),
            Clearance("pSD around PMOS gate at the top",    self.psd_top - self.pmos_top,                   "pSD.i",  r("pSD.i")),
            Clearance("pSD around PMOS at the sides",       self.diffusion_inset,                           "pSD.c",  r("pSD.c")),
            Clearance("pSD band width",                     self.psd_top - self.psd_bottom,                 "pSD.a",  r("pSD.a")),
            Clearance("NWell band width",                   self.nwell_top - self.nwell_bottom,             "NW.a",   r("NW.a")),
            Clearance("diffusion across a cell edge",       2 * self.diffusion_inset,                       "Act.b",  r("Act.b")),
            Clearance("PMOS width",                         self.pmos_top - self.pmos_bottom,               "template", PMOS_LEAST),
            Clearance("poly contact between the bands",     self.pmos_bottom - self.nmos_top - self.contact, "Cnt.e", 2 * r("Cnt.e")),
            Clearance("pSD bands of mirrored rows at a corner", 2 * self.psd_overhang,                  "pSD.a",  r("pSD.a")),
            Clearance("ntap to the next row's pSD",         self.height - self.psd_overhang - self.ntap_top, "pSD.d1", r("pSD.d1")),
            Clearance("ntaps of mirrored rows",             2 * (self.height - self.ntap_top),              "Act.b",  r("Act.b")),
            Clearance("NWell around the ntap",              self.ntap_bottom - self.nwell_bottom,           "NW.e",   r("NW.e")),
            Clearance("NWell around the ntap at the top",   self.nwell_top - self.ntap_top,                 "NW.e",   r("NW.e")),
            Clearance("NWell around the ntap at the sides", self.nwell_overhang + self.tie_inset,           "NW.e",   r("NW.e")),
            Clearance("ptaps of mirrored rows",             2 * self.ptap_bottom,                           "Act.b",  r("Act.b")),
            Clearance("tap pSD of mirrored rows",           2 * self.tap_psd_bottom,                        "pSD.b",  r("pSD.b")),
            Clearance("tap pSD height",                     self.tap_psd_top - self.tap_psd_bottom,         "pSD.a",  r("pSD.a")),
            Clearance("tap pSD to a neighbour's NMOS",      self.diffusion_inset,                           "pSD.d",  r("pSD.d")),
            Clearance("tap pSD to a neighbour's NMOS gate", self.diffusion_inset + max(r("Act.c"), r("Cnt.f")), "pSD.j", r("pSD.j")),
            Clearance("tap pSD to the mirrored row's NMOS gate", self.tap_psd_bottom + self.nmos_bottom,   "pSD.j",  r("pSD.j")),
            Clearance("ptap to NWell",                      self.nwell_bottom - self.ptap_top,              "NW.f",   r("NW.f")),
        ]
        off_grid = [name for name, value in self.grid_values().items() if value % grid]
        if off_grid:
            raise TemplateError("template values off the manufacturing grid: " + ", ".join(off_grid))
        failed = [item for item in items if not item.met]
        self.clearances = items
        if failed:
            raise TemplateError("; ".join(
                f"{item.name} is {item.value / 1000:.3f} um, under {item.rule} {item.least / 1000:.3f} um"
                for item in failed))
        return items

    def grid_values(self):
        names = ["height", "rail_width", "nmos_bottom", "nmos_top", "nwell_bottom", "psd_bottom",
                 "pmos_bottom", "pmos_top", "nwell_top", "diffusion_inset", "metal_inset",
                 "nwell_overhang", "ntap_top", "ntap_bottom", "ptap_bottom", "ptap_top",
                 "tap_psd_bottom", "tap_psd_top", "tie_inset", "psd_overhang", "psd_top"]
        return {name: getattr(self, name) for name in names}

    # --------------------------------------------------------------------------
    # Geometry helpers
    # --------------------------------------------------------------------------

    def m2_track(self, index):
        return self.m2_offset + index * self.site_width

    def landing(self, x, y):
        """Metal1 box that takes a Via1 on the crossing at x, y."""
        return (x - self.landing_width // 2, y - self.landing_height // 2,
                x + self.landing_width // 2, y + self.landing_height // 2)

    @property
    def pmos_width(self):
        return self.pmos_top - self.pmos_bottom

    @property
    def nmos_width(self):
        return self.nmos_top - self.nmos_bottom
