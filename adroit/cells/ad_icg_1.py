# ------------------------------------------------------------------------------
# ad_icg_1.py    layout of the integrated clock gate
# ------------------------------------------------------------------------------

from math import isqrt

from adroit.cells.builder import CellBuilder

SITES      = 16
CLASS      = "CORE"
DRIVE      = 1
PEER       = "sg13g2_lgcp_1"
CLOCK_GATE = {"enable": "GATE", "clock": "CLK", "output": "GCLK"}

# Storage nets by their level against the latched enable IQ, which set the leakage states
STORAGE      = {"X": "!IQ", "EN": "IQ"}
PEER_STORAGE = {"int_GATE": "IQ", "net1": "!IQ"}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

LATCH_LENGTHS = "-,-,0.35u,0.48u,0.35u,-"
GATE_LENGTHS  = "-,-,0.38u,-"

N_SMALL,  P_SMALL  = 300, 300
N_OUTPUT, P_OUTPUT = 740, 1120

GATE_TRACK, CLK_TRACK, GCLK_TRACK = 5, 10, 14     # Metal2 tracks of the pin landings


def build(layout):
    cell = CellBuilder(layout, "ad_icg_1", SITES)
    t = cell.template
    r = t.rules.nm
    grid = t.rules.grid_nm
    wire = max(r("M1.a"), r("Cnt.a"))
    half = wire // 2
    space = r("M1.b")
    end = r("M1.c1")
    contact = r("Cnt.a") // 2
    pad = t.poly_pad // 2
    gate = t.gate_length // 2
    flush = pad - gate
    clear = r("Cnt.e") + contact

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
    latch_end = gate_column + gate + t.contacted_end

    # second clock inverter at the inner band edges
    inverter = latch_end + r("Act.b")
    (clkn_column,), nmos_inverter = cell.stack(
        inverter, t.nmos_top - N_SMALL, f"{N_SMALL}n", contacts="11", anchor="bottom")
    _, pmos_inverter = cell.stack(inverter, t.pmos_bottom, f"{P_SMALL}n", contacts="11", anchor="top")
    clkp_drain, inverter_supply = (column[0] for column in nmos_inverter)
    inverter_end = inverter + 2 * t.contacted_end + t.gate_length

    # first clock inverter and NAND, their CLK gates side by side on one supply, the NMOS
    # raised as far as the CLK pad and landing allow, which shortens the CLK columns
    clk_level = t.m1_tracks[2]
    clk_landing = t.landing(t.m2_track(CLK_TRACK), clk_level)
    nand_top = min(clk_landing[1] - space + r("Cnt.c"), clk_level - pad - r("Gat.d"), clk_level - contact - r("Cnt.e"))
    nand = inverter_end + r("Act.b")
    (clk_first, clk_second, en_gate), nmos_nand = cell.stack(
        nand, nand_top - N_SMALL, f"{N_SMALL}n", ng=3, contacts="11-1", anchor="bottom",
        lengths=GATE_LENGTHS, ends="hhhh")
    _, pmos_nand = cell.stack(nand, t.pmos_bottom, f"{P_SMALL}n", ng=3, contacts="1111", anchor="top")
    clkn_drain, clk_supply, gclkn_drain = (column[0] for column in nmos_nand)
    nand_end = gclkn_drain + contact + r("Cnt.c")

    # output inverter
    output = nand_end + r("Act.b")
    (output_column,), nmos_output = cell.stack(
        output, t.nmos_bottom, f"{N_OUTPUT}n", contacts="**", anchor="bottom")
    _, pmos_output = cell.stack(
        output, t.pmos_top - P_OUTPUT, f"{P_OUTPUT}n", contacts="**", anchor="top")
    output_supply, gclk_drain = (column[0] for column in nmos_output)

    # Activ edges and gate ends
    latch_nmos_top = t.nmos_bottom + N_SMALL
    latch_pmos_bottom = t.pmos_top - P_SMALL
    inner_pmos_top = t.pmos_bottom + P_SMALL
    latch_low = latch_nmos_top + r("Gat.c")
    latch_high = latch_pmos_bottom - r("Gat.c")
    clock_high = t.pmos_bottom - r("Gat.c")

    # --------------------------------------------------------------------------
    # Levels
    # --------------------------------------------------------------------------

    # X low and CLKN, clear of the outer NMOS contacts
    x_low = max(latch_nmos_top + clear, nmos_latch[0][2] + space + contact + end)
    clkn_level = x_low

    # X high and CLKP, as close under the latch's PMOS as a pad may stand
    x_high = min(latch_pmos_bottom - clear, pmos_latch[0][1] - space - contact - end)
    clkp_level = x_high

    # EN lanes, whose pads keep Gat.b to the X pads across the VSS diffusion
    across = (en_column - flush - pad) - (x_column + flush + pad)
    apart = max(wire + space, t.poly_pad + isqrt(max(0, r("Gat.b") ** 2 - across ** 2)) + grid)
    apart -= apart % grid
    en_low = x_low + apart
    en_high = x_high - apart

    # CLKP pad of the left split gate just over the EN lane, the CLKN jog above it
    clkp_split = en_low + half + space + contact
    jog = clkp_split + pad + r("Gat.b")

    # CLKN from the first inverter to the second inverter's gate, centred between its contacts
    clkn_join = (nmos_inverter[0][2] + pmos_inverter[0][1]) // 2
    clkn_join -= clkn_join % grid

    # EN enters GatPoly right of the GATE column and runs over the inner PMOS
    en_riser = gate_column + gate + r("Gat.b") + pad
    en_wire = inner_pmos_top + r("Gat.c") + r("Gat.b")

    # GATE pin on a Metal1 track, GCLKN just under the NAND's PMOS contacts
    gate_level = t.m1_tracks[3]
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

    # clock columns across the middle, EN up to its wire
    poly(clkn_column, t.nmos_top + r("Gat.c"), clock_high)
    for x in (clk_first, clk_second):
        poly(x, nand_top + r("Gat.c"), clock_high)
    poly(en_gate, nand_top + r("Gat.c"), en_wire + t.gate_length)
    poly(output_column, t.nmos_bottom + N_OUTPUT + r("Gat.c"), t.pmos_top - P_OUTPUT - r("Gat.c"))

    # CLK pad joining its two gates
    cell.poly(clk_first - gate, clk_level - pad, clk_second + gate, clk_level + pad)

    # CLKN bar from the second inverter's gate under the CLKP drain
    bar = t.nmos_top - N_SMALL - r("Gat.d")
    cell.poly(en_riser - gate, bar - t.gate_length, clkn_column + gate, bar)

    # EN riser and wire over the inner PMOS
    poly(en_riser, en_low, en_wire + t.gate_length)
    cell.poly(en_riser - gate, en_wire, en_gate + gate, en_wire + t.gate_length)

    # pads
    cell.poly_contact(x_column + flush, x_low, ends="vertical")
    cell.poly_contact(x_column + flush, x_high, ends="vertical")
    cell.poly_contact(en_column - flush, en_low)
    cell.poly_contact(en_column - flush, en_high)
    cell.poly_contact(split_left + flush, clkp_split)
    cell.poly_contact(split_right + flush, clkn_level, ends="vertical")
    cell.poly_contact(split_right + flush, clkp_level, ends="vertical")
    cell.poly_contact(gate_column - flush, gate_level, ends="vertical")
    cell.poly_contact(en_riser, clkn_level, ends="vertical")
    cell.poly_contact(clkn_column + flush, clkn_join, ends="vertical")
    cell.poly_contact(en_riser, en_low, ends="vertical")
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

    # EN from its drains to the EN column, the low lane on to the riser
    metal((en_drain, nmos_latch[0][1] + half), (en_drain, en_low), (en_riser, en_low))
    metal((en_drain, pmos_latch[0][2] - half), (en_drain, en_high), (en_column - flush, en_high))

    # X from the split drains to the EN inverter, the high side past the VDD contact
    descent = latch_supply + contact + end + space + half
    x_top = pmos_latch[2][2] - half
    metal((x_drain, nmos_latch[2][1] + half), (x_drain, x_low), (x_column + flush, x_low))
    metal((x_drain, x_top), (descent, x_top), (descent, x_high), (x_column + flush, x_high))

    # CLKN from the first inverter to the second inverter's gate, then low to the right split gate
    cell.metal(clkn_drain - half, nmos_nand[0][1], clkn_drain + half, pmos_nand[0][2])
    metal((clkn_drain, clkn_join), (clkn_column + flush, clkn_join))
    metal((en_riser, clkn_level), (split_right + flush, clkn_level))

    # CLKP strap up to its lane, over the GATE column to both split gates
    metal((clkp_drain, nmos_inverter[0][1] + half), (clkp_drain, clkp_level), (x_drain, clkp_level),
          (x_drain, clkp_split), (split_left + flush, clkp_split))

    # GCLKN from the NAND's drains to the output gate
    metal((pmos_nand[2][0], pmos_nand[2][1] + half), (pmos_nand[2][0], gclkn_level),
          (output_column - flush, gclkn_level))
    metal((gclkn_drain, nmos_nand[2][1] + half), (gclkn_drain, gclkn_level))

    # --------------------------------------------------------------------------
    # Pins on track crossings
    # --------------------------------------------------------------------------

    least = -(-r("M1.d") * 1000 // t.landing_width)
    least += -least % grid

    landing = t.landing(t.m2_track(GATE_TRACK), gate_level)
    cell.pin("GATE", [(landing[0], landing[1], landing[2], landing[1] + least),
                      (gate_column - flush - half, landing[1], landing[2], landing[3])])

    cell.pin("CLK", [(clk_supply - half, clk_landing[1], clk_landing[2], clk_landing[1] + least)])

    landing = t.landing(t.m2_track(GCLK_TRACK), t.m1_tracks[4])
    cell.pin("GCLK", [(gclk_drain - half, nmos_output[1][1], gclk_drain + half, pmos_output[1][2]), landing])
    return cell.finish()
