# ------------------------------------------------------------------------------
# ad_dff_1.py    layout of the ungated rising-edge flip-flop
# ------------------------------------------------------------------------------

from adroit.cells.builder import CellBuilder
from adroit.cells.latch_pair import entry_range, latch_pair
from adroit.tech.template import up

SITES        = 20
CLASS        = "CORE"
DRIVE        = 1
PEER         = "sg13g2_dfrbpq_1"
FLIP_FLOP    = {"clock": "CLK", "next_state": "D", "output": "Q"}
PEER_TIES    = {"RESET_B": 1}        # kit pins held at a level whenever the kit cell runs

# Storage nets by their level against the slave's stored value IQ (= Q) and the master's IQM
STORAGE      = {"M": "IQM", "MB": "!IQM", "S": "!IQ", "SB": "IQ"}
PEER_STORAGE = {"net4": "IQM", "net6": "!IQM", "net5": "IQ", "net2": "!IQ"}

# Aims of the design at tt: (figure, unit, bound, share of the kit cell's figure)
AIMS = [
    ("area",                              "um2", 41.7, None),
    ("CLK capacitance",                   "fF",  1.6,  None),
    ("energy per CLK cycle, D held at 0", "fJ",  None, 0.70),
    ("energy per CLK cycle, D held at 1", "fJ",  None, 0.70),
    ("delay, CLK to Q rising",            "ps",  None, 1.25),
    ("delay, CLK to Q falling",           "ps",  None, 1.25),
]

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Four Activ chains, each an N and a P stack on shared gate columns
#   output   Q [S] VSS
#   pair     the slave and the master of latch_pair.py, slave first
#   data     the master's chain on from its last VSS, VSS [D] DN
#   clock    CLKP [CLKN] VSS [CLK] CLKN
# The output, the pair and the data inverter stand at the outer band edges, the
# clock chain at the inner ones, where its gate columns and drain straps are
# short. The clocks enter the master from the right, CLKN under the D pin and
# CLKP over it, with DN below and above them both. CLKN reaches its gate from
# the strap at the chain's right end and leaves the chain as a GatPoly bar from
# that gate, under the CLKP strap, to a pad beside the D gate. CLK lands on
# track 1 under the CLKN strap, with its pad joined to its gate in GatPoly.

N_SMALL,  P_SMALL  = 300, 300
N_OUTPUT, P_OUTPUT = 740, 1120

Q_TRACK = 0         # Metal2 track of the Q landing


def build(layout):
    cell = CellBuilder(layout, "ad_dff_1", SITES)
    t = cell.template
    r = t.rules.nm
    wire, half, space, end, contact, pad, gate, flush, clear = cell.sizes()

    # wells, implants and rails
    cell.rails()

    # --------------------------------------------------------------------------
    # Levels
    # --------------------------------------------------------------------------

    # D on track 4, CLKN as low as its bar clears the clock chain's NMOS, CLKP midway between
    # the D landing and the pair's highest entry
    d_level = t.m1_tracks[3]
    clkn_level = t.nmos_top + r("Gat.d") + gate
    _, highest = entry_range(cell)
    clkp_level = up((d_level + t.landing_height // 2 + space + half + highest) // 2, t.rules.grid_nm)

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    # output inverter at the left edge
    (output_column,), nmos_output = cell.stack(
        t.diffusion_inset, t.nmos_bottom, f"{N_OUTPUT}n", contacts="**", anchor="bottom")
    _, pmos_output = cell.stack(
        t.diffusion_inset, t.pmos_top - P_OUTPUT, f"{P_OUTPUT}n", contacts="**", anchor="top")
    output_supply = nmos_output[1][0]

    # latch pair, CLKN opening the master and CLKP the slave
    pair_left = output_supply + contact + r("Cnt.c") + r("Act.b")
    pair = latch_pair(cell, pair_left, "CLKN", "CLKP", clkn_level, clkp_level)
    (dn_pad, dn_low), (_, dn_high) = pair.data

    # data inverter on from the master's last VSS, whose contact the pair draws. The shared
    # diffusion runs Gat.d past the master's wider PMOS before the narrower D gate.
    shared = t.contacted_end + r("Gat.d")
    (d_column,), nmos_data = cell.stack(
        pair.tail, t.nmos_bottom, f"{N_SMALL}n", contacts="-1", anchor="bottom", ends="hh",
        lengths=f"{shared}n,-")
    _, pmos_data = cell.stack(
        pair.tail, t.pmos_top - P_SMALL, f"{P_SMALL}n", contacts="-1", anchor="top", ends="hh",
        lengths=f"{shared}n,-")
    ((dn_drain, _, _),) = nmos_data

    # CLKN pad Gat.b clear of the D gate, the clock chain's CLKP strap M1.b clear of the pad and
    # its NMOS Cnt.e clear of the pad's contact
    clkn_pad = d_column + gate + r("Gat.b") + pad
    clkp_strap = clkn_pad + contact + end + space + half
    clock_left = max(clkp_strap - contact - r("Cnt.c"), clkn_pad + contact + r("Cnt.e"))
    clock_nmos = t.nmos_top - N_SMALL
    (clkn_column, clk_column), nmos_clock = cell.stack(
        clock_left, clock_nmos, f"{N_SMALL}n", ng=2, contacts="111", anchor="bottom")
    _, pmos_clock = cell.stack(
        clock_left, t.pmos_bottom, f"{P_SMALL}n", ng=2, contacts="111", anchor="top")
    clkp_drain, clock_supply, clkn_drain = (column[0] for column in nmos_clock)
    clock_end = clkn_drain + contact + r("Cnt.c")

    # CLK landing on the first Metal2 track M1.b clear of the VSS strap, its pad on track 1
    clk_least = clock_supply + half + space + t.landing_width // 2
    clk_track = -(-(clk_least - t.m2_offset) // t.site_width)
    clk_landing = t.landing(t.m2_track(clk_track), t.m1_tracks[0])
    if max(clock_end + t.diffusion_inset, clk_landing[2] + t.metal_inset) > cell.width:
        raise ValueError(f"ad_dff_1 does not fit in {SITES} sites")

    # Activ edges and gate ends
    clock_nmos_top = clock_nmos + N_SMALL
    data_low = t.nmos_bottom + N_SMALL + r("Gat.c")
    data_high = t.pmos_top - P_SMALL - r("Gat.c")

    # CLKN from its drains to its gate, centred between the clock contacts
    clkn_join = (nmos_clock[2][2] + pmos_clock[2][1]) // 2

    # --------------------------------------------------------------------------
    # GatPoly
    # --------------------------------------------------------------------------

    def poly(x, low, high):
        cell.poly(x - gate, low, x + gate, high)

    # output, data and clock columns
    poly(output_column, t.nmos_bottom + N_OUTPUT + r("Gat.c"), t.pmos_top - P_OUTPUT - r("Gat.c"))
    poly(d_column, data_low, data_high)
    poly(clkn_column, clock_nmos_top, t.pmos_bottom)
    poly(clk_column, clk_landing[1] + t.landing_height // 2 - pad, t.pmos_bottom)

    # S from the slave's inverter to the output gate, between the output devices
    bar = (t.nmos_bottom + N_OUTPUT + t.pmos_top - P_OUTPUT) // 2 - gate
    cell.poly(output_column, bar, pair.slave, bar + t.gate_length)

    # CLKN bar under the CLKP strap to its pad, and CLK from its gate to its pad at full height
    cell.poly(clkn_pad, clkn_level - gate, clkn_column, clkn_level + gate)
    clk_pad = t.m2_track(clk_track)
    cell.poly(clk_column - gate, t.m1_tracks[0] - pad, clk_pad, t.m1_tracks[0] + pad)

    # pads, D's on the far side of its gate from the CLKN pad
    cell.poly_contact(d_column - flush, d_level)
    cell.poly_contact(clkn_pad, clkn_level)
    cell.poly_contact(clkn_column + flush, clkn_join, ends="vertical")
    cell.poly_contact(clk_pad, t.m1_tracks[0])

    # --------------------------------------------------------------------------
    # Metal1
    # --------------------------------------------------------------------------

    def metal(*points):
        cell.path("Metal1", wire, list(points))

    # supplies
    for x, nmos, pmos in [(output_supply, nmos_output[1], pmos_output[1]),
                          (clock_supply, nmos_clock[1], pmos_clock[1])]:
        cell.metal(x - half, 0, x + half, nmos[2])
        cell.metal(x - half, pmos[1], x + half, t.height)

    # DN from its drains to the master's DN pads, outside the clocks
    metal((dn_drain, nmos_data[0][1] + half), (dn_drain, dn_low), (dn_pad, dn_low))
    metal((dn_drain, pmos_data[0][2] - half), (dn_drain, dn_high), (dn_pad, dn_high))

    # CLKP strap at the clock chain's left end, over D to the master
    cell.metal(clkp_drain - half, nmos_clock[0][1], clkp_drain + half, clkp_level + half)
    metal((clkp_drain, clkp_level), pair.phases["CLKP"])

    # CLKN strap at the right end, to its gate, and from its pad under D to the master
    cell.metal(clkn_drain - half, nmos_clock[2][1], clkn_drain + half, pmos_clock[2][2])
    metal((clkn_drain, clkn_join), (clkn_column + flush, clkn_join))
    metal((clkn_pad, clkn_level), pair.phases["CLKN"])

    # --------------------------------------------------------------------------
    # Pins on track crossings
    # --------------------------------------------------------------------------

    # D on the nearest Metal2 track to its gate, widened along its track to the least Metal1 area
    d_track = round((d_column - t.m2_offset) / t.site_width)
    d_landing = t.landing(t.m2_track(d_track), d_level)
    left = min(d_landing[0], d_column - flush - contact - end)
    right = max(d_landing[2], d_column - flush + contact + end)
    right = max(right, left + cell.least_length(d_landing[3] - d_landing[1]))
    cell.pin("D", [(left, d_landing[1], right, d_landing[3])])

    # CLK over its landing and pad, up to the least Metal1 area
    top = max(clk_landing[3], clk_landing[1] + cell.least_length(clk_landing[2] - clk_landing[0]))
    cell.pin("CLK", [(clk_landing[0], clk_landing[1], clk_landing[2], top)])

    landing = t.landing(t.m2_track(Q_TRACK), t.m1_tracks[2])
    q_drain = nmos_output[0][0]
    cell.pin("Q", [(q_drain - half, nmos_output[0][1], q_drain + half, pmos_output[0][2]), landing])
    return cell.finish()
