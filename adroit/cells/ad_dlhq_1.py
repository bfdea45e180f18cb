# ------------------------------------------------------------------------------
# ad_dlhq_1.py    layout of the positive latch
# ------------------------------------------------------------------------------

from math import isqrt

from adroit.cells.builder import CellBuilder
from adroit.tech.template import up

SITES = 12
CLASS = "CORE"
DRIVE = 1
PEER  = "sg13g2_dlhq_1"
LATCH = {"enable": "GATE", "data_in": "D", "output": "Q"}

# Storage nets by their level against Q, which set the leakage states
STORAGE      = {"X": "!Q"}
PEER_STORAGE = {"qint": "Q"}

# Aims of the design at tt: (figure, unit, bound, share of the kit cell's figure)
AIMS = [
    ("area",                               "um2", 25.0, None),
    ("GATE capacitance",                   "fF",  1.4,  None),
    ("energy per GATE cycle, D held at 0", "fJ",  None, 0.60),
    ("energy per GATE cycle, D held at 1", "fJ",  None, 0.60),
]

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Three Activ chains, each an N and a P stack on shared gate columns
#   output   Q [X] VSS
#   latch    XB [X] VSS [XB] A2 [GN|G] X [G|GN] A1 [D] VSS
#   clock    G [GN] VSS [GATE] GN
# The 3rd and 4th gates of the latch are split, N gate first. G crosses between
# them in GatPoly and GN in Metal1. The clock chain stands next to the D column
# with its devices at the inner band edges, which keeps its gate columns and
# drain straps short. G and GN reach the split gates over the D column alone,
# G below the D pin and GN above it, so the two never run side by side.

LATCH_LENGTHS = "-,-,0.35u,0.48u,0.35u,-"    # A2 and X part the split gates, A1 holds their pads
CLOCK_LENGTHS = "-,0.63u,-"                  # GATE kept clear of the GN gate and the VDD strap

N_SMALL,  P_SMALL  = 300, 420
N_CLOCK,  P_CLOCK  = 300, 300
N_OUTPUT, P_OUTPUT = 740, 1120

Q_TRACK, D_TRACK, GATE_TRACK = 0, 7, 11        # Metal2 tracks of the pin landings


def build(layout):
    cell = CellBuilder(layout, "ad_dlhq_1", SITES)
    t = cell.template
    r = t.rules.nm
    grid = t.rules.grid_nm
    wire, half, space, end, contact, pad, gate, flush, clear = cell.sizes()

    # wells, implants and rails
    cell.rails()

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    # output inverter at the left edge
    (output_column,), nmos_output = cell.stack(
        t.diffusion_inset, t.nmos_bottom, f"{N_OUTPUT}n", contacts="**", anchor="bottom")
    _, pmos_output = cell.stack(
        t.diffusion_inset, t.pmos_top - P_OUTPUT, f"{P_OUTPUT}n", contacts="**", anchor="top")
    output_supply = nmos_output[1][0]

    # latch at the outer band edges, its contacts clear of the rails by horizontal endcaps
    latch_chain = output_supply + contact + r("Cnt.c") + r("Act.b")
    latch_gates, nmos_latch = cell.stack(
        latch_chain, t.nmos_bottom, f"{N_SMALL}n", ng=5, contacts="11-1-1", anchor="bottom",
        lengths=LATCH_LENGTHS, ends="hhhhhh")
    _, pmos_latch = cell.stack(
        latch_chain, t.pmos_top - P_SMALL, f"{P_SMALL}n", ng=5, contacts="11-1-1", anchor="top",
        lengths=LATCH_LENGTHS, ends="hhhhhh")
    x_column, xb_column, split_left, split_right, d_column = latch_gates
    xb_drain, latch_supply, x_drain, d_supply = (column[0] for column in nmos_latch)

    # clock chain at the inner band edges, its G strap M1.b clear of the D pin
    d_landing = t.landing(t.m2_track(D_TRACK), t.m1_tracks[3])
    clock_chain = d_landing[2] + space + half
    clock_nmos = t.nmos_top - N_CLOCK
    (gn_column, gate_column), nmos_clock = cell.stack(
        clock_chain, clock_nmos, f"{N_CLOCK}n", ng=2, contacts="111", anchor="bottom",
        lengths=CLOCK_LENGTHS)
    _, pmos_clock = cell.stack(
        clock_chain, t.pmos_bottom, f"{P_CLOCK}n", ng=2, contacts="111", anchor="top",
        lengths=CLOCK_LENGTHS)
    clock_supply = nmos_clock[1][0]
    clock_end = nmos_clock[2][0] + contact + r("Cnt.c")

    # Activ edges and gate ends
    latch_nmos_top = t.nmos_bottom + N_SMALL
    latch_pmos_bottom = t.pmos_top - P_SMALL
    clock_pmos_top = t.pmos_bottom + P_CLOCK
    latch_low = latch_nmos_top + r("Gat.c")
    latch_high = latch_pmos_bottom - r("Gat.c")
    clock_low = clock_nmos - r("Gat.c")

    # --------------------------------------------------------------------------
    # Levels
    # --------------------------------------------------------------------------

    # X low and G low, clear of the latch's NMOS and its contacts
    x_low = max(latch_nmos_top + clear, nmos_latch[0][2] + space + contact + end)
    g_level = x_low

    # X high and GN high, as close under the latch's PMOS as a pad may stand
    x_high = latch_pmos_bottom - clear
    gn_level = x_high

    # GN pad of the left split gate and the G jog above it, centred between X low and GN high
    gn_split = up((x_low + gn_level - r("Gat.b") - t.gate_length) // 2, grid)
    jog = gn_split + pad + r("Gat.b")

    # XB lanes, whose pads keep Gat.b to the X pads across the VSS diffusion
    across = (xb_column - flush - pad) - (x_column + flush + pad)
    apart = max(wire + space, t.poly_pad + up(isqrt(max(0, r("Gat.b") ** 2 - across ** 2)) + 1, grid))
    xb_low = x_low + apart
    xb_high = x_high - apart

    # GN from its drains to its gate, centred between the clock contacts
    gn_join = (nmos_clock[2][2] + pmos_clock[2][1]) // 2

    # GATE pad just under its landing, which reaches down to the least Metal1 area
    gate_landing = t.landing(t.m2_track(GATE_TRACK), t.m1_tracks[5])
    gate_bottom = gate_landing[3] - cell.least_length(gate_landing[2] - gate_landing[0])
    gate_level = max(clock_pmos_top + clear, gate_bottom + contact)

    # --------------------------------------------------------------------------
    # GatPoly
    # --------------------------------------------------------------------------

    def poly(x, low, high):
        cell.poly(x - gate, low, x + gate, high)

    # full columns
    poly(output_column, t.nmos_bottom + N_OUTPUT + r("Gat.c"), t.pmos_top - P_OUTPUT - r("Gat.c"))
    for x in (x_column, xb_column, d_column):
        poly(x, latch_low, latch_high)

    # split columns, G crossing between them
    poly(split_left, latch_low, gn_split + pad)
    poly(split_left, jog, latch_high)
    poly(split_right, latch_low, jog + t.gate_length)
    poly(split_right, jog + t.gate_length + r("Gat.b"), latch_high)
    cell.poly(split_left - gate, jog, split_right + gate, jog + t.gate_length)

    # clock columns, each up to its pad over the PMOS
    gn_pad = clock_supply - half - space - contact - end
    gate_pad = gate_column + pad
    poly(gn_column, clock_low, gn_level + pad)
    poly(gate_column, clock_low, gate_level + pad)
    cell.poly(gate_pad - pad, gate_level - pad, gate_pad + pad, gate_level + pad)

    # X from the inner inverter to the output gate, between the output devices
    bar = (t.nmos_bottom + N_OUTPUT + t.pmos_top - P_OUTPUT) // 2 - gate
    cell.poly(output_column, bar, x_column, bar + t.gate_length)

    # pads
    cell.poly_contact(x_column + flush, x_low, ends="vertical")
    cell.poly_contact(x_column + flush, x_high, ends="vertical")
    cell.poly_contact(xb_column - flush, xb_low)
    cell.poly_contact(xb_column - flush, xb_high)
    cell.poly_contact(split_left + flush, gn_split)
    cell.poly_contact(split_right + flush, g_level, ends="vertical")
    cell.poly_contact(split_right + flush, gn_level, ends="vertical")
    cell.poly_contact(t.m2_track(D_TRACK), t.m1_tracks[3])
    cell.poly_contact(gn_pad, gn_level)
    cell.poly_contact(gn_column + flush, gn_join, ends="vertical")
    cell.poly_contact(gate_pad, gate_level)

    # --------------------------------------------------------------------------
    # Metal1
    # --------------------------------------------------------------------------

    def metal(*points):
        cell.path("Metal1", wire, list(points))

    # supplies
    for x, nmos, pmos in [(output_supply, nmos_output[1], pmos_output[1]),
                          (latch_supply, nmos_latch[1], pmos_latch[1]),
                          (d_supply, nmos_latch[3], pmos_latch[3]),
                          (clock_supply, nmos_clock[1], pmos_clock[1])]:
        cell.metal(x - half, 0, x + half, nmos[2])
        cell.metal(x - half, pmos[1], x + half, t.height)

    # G strap at the clock chain's left end, low to the right split gate
    cell.metal(clock_chain - half, g_level - half, clock_chain + half, pmos_clock[0][2])
    metal((clock_chain, g_level), (split_right + flush, g_level))

    # GN strap at the right end, to its gate, and high over G to both split gates
    cell.metal(clock_end - half, nmos_clock[2][1], clock_end + half, pmos_clock[2][2])
    metal((clock_end, gn_join), (gn_column + flush, gn_join))
    metal((gn_pad, gn_level), (x_drain, gn_level), (x_drain, gn_split), (split_left + flush, gn_split))

    # XB from its drains to the XB column, below and above X
    metal((xb_drain, nmos_latch[0][1] + half), (xb_drain, xb_low), (xb_column - flush, xb_low))
    metal((xb_drain, pmos_latch[0][2] - half), (xb_drain, xb_high), (xb_column - flush, xb_high))

    # X from the split drains to the inner inverter, the high side past the VDD contact
    descent = latch_supply + contact + end + space + half
    x_top = pmos_latch[2][2] - half
    metal((x_drain, nmos_latch[2][1] + half), (x_drain, x_low), (x_column + flush, x_low))
    metal((x_drain, x_top), (descent, x_top), (descent, x_high), (x_column + flush, x_high))

    # --------------------------------------------------------------------------
    # Pins on track crossings
    # --------------------------------------------------------------------------

    cell.pin("GATE", [(gate_landing[0], gate_bottom, gate_landing[2], gate_landing[3]),
                      (gate_pad - contact - end, gate_bottom, gate_landing[2], gate_level + contact)])

    # D widened along its track to the least Metal1 area, away from the G strap
    d_width = cell.least_length(d_landing[3] - d_landing[1])
    cell.pin("D", [(d_landing[2] - d_width, d_landing[1], d_landing[2], d_landing[3])])

    landing = t.landing(t.m2_track(Q_TRACK), t.m1_tracks[3])
    q_drain = nmos_output[0][0]
    cell.pin("Q", [(q_drain - half, nmos_output[0][1], q_drain + half, pmos_output[0][2]), landing])
    return cell.finish()
