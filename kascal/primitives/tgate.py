"""Transmission-gate switch: an NMOS and a PMOS half between a and b, half-size dummies on b."""
import klayout.db as db

from kascal import kit, route
from kascal.primitives import mos_row
from kascal.primitives.guard_ring import RING_W, guard_ring

RING_CLEAR = 0.60       # from a row's buses and pads to its ring's opening
WELL_GAP = 0.80         # ptap ring to the NWell: NW.f (0.24) with room
STRAP_W = 0.30          # Metal3 straps of a and b


def tg_fingers(main_fingers, gate, dummy_gate):
    """Gate nets of the fingers and diffusion nets of the contact columns of one half."""
    if main_fingers < 2 or main_fingers % 2:
        raise ValueError("a half needs an even number of main fingers (b on both ends), not %r" % main_fingers)
    dummies = main_fingers // 2          # half the switch
    gates = [dummy_gate] * dummies + [gate] * main_fingers
    diffs = ["b"] * (dummies + 1) + ["a", "b"] * (main_fingers // 2)
    return gates, diffs


def tgate(layout, name, wn_finger_um, wp_finger_um, l_um, main_fingers):
    """Draw the switch into a new cell of `layout` and return it.

    b faces a summing node. Each half has `main_fingers` (even) fingers between a and b, b on both
    ends, and main_fingers / 2 dummy fingers with both sides on b: half the switch, the dummy
    takes up about the channel charge that the switch's b side throws when it opens. The
    dummies' gates are ports of their own (dn, dp), driven by the opposite phase in the block
    (dn from clkb, dp from clk), so that a bench can also hold them off.
    Ports: a, b, clk, clkb, dn, dp, VDD, VSS.
    """
    top = layout.create_cell(name)
    ncell = layout.create_cell(name + "_nrow")
    pcell = layout.create_cell(name + "_prow")
    g, d = tg_fingers(main_fingers, "clk", "dn")
    nrow = mos_row.draw_row(ncell, "nmos", wn_finger_um, l_um, g, d, gate_order=["clk", "dn"], diff_order=["b", "a"])
    g, d = tg_fingers(main_fingers, "clkb", "dp")
    prow = mos_row.draw_row(pcell, "pmos", wp_finger_um, l_um, g, d, gate_order=["clkb", "dp"], diff_order=["b", "a"])

    top.insert(db.CellInstArray(ncell.cell_index(), db.Trans()))
    xl = min(nrow.x_left, prow.x_left)
    xr = max(nrow.x_right, prow.x_right)
    n_open = (xl - RING_CLEAR, nrow.y_bottom - RING_CLEAR, xr + RING_CLEAR, nrow.y_top + RING_CLEAR)
    guard_ring(top, "ptap", *n_open)
    n_ring_top = n_open[3] + RING_W

    # PMOS row above, mirrored about the x axis (y -> y_p - y), its a and b buses facing down.
    p_open_bottom = n_ring_top + WELL_GAP + 0.24 + RING_W
    y_p = p_open_bottom + RING_CLEAR + prow.y_top
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans(db.Trans.M0, 0, kit.um(y_p))))
    p_open = (xl - RING_CLEAR, p_open_bottom, xr + RING_CLEAR, y_p - prow.y_bottom + RING_CLEAR)
    guard_ring(top, "ntap", *p_open)

    def p_bus(buses, net):                      # a PMOS bus in the top cell's frame
        y1, y2 = buses[net]
        return (y_p - y2, y_p - y1)

    # a and b: both rows' buses run left past the rings to a Metal3 strap each.
    x_strap = n_open[0] - RING_W - 0.60
    for net in ("a", "b"):
        ny = nrow.diff_buses[net]
        py = p_bus(prow.diff_buses, net)
        xs = x_strap - STRAP_W / 2
        route.rect(top, "Metal2", xs - 0.10, ny[0], xl, ny[1])
        route.rect(top, "Metal2", xs - 0.10, py[0], xl, py[1])
        route.rect(top, "Metal3", xs - STRAP_W / 2, ny[0], xs + STRAP_W / 2, py[1])
        for (y1, y2) in (ny, py):
            route.via(top, "Via2", xs, (y1 + y2) / 2, kit.RULES["V2.a"])
        route.pin(top, "Metal3", net, xs - STRAP_W / 2, ny[1] + 0.2, xs + STRAP_W / 2, ny[1] + 0.5)
        x_strap -= 0.80

    for net in ("clk", "dn"):
        y1, y2 = nrow.gate_buses[net]
        route.pin(top, "Metal2", net, xl, y1, xl + mos_row.BUS_W, y2)
    for net in ("clkb", "dp"):
        y1, y2 = p_bus(prow.gate_buses, net)
        route.pin(top, "Metal2", net, xl, y1, xl + mos_row.BUS_W, y2)
    h = RING_W / 2
    route.pin(top, "Metal1", "VSS", n_open[0] - RING_W, n_open[1] - RING_W, n_open[0], n_open[1] - RING_W + 0.6)
    route.pin(top, "Metal1", "VDD", p_open[0] - RING_W, p_open[3], p_open[0], p_open[3] + h)
    return top
