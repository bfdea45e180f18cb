# ------------------------------------------------------------------------------
# ad_lector_and2_1.py    layout of the LECTOR AND
# ------------------------------------------------------------------------------

from adroit.cells.builder import CellBuilder

SITES     = 7
CLASS     = "CORE"
FUNCTIONS = {"X": "A&B"}
DRIVE     = 1
PEER      = "sg13g2_and2_1"
AIMS      = [("area", "um2", 11.3, None),
             ("delay, A to X rising", "ps", None, 1.3), ("delay, A to X falling", "ps", None, 1.3),
             ("delay, B to X rising", "ps", None, 1.3), ("delay, B to X falling", "ps", None, 1.3)]

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Two Activ chains, each an N and a P stack on shared gate columns
#   NAND    VSS [B] S1 [A] PD [PU] XB, PMOS PU [B] VDD [A] PU [PD] XB
#   output  VSS [XB] X
# The leakage-control transistors fill both bands, so their column is split between
# the bands and each half leaves it in a GatPoly bar, the N half's to the left and the
# P half's to the right. PU comes down from its PMOS contacts to a pad on the left bar,
# and PD rises from its NMOS contact past that pad, over the left bar, to a pad on the
# right bar over the XB drains. The A gate steps left between the bands around the PU
# pad and takes its own pad there. XB reaches the output gate in two lanes, one from
# each drain, beside the PD pad.

N_LOGIC,   P_LOGIC   = 500, 500     # MN0 and MN1, MP0 and MP1
N_CONTROL, P_CONTROL = 900, 1300    # MN2 and MP2, as wide as the bands
N_OUTPUT,  P_OUTPUT  = 600, 800

B_TRACK, A_TRACK, X_TRACK = 0, 1, 6     # Metal2 tracks of the pin landings


def build(layout):
    cell = CellBuilder(layout, "ad_lector_and2_1", SITES)
    t = cell.template
    r = t.rules.nm
    wire, half, space, end, contact, pad, gate, flush, clear = cell.sizes()
    pitch = wire + space

    # wells, implants and rails
    cell.rails()

    # --------------------------------------------------------------------------
    # Columns
    # --------------------------------------------------------------------------

    # The columns stand a GatPoly space or a Metal1 pitch apart: the A riser beside B, the
    # A contact flush on it, then PU down onto its pad, PD up and the XB drains.
    b_column = t.diffusion_inset + t.contacted_end + gate
    riser = b_column + gate + r("Gat.b") + gate
    a_pad = riser + flush
    pu_column = a_pad + pitch
    pd_column = pu_column + pitch
    xb_drain = pd_column + pitch
    split_column = xb_drain - gate - r("Cnt.f") - contact
    a_column = split_column - t.contacted_pitch
    s1_length = (a_column - gate) - (b_column + gate)
    if pu_column - pad < riser + gate + r("Gat.b") or pu_column + pad + r("Gat.b") > split_column - gate:
        raise ValueError("the PU pad of ad_lector_and2_1 does not fit between the A riser and the split column")

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    # NAND stage, the inner NMOS diffusion S1 uncontacted and only one VDD contact, at the
    # top, so that PU can run under it
    lengths = f"-,{s1_length}n,-,-"
    (b_gate, a_gate, split_gate), nmos_nand = cell.stack(
        t.diffusion_inset, t.nmos_bottom, f"{N_CONTROL}n", ng=3, contacts="*-**", anchor="bottom",
        widths=f"{N_LOGIC}n,{N_LOGIC}n,{N_CONTROL}n", lengths=lengths)
    _, pmos_nand = cell.stack(
        t.diffusion_inset, t.pmos_bottom, f"{P_CONTROL}n", ng=3, contacts="*1**", anchor="top",
        widths=f"{P_LOGIC}n,{P_LOGIC}n,{P_CONTROL}n", lengths=lengths)
    if (b_gate, a_gate, split_gate) != (b_column, a_column, split_column):
        raise ValueError("ad_lector_and2_1's gate columns moved from their floor plan")
    vss_column, pd_drain, xb_n = nmos_nand
    pu_left, vdd_column, pu_right, xb_p = pmos_nand
    nand_end = xb_drain + contact + r("Cnt.c")

    # output inverter at the right edge
    output = cell.width - t.diffusion_inset - 2 * t.contacted_end - t.gate_length
    if output < nand_end + r("Act.b"):
        raise ValueError(f"ad_lector_and2_1 does not fit in {SITES} sites")
    (output_column,), nmos_output = cell.stack(
        output, t.nmos_bottom, f"{N_OUTPUT}n", contacts="**", anchor="bottom")
    _, pmos_output = cell.stack(
        output, t.pmos_top - P_OUTPUT, f"{P_OUTPUT}n", contacts="**", anchor="top")
    output_supply = nmos_output[0][0]

    # Activ edges and gate ends
    logic_low = t.nmos_bottom + N_LOGIC + r("Gat.c")
    logic_high = t.pmos_top - P_LOGIC - r("Gat.c")

    # --------------------------------------------------------------------------
    # Levels
    # --------------------------------------------------------------------------

    # pads of the split column as close to their bands as Cnt.e allows
    pu_level = t.nmos_top + clear
    pd_level = t.pmos_bottom - clear

    # A gap around the PU pad, the A pad just above it
    a_low = pu_level - pad - r("Gat.b")
    a_high = pu_level + pad + r("Gat.b")
    a_level = a_high + pad
    if (a_level + contact > t.pmos_top - P_LOGIC - r("Cnt.e")
            or a_low - t.gate_length < t.nmos_bottom + N_LOGIC + r("Gat.d")):
        raise ValueError("the A step of ad_lector_and2_1 does not fit between the bands")

    # PU over the A pad, under the single VDD contact
    pu_lane = a_level + contact + end + space + half
    if pu_lane + half + space > vdd_column[1]:
        raise ValueError("PU of ad_lector_and2_1 does not pass under its VDD contact")

    # PD level with the top of its contact, XB lanes at the output's pads
    pd_contact = pd_drain[2] - half
    xb_low = t.nmos_bottom + N_OUTPUT + clear
    xb_high = t.pmos_top - P_OUTPUT - clear

    # PD pad beyond the N half's end, over the XB drains
    pd_pad = split_column + gate + r("Gat.b") + pad

    # --------------------------------------------------------------------------
    # GatPoly
    # --------------------------------------------------------------------------

    def poly(x, low, high):
        cell.poly(x - gate, low, x + gate, high)

    # B straight across
    poly(b_column, logic_low, logic_high)

    # A stepped left around the PU pad
    poly(a_column, logic_low, a_low)
    cell.poly(riser - gate, a_low - t.gate_length, a_column + gate, a_low)
    poly(riser, a_low - t.gate_length, a_level + pad)
    cell.poly(riser - gate, a_high, a_column + gate, a_level + pad)
    poly(a_column, a_high, logic_high)

    # split column, the N half to the PU pad and the P half to the PD pad
    cell.poly(pu_column, pu_level - pad, split_column + gate, pu_level - pad + t.gate_length)
    cell.poly(split_column - gate, pd_level + pad - t.gate_length, pd_pad, pd_level + pad)

    # output gate
    poly(output_column, t.nmos_bottom + N_OUTPUT + r("Gat.c"), t.pmos_top - P_OUTPUT - r("Gat.c"))

    # pads
    cell.poly_contact(b_column - flush, t.m1_tracks[2])
    cell.poly_contact(a_pad, a_level, ends="vertical")
    cell.poly_contact(pu_column, pu_level, ends="vertical")
    cell.poly_contact(pd_pad, pd_level)
    cell.poly_contact(output_column - flush, xb_low, ends="vertical")
    cell.poly_contact(output_column - flush, xb_high, ends="vertical")

    # --------------------------------------------------------------------------
    # Metal1
    # --------------------------------------------------------------------------

    def metal(*points):
        cell.path("Metal1", wire, list(points))

    # supplies
    for x, column in [(vss_column[0], vss_column), (output_supply, nmos_output[0])]:
        cell.metal(x - half, 0, x + half, column[2])
    for x, column in [(vdd_column[0], vdd_column), (output_supply, pmos_output[0])]:
        cell.metal(x - half, column[1], x + half, t.height)

    # PU joining its two PMOS drains, down to its pad
    metal((pu_left[0], pu_left[1] + half), (pu_left[0], pu_lane), (pu_right[0], pu_lane),
          (pu_right[0], pu_right[1] + half))
    metal((pu_column, pu_lane), (pu_column, pu_level))

    # PD up beside the PU pad and over the split column to its pad
    metal((pd_drain[0], pd_contact), (pd_column, pd_contact), (pd_column, pd_level), (pd_pad, pd_level))

    # XB from each drain to the output gate
    metal((xb_drain, xb_n[2] - half), (xb_drain, xb_low), (output_column - flush, xb_low))
    metal((xb_drain, xb_p[1] + half), (xb_drain, xb_high), (output_column - flush, xb_high))

    # --------------------------------------------------------------------------
    # Pins on track crossings
    # --------------------------------------------------------------------------

    landing = t.landing(t.m2_track(B_TRACK), t.m1_tracks[2])
    cell.pin("B", [(landing[0], landing[1], b_column - flush + contact + end, landing[3])])

    landing = t.landing(t.m2_track(A_TRACK), t.m1_tracks[3])
    cell.pin("A", [(landing[0], landing[1], a_pad + contact, landing[3])])

    landing = t.landing(t.m2_track(X_TRACK), t.m1_tracks[3])
    x_drain = nmos_output[1][0]
    cell.pin("X", [(x_drain - half, nmos_output[1][1], x_drain + half, pmos_output[1][2]), landing])
    return cell.finish()
