# ------------------------------------------------------------------------------
# ad_inv_1.py    layout of the minimum inverter
# ------------------------------------------------------------------------------

from adroit.cells.builder import CellBuilder

SITES     = 3
CLASS     = "CORE"
FUNCTIONS = {"Y": "!A"}
DRIVE     = 1
PEER      = "sg13g2_inv_1"


def build(layout):
    cell = CellBuilder(layout, "ad_inv_1", SITES)
    t = cell.template
    end = t.rules.nm("M1.c1")
    band = (t.nmos_top + t.pmos_bottom) // 2

    # wells, implants and rails
    cell.rails()

    # devices, sources on the left; the NMOS source stays low to clear the A pad
    gates, (n_source, n_drain) = cell.stack(t.diffusion_inset, t.nmos_bottom, f"{t.nmos_width}n",
                                            contacts="2*", anchor="bottom")
    _, (p_source, p_drain) = cell.stack(t.diffusion_inset, t.pmos_bottom, f"{t.pmos_width}n")
    gate = gates[0]
    source = n_source[0]
    half_gate = t.gate_length // 2
    half_contact = t.contact // 2

    # gate joined across the bands, contacted on the left
    cell.poly(gate - half_gate, t.nmos_top, gate + half_gate, t.pmos_bottom)
    cell.column("poly", 1, source, band)
    cell.poly(source - t.poly_pad // 2, band - t.poly_pad // 2, gate + half_gate, band + t.poly_pad // 2)

    # supplies
    cell.metal(source - half_contact, 0, source + half_contact, n_source[2])
    cell.metal(source - half_contact, p_source[1], source + half_contact, t.height)

    # pins on track crossings
    a_landing = t.landing(t.m2_track(0), t.m1_tracks[2])
    cell.pin("A", [(a_landing[0], a_landing[1], source + half_contact + end, band + half_contact + end)])
    drain = n_drain[0]
    y_landing = t.landing(t.m2_track(2), t.m1_tracks[3])
    cell.pin("Y", [(drain - half_contact, n_drain[1], drain + half_contact, p_drain[2]),
                   (drain - half_contact, y_landing[1], y_landing[2], y_landing[3])])
    return cell.finish()
