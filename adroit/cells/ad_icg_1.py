# ------------------------------------------------------------------------------
# ad_icg_1.py    layout of the integrated clock gate
# ------------------------------------------------------------------------------

from math import isqrt

from adroit.cells.builder import CellBuilder
from adroit.tech.template import up

SITES      = 15
CLASS      = "CORE"
DRIVE      = 1
PEER       = "sg13g2_lgcp_1"
CLOCK_GATE = {"enable": "GATE", "clock": "CLK", "output": "GCLK"}

# Datasheet note on a loaded high pulse
NOTE = ("The minimum CLK high pulse holds with 1 fF on GCLK. With 12 fF on GCLK, a CLK high pulse of that width "
        "leaves GCLK under half swing, so a loaded GCLK needs a wider pulse.")

# Storage nets by their level against the latched enable IQ, which set the leakage states
STORAGE      = {"X": "!IQ", "EN": "IQ"}
PEER_STORAGE = {"int_GATE": "IQ", "net1": "!IQ"}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Four Activ chains, each an N and a P stack on shared gate columns
#   latch     EN [X] VSS [EN] A2 [CLKP|CLKN] X [CLKN|CLKP] A1 [GATE] VSS
#   inverter  CLKP [CLKN] VSS
#   NAND      CLKN [CLK] VSS [CLK] A3 [EN] GCLKN, PMOS CLKN [CLK] VDD [CLK] GCLKN [EN] VDD
#   output    VSS [GCLKN] GCLK
# The latch is ad_dlhq_1's with the clock phases swapped, at the outer band edges. The
# inverter and the NAND sit at the inner edges, where their gate columns are short, and
# the two CLK gates share one supply diffusion and one pad. EN has to cross the clock
# wires between the latch and the NAND, so it climbs into GatPoly beside the GATE column
# and runs over the inner PMOS. CLKN reaches the latch through the inverter's gate and a
# GatPoly bar under the CLKP drain.

LATCH_LENGTHS = "-,-,0.275u,0.38u,0.35u,-"   # A1 holds the pads of the right split gate
NAND_LENGTHS  = "-,-,0.38u,-"               # A3 as long as the contacted GCLKN above it

N_SMALL,  P_SMALL  = 300, 300
N_OUTPUT, P_OUTPUT = 740, 1120

GATE_TRACK = 4      # Metal2 track of the GATE landing

# Aims of the design at tt: (figure, unit, bound, share of the kit cell's figure). No whole number
# of sites gives the kit cell's 27.216 um2, so an area under it is one no larger.
AIMS = [
    ("area",                            "um2", 27.216, None),
    ("CLK capacitance",                 "fF",  2.5,    None),
    ("energy per CLK cycle, gated off", "fJ",  None,   0.40),
]


def build(layout):
    cell = CellBuilder(layout, "ad_icg_1", SITES)
    t = cell.template
    r = t.rules.nm
    grid = t.rules.grid_nm
    wire, half, space, end, contact, pad, gate, flush, clear = cell.sizes()

    # wells, implants and rails
    cell.rails()

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    # latch at the outer band edges
    latch_gates, nmos_latch = cell.stack(
        t.diffusion_inset, t.nmos_bottom, f"{N_SMALL}n", ng=5, contacts="11-1-1", anchor="bottom",
        lengths=LATCH_LENGTHS, ends="hhhhhh")
    _, pmos_latch = cell.stack(
        t.diffusion_inset, t.pmos_top - P_SMALL, f"{P_SMALL}n", ng=5, contacts="11-1-1", anchor="top",
        lengths=LATCH_LENGTHS, ends="hhhhhh")
    x_column, en_column, split_left, split_right, gate_column = latch_gates
    en_drain, latch_supply, x_drain, gate_supply = (column[0] for column in nmos_latch)

    # second clock inverter at the inner edges, clear of the pads beside the GATE column
    riser = gate_column + gate + r("Gat.b") + pad
    inverter = riser + pad + r("Gat.d")
    (clkn_column,), nmos_inverter = cell.stack(
        inverter, t.nmos_top - N_SMALL, f"{N_SMALL}n", contacts="11", anchor="bottom")
    _, pmos_inverter = cell.stack(inverter, t.pmos_bottom, f"{P_SMALL}n", contacts="11", anchor="top")
    clkp_drain, inverter_supply = (column[0] for column in nmos_inverter)

    # CLK landing on the first Metal2 track clear of the CLKN strap beside the inverter
    clkn_least = inverter_supply + wire + space
    clk_least = clkn_least + half + space + t.landing_width // 2
    clk_track = -(-(clk_least - t.m2_offset) // t.site_width)
    clk_level = t.m1_tracks[2]
    clk_landing = t.landing(t.m2_track(clk_track), clk_level)

    # first clock inverter and NAND, the NMOS raised as far as the CLK pad and landing allow
    nand = inverter + 2 * t.contacted_end + t.gate_length + r("Act.b")
    nand_top = min(clk_landing[1] - space + r("Cnt.c"), clk_level - pad - r("Gat.d"),
                   clk_level - contact - r("Cnt.e"))
    (clk_first, clk_second, en_gate), nmos_nand = cell.stack(
        nand, nand_top - N_SMALL, f"{N_SMALL}n", ng=3, contacts="11-1", anchor="bottom",
        lengths=NAND_LENGTHS, ends="hhhh")
    _, pmos_nand = cell.stack(nand, t.pmos_bottom, f"{P_SMALL}n", ng=3, contacts="1111", anchor="top")
    clkn_drain, clk_supply, gclkn_drain = (column[0] for column in nmos_nand)
    clkn_strap = min(clkn_drain, clk_landing[0] - space - half)

    # output inverter at the right edge
    output = cell.width - t.diffusion_inset - 2 * t.contacted_end - t.gate_length
    if output < gclkn_drain + contact + r("Cnt.c") + r("Act.b"):
        raise ValueError(f"ad_icg_1 does not fit in {SITES} sites")
    (output_column,), nmos_output = cell.stack(
        output, t.nmos_bottom, f"{N_OUTPUT}n", contacts="**", anchor="bottom")
    _, pmos_output = cell.stack(
        output, t.pmos_top - P_OUTPUT, f"{P_OUTPUT}n", contacts="**", anchor="top")
    output_supply, gclk_drain = (column[0] for column in nmos_output)

    # Activ edges and gate ends
    latch_nmos_top = t.nmos_bottom + N_SMALL
    latch_pmos_bottom = t.pmos_top - P_SMALL
    latch_low = latch_nmos_top + r("Gat.c")
    latch_high = latch_pmos_bottom - r("Gat.c")
    inner_pmos_top = t.pmos_bottom + P_SMALL
    inner_high = t.pmos_bottom - r("Gat.c")

    # --------------------------------------------------------------------------
    # Levels
    # --------------------------------------------------------------------------

    # X low and CLKN, clear of the outer NMOS contacts
    x_low = max(latch_nmos_top + clear, nmos_latch[0][2] + space + contact + end)
    clkn_level = x_low

    # X high and the CLKP pad, clear of the outer PMOS contacts
    x_high = min(latch_pmos_bottom - clear, pmos_latch[0][1] - space - contact - end)
    clkp_level = x_high

    # EN lanes, whose pads keep Gat.b to the X pads across the VSS diffusion
    across = (en_column - flush - pad) - (x_column + flush + pad)
    apart = max(wire + space, t.poly_pad + up(isqrt(max(0, r("Gat.b") ** 2 - across ** 2)) + 1, grid))
    en_low = x_low + apart
    en_high = x_high - apart

    # CLKP pad of the left split gate over the low EN lane, the CLKN jog above it
    clkp_split = en_low + half + space + contact
    jog = clkp_split + pad + r("Gat.b")

    # CLKN joins the inverter's gate between its contacts
    clkn_join = (nmos_inverter[0][2] + pmos_inverter[0][1]) // 2
    clkn_join -= clkn_join % grid

    # EN wire over the inner PMOS gates
    en_wire = inner_pmos_top + r("Gat.c") + r("Gat.b")

    # GATE pin on track 3, CLKP a pitch under its pad, GCLKN under the NAND's PMOS contacts
    gate_landing = t.landing(t.m2_track(GATE_TRACK), t.m1_tracks[3])
    clkp_lane = clkp_level - wire - space
    gclkn_level = pmos_nand[3][1] - space - half

    # --------------------------------------------------------------------------
    # GatPoly
    # --------------------------------------------------------------------------

    def poly(x, low, high):
        cell.poly(x - gate, low, x + gate, high)

    # full columns of the latch
    for x in (x_column, en_column, gate_column):
        poly(x, latch_low, latch_high)

    # split columns, CLKN crossing between them
    poly(split_left, latch_low, clkp_split + pad)
    poly(split_left, jog, latch_high)
    poly(split_right, latch_low, jog + t.gate_length)
    poly(split_right, jog + t.gate_length + r("Gat.b"), latch_high)
    cell.poly(split_left - gate, jog, split_right + gate, jog + t.gate_length)

    # inner columns, EN up to its wire
    poly(clkn_column, t.nmos_top + r("Gat.c"), inner_high)
    for x in (clk_first, clk_second):
        poly(x, nand_top + r("Gat.c"), inner_high)
    poly(en_gate, nand_top + r("Gat.c"), en_wire + t.gate_length)
    poly(output_column, t.nmos_bottom + N_OUTPUT + r("Gat.c"), t.pmos_top - P_OUTPUT - r("Gat.c"))

    # CLK pad across both CLK gates
    cell.poly(clk_first - gate, clk_level - pad, clk_second + gate, clk_level + pad)

    # CLKN bar under the CLKP drain
    bar = t.nmos_top - N_SMALL - r("Gat.d")
    cell.poly(riser - gate, bar - t.gate_length, clkn_column + gate, bar)

    # EN riser and wire
    poly(riser, en_low, en_wire + t.gate_length)
    cell.poly(riser - gate, en_wire, en_gate + gate, en_wire + t.gate_length)

    # pads
    cell.poly_contact(x_column + flush, x_low, ends="vertical")
    cell.poly_contact(x_column + flush, x_high, ends="vertical")
    cell.poly_contact(en_column - flush, en_low)
    cell.poly_contact(en_column - flush, en_high)
    cell.poly_contact(split_left + flush, clkp_split)
    cell.poly_contact(split_right + flush, clkn_level, ends="vertical")
    cell.poly_contact(split_right + flush, clkp_level, ends="vertical")
    cell.poly_contact(gate_column - flush, t.m1_tracks[3])
    cell.poly_contact(riser, clkn_level, ends="vertical")
    cell.poly_contact(riser, en_low, ends="vertical")
    # CLKN pad on the VSS side of its gate, away from the CLKP drain, since coupling between
    # the clock phases costs about 3.5 times the energy of the same capacitance to a rail
    cell.poly_contact(clkn_column + gate + pad, clkn_join, ends="vertical")
    cell.poly_contact(clk_supply, clk_level)
    cell.poly_contact(output_column - flush, gclkn_level, ends="vertical")

    # --------------------------------------------------------------------------
    # Metal1
    # --------------------------------------------------------------------------

    def metal(*points):
        cell.path("Metal1", wire, list(points))

    # supplies
    for x, nmos, pmos in [(latch_supply, nmos_latch[1], pmos_latch[1]),
                          (gate_supply, nmos_latch[3], pmos_latch[3]),
                          (inverter_supply, nmos_inverter[1], pmos_inverter[1]),
                          (clk_supply, nmos_nand[1], pmos_nand[1]),
                          (output_supply, nmos_output[0], pmos_output[0])]:
        cell.metal(x - half, 0, x + half, nmos[2])
        cell.metal(x - half, pmos[1], x + half, t.height)
    cell.metal(pmos_nand[3][0] - half, pmos_nand[3][1], pmos_nand[3][0] + half, t.height)

    # EN from its drains to the EN column, low on to the riser
    metal((en_drain, nmos_latch[0][1] + half), (en_drain, en_low), (riser, en_low))
    metal((en_drain, pmos_latch[0][2] - half), (en_drain, en_high), (en_column - flush, en_high))

    # X from the split drains to the EN inverter, the high side past the VDD contact
    descent = latch_supply + contact + end + space + half
    x_top = pmos_latch[2][2] - half
    metal((x_drain, nmos_latch[2][1] + half), (x_drain, x_low), (x_column + flush, x_low))
    metal((x_drain, x_top), (descent, x_top), (descent, x_high), (x_column + flush, x_high))

    # CLKN from the first inverter to the second's gate, and from the bar to the right split gate
    n_middle = (nmos_nand[0][1] + nmos_nand[0][2]) // 2
    p_middle = (pmos_nand[0][1] + pmos_nand[0][2]) // 2
    metal((clkn_drain, n_middle), (clkn_strap, n_middle), (clkn_strap, p_middle), (clkn_drain, p_middle))
    metal((clkn_strap, clkn_join), (clkn_column + gate + pad, clkn_join))
    metal((riser, clkn_level), (split_right + flush, clkn_level))

    # CLKP over the GATE pin to both split gates
    metal((clkp_drain, nmos_inverter[0][1] + half), (clkp_drain, clkp_lane), (x_drain, clkp_lane),
          (x_drain, clkp_split), (split_left + flush, clkp_split))
    metal((split_right + flush, clkp_lane), (split_right + flush, clkp_level))

    # GCLKN from the NAND's drains to the output gate
    metal((pmos_nand[2][0], pmos_nand[2][1] + half), (pmos_nand[2][0], gclkn_level),
          (output_column - flush, gclkn_level))
    metal((gclkn_drain, nmos_nand[2][1] + half), (gclkn_drain, gclkn_level))

    # --------------------------------------------------------------------------
    # Pins on track crossings
    # --------------------------------------------------------------------------

    # GATE widened along its track to the least Metal1 area, away from the EN riser
    right = max(gate_landing[2], gate_column - flush + contact + end)
    left = min(gate_landing[0], right - cell.least_length(gate_landing[3] - gate_landing[1]))
    cell.pin("GATE", [(left, gate_landing[1], right, gate_landing[3])])

    # CLK over its landing and pad, up to the least Metal1 area
    left = min(clk_landing[0], clk_supply - contact - end)
    right = max(clk_landing[2], clk_supply + contact + end)
    top = max(clk_landing[3], clk_landing[1] + cell.least_length(right - left))
    cell.pin("CLK", [(left, clk_landing[1], right, top)])

    landing = t.landing(t.m2_track(round((gclk_drain - t.m2_offset) / t.site_width)), t.m1_tracks[4])
    cell.pin("GCLK", [(gclk_drain - half, nmos_output[1][1], gclk_drain + half, pmos_output[1][2]), landing])
    return cell.finish()
