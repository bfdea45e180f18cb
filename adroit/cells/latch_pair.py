# ------------------------------------------------------------------------------
# latch_pair.py    master-slave latch pair of the flip-flops
# ------------------------------------------------------------------------------

from collections import namedtuple
from math import isqrt

from adroit.tech.template import up

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Two Activ chains at the outer band edges, each an N and a P stack on shared gate columns
#   slave    SB [S] VSS [SB] A4 [O|C] S [C|O] A3 [M] VSS [M] MB
#   master   VSS [MB] A2 [C|O] M [O|C] A1 [DN] VSS
# O opens the master and C opens the slave, and the split gates name their N
# gate first. The slave is ad_dlhq_1's latch, followed by the master's storage
# inverter, whose gate joins the slave's M gate in GatPoly across their VSS.
# Both clocks enter the master at its DN side and cross it to the slave, C
# down the M drain in Metal1 and O through the master's jog in GatPoly. They
# leave it with C under O and M under and over them both, and run straight on
# to the slave's pass gate. MB reaches its gate in GatPoly from pads in the
# gap between the chains, where no Activ limits a pad, so that M and the
# clocks pass between the two MB drains.

SLAVE_LENGTHS  = "-,-,0.35u,0.48u,0.35u,-,-"    # A4 and S part the split gates, A3 holds their pads
MASTER_LENGTHS = "-,0.35u,0.38u,0.35u,-"       # pads sit on the far sides of the split gates

N_LATCH, P_LATCH = 300, 420

# The pair's ends and the GatPoly where its caller joins it
Ports = namedtuple("Ports", "right tail data phases slave")


def entry_range(cell):
    """The lowest and the highest level at which a clock may enter the pair, DN a pitch outside."""
    t = cell.template
    wire, _, space, *_, clear = cell.sizes()
    lowest = t.nmos_bottom + N_LATCH + clear
    highest = t.pmos_top - P_LATCH - clear
    return lowest + wire + space, highest - wire - space


def latch_pair(cell, left, open_master, open_slave, low, high):
    """Draw the latch pair with its first Activ at x = left and return its Ports.

    open_master and open_slave name the clock nets that open the master and the
    slave; they enter the master from the right, open_master at y = low and
    open_slave at y = high. right is the end of the master's Activ and tail the
    left edge of its last diffusion, a contacted VSS that a chain of the caller
    may share. data holds the DN pads below and above the clocks, phases each
    clock's pad by its name, and slave the x of S's gate column, which the
    caller joins in GatPoly between its output devices."""
    t = cell.template
    r = t.rules.nm
    grid = t.rules.grid_nm
    wire, half, space, end, contact, pad, gate, flush, clear = cell.sizes()
    pitch = wire + space

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    # slave and the master's storage inverter
    slave_gates, nmos_slave = cell.stack(
        left, t.nmos_bottom, f"{N_LATCH}n", ng=6, contacts="11-1-11", anchor="bottom",
        lengths=SLAVE_LENGTHS, ends="hhhhhhh")
    _, pmos_slave = cell.stack(
        left, t.pmos_top - P_LATCH, f"{P_LATCH}n", ng=6, contacts="11-1-11", anchor="top",
        lengths=SLAVE_LENGTHS, ends="hhhhhhh")
    s_column, sb_column, slave_hold, slave_pass, m_column, inverter_column = slave_gates
    sb_drain, slave_supply, s_drain, pair_supply, mb_drain = (column[0] for column in nmos_slave)
    slave_end = mb_drain + contact + r("Cnt.c")

    # MB pads in the gap, their contacts Cnt.e clear of both chains
    gap = max(t.poly_pad + 2 * r("Gat.d"), t.contact + 2 * r("Cnt.e"))
    gap_pad = slave_end + gap // 2

    # master, its first VSS contact with vertical endcaps to keep M1.b to the MB pads
    master_left = slave_end + gap
    master_gates, nmos_master = cell.stack(
        master_left, t.nmos_bottom, f"{N_LATCH}n", ng=4, contacts="1-1-1", anchor="bottom",
        lengths=MASTER_LENGTHS, ends="vhhhh")
    _, pmos_master = cell.stack(
        master_left, t.pmos_top - P_LATCH, f"{P_LATCH}n", ng=4, contacts="1-1-1", anchor="top",
        lengths=MASTER_LENGTHS, ends="vhhhh")
    mb_column, master_hold, master_pass, dn_column = master_gates
    master_supply, m_drain, data_supply = (column[0] for column in nmos_master)
    master_end = data_supply + contact + r("Cnt.c")

    # Activ edges and gate ends
    latch_nmos_top = t.nmos_bottom + N_LATCH
    latch_pmos_bottom = t.pmos_top - P_LATCH
    latch_low = latch_nmos_top + r("Gat.c")
    latch_high = latch_pmos_bottom - r("Gat.c")
    lowest = latch_nmos_top + clear
    highest = latch_pmos_bottom - clear

    # --------------------------------------------------------------------------
    # Levels
    # --------------------------------------------------------------------------

    # S low and high, and M and DN outside the clocks, as far out as a pad may stand
    s_low = max(lowest, nmos_slave[0][2] + space + contact + end)
    s_high = highest
    m_high = highest
    dn_low, dn_high = lowest, highest

    # SB lanes, whose pads keep Gat.b to the S pads across the VSS diffusion
    across = (sb_column - flush - pad) - (s_column + flush + pad)
    apart = max(pitch, t.poly_pad + up(isqrt(max(0, r("Gat.b") ** 2 - across ** 2)) + 1, grid))
    sb_low = s_low + apart
    sb_high = s_high - apart

    # MB pads with vertical endcaps, M1.b clear of the rails
    mb_low = t.rail_width // 2 + space + contact + end
    mb_high = t.height - mb_low
    mb_bar_low = latch_nmos_top + r("Gat.d")
    mb_bar_high = latch_pmos_bottom - r("Gat.d")

    # M under the clocks, clear of the low MB pad
    m_low = max(lowest, mb_low + contact + end + space + half)

    # Split gates part one clock's pads by two half pads, Gat.b, a jog and Gat.b. C leaves
    # the master that far under its high entry, and O enters the slave that far over the
    # slave's hold pad, which stands a pitch over S low.
    split = t.poly_pad + 2 * r("Gat.b") + t.gate_length
    c_level = high - split
    slave_split = s_low + half + space + contact
    o_level = slave_split + split
    master_jog = c_level + pad + r("Gat.b")
    slave_jog = slave_split + pad + r("Gat.b")
    upper_part = master_jog + t.gate_length + r("Gat.b")

    checks = [
        (dn_low + pitch <= low,                            "DN under the low entry"),
        (high + pitch <= m_high,                           "M over the high entry"),
        (low + pad <= master_jog + t.gate_length,          "the low entry's pad under the master's jog"),
        (c_level >= m_low + half + space + contact + end,  "C over M"),
        (o_level >= c_level + t.poly_pad + r("Gat.b"),     "O over C on the master's hold gate"),
        (o_level + contact + end + space + half <= m_high, "O under M"),
    ]
    for met, what in checks:
        if not met:
            raise ValueError(f"latch pair entries at {low} and {high} nm leave no room for {what}")

    # --------------------------------------------------------------------------
    # GatPoly
    # --------------------------------------------------------------------------

    def poly(x, low_end, high_end):
        cell.poly(x - gate, low_end, x + gate, high_end)

    # full columns
    for x in (s_column, sb_column, m_column, inverter_column, mb_column, dn_column):
        poly(x, latch_low, latch_high)

    # slave split columns, C crossing between them
    poly(slave_hold, latch_low, slave_split + pad)
    poly(slave_hold, slave_jog, latch_high)
    poly(slave_pass, latch_low, slave_jog + t.gate_length)
    poly(slave_pass, slave_jog + t.gate_length + r("Gat.b"), latch_high)
    cell.poly(slave_hold - gate, slave_jog, slave_pass + gate, slave_jog + t.gate_length)

    # master split columns, O crossing between them
    poly(master_hold, latch_low, c_level + pad)
    poly(master_hold, master_jog, latch_high)
    poly(master_pass, latch_low, master_jog + t.gate_length)
    poly(master_pass, upper_part, latch_high)
    cell.poly(master_hold - gate, master_jog, master_pass + gate, master_jog + t.gate_length)

    # M from the storage inverter to the slave's gate, between the clocks
    bar = (c_level + o_level) // 2 - gate
    cell.poly(m_column, bar, inverter_column, bar + t.gate_length)

    # MB from the gap pads to its gate, Gat.d clear of the master's VSS diffusion. Each pad
    # widens down to its bar, which leaves no notch under Gat.b between them.
    cell.poly(gap_pad - pad, mb_low, gap_pad + pad, mb_bar_low + t.gate_length)
    cell.poly(gap_pad, mb_bar_low, mb_column, mb_bar_low + t.gate_length)
    cell.poly(gap_pad - pad, mb_bar_high - t.gate_length, gap_pad + pad, mb_high)
    cell.poly(gap_pad, mb_bar_high - t.gate_length, mb_column, mb_bar_high)

    # pads of the slave
    cell.poly_contact(s_column + flush, s_low, ends="vertical")
    cell.poly_contact(s_column + flush, s_high, ends="vertical")
    cell.poly_contact(sb_column - flush, sb_low)
    cell.poly_contact(sb_column - flush, sb_high)
    cell.poly_contact(slave_hold + flush, slave_split)
    cell.poly_contact(slave_pass + flush, c_level, ends="vertical")
    cell.poly_contact(slave_pass + flush, o_level, ends="vertical")

    # pads of the master and its storage inverter
    cell.poly_contact(inverter_column + flush, m_low, ends="vertical")
    cell.poly_contact(inverter_column + flush, m_high, ends="vertical")
    cell.poly_contact(gap_pad, mb_low, ends="vertical")
    cell.poly_contact(gap_pad, mb_high, ends="vertical")
    cell.poly_contact(master_hold - flush, c_level, ends="vertical")
    cell.poly_contact(master_hold - flush, o_level, ends="vertical")
    cell.poly_contact(master_pass + flush, low, ends="vertical")
    cell.poly_contact(master_pass + flush, high, ends="vertical")
    cell.poly_contact(dn_column + flush, dn_low)
    cell.poly_contact(dn_column + flush, dn_high)

    # --------------------------------------------------------------------------
    # Metal1
    # --------------------------------------------------------------------------

    def metal(*points):
        cell.path("Metal1", wire, list(points))

    # supplies
    for x, nmos, pmos in [(slave_supply, nmos_slave[1], pmos_slave[1]),
                          (pair_supply, nmos_slave[3], pmos_slave[3]),
                          (master_supply, nmos_master[0], pmos_master[0]),
                          (data_supply, nmos_master[2], pmos_master[2])]:
        cell.metal(x - half, 0, x + half, nmos[2])
        cell.metal(x - half, pmos[1], x + half, t.height)

    # SB from its drains to the SB column, below and above S
    metal((sb_drain, nmos_slave[0][1] + half), (sb_drain, sb_low), (sb_column - flush, sb_low))
    metal((sb_drain, pmos_slave[0][2] - half), (sb_drain, sb_high), (sb_column - flush, sb_high))

    # S from the split drains to the SB inverter, the high side past the VDD contact
    descent = slave_supply + contact + end + space + half
    s_top = pmos_slave[2][2] - half
    metal((s_drain, nmos_slave[2][1] + half), (s_drain, s_low), (s_column + flush, s_low))
    metal((s_drain, s_top), (descent, s_top), (descent, s_high), (s_column + flush, s_high))

    # MB from its drains to the gap pads along the contacts
    n_contact = (nmos_slave[4][1] + nmos_slave[4][2]) // 2
    p_contact = (pmos_slave[4][1] + pmos_slave[4][2]) // 2
    metal((mb_drain, n_contact), (gap_pad, n_contact), (gap_pad, mb_low))
    metal((mb_drain, p_contact), (gap_pad, p_contact), (gap_pad, mb_high))

    # M from the master's drains to its storage inverter, under and over the clocks
    metal((m_drain, nmos_master[1][1] + half), (m_drain, m_low), (inverter_column + flush, m_low))
    metal((m_drain, pmos_master[1][2] - half), (m_drain, m_high), (inverter_column + flush, m_high))

    # C from its high entry down the M drain, past the master's hold gate to the slave's pass gate
    metal((master_pass + flush, high), (m_drain, high), (m_drain, c_level), (slave_pass + flush, c_level))

    # O from the master's hold gate to the slave's pass gate, and down its S drain to the hold gate
    metal((master_hold - flush, o_level), (s_drain, o_level), (s_drain, slave_split),
          (slave_hold + flush, slave_split))

    data = [(dn_column + flush, dn_low), (dn_column + flush, dn_high)]
    phases = {open_master: (master_pass + flush, low), open_slave: (master_pass + flush, high)}
    return Ports(master_end, dn_column + gate, data, phases, s_column)
