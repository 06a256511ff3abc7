"""Interdigitated differential pairs of sg13_lv_nmos or sg13_lv_pmos, end dummies, guard ring."""
from kascal.primitives import mos_row
from kascal.primitives.guard_ring import ring_row

RING_CLEAR = 0.60       # from the row's buses and pads to the ring's opening


def pair_fingers(units_per_side):
    """Gate nets of the fingers and diffusion nets of the contact columns, dummies included.

    Each device is built of units of two fingers that share their drain (S D S), in a palindrome
    (ABBA for two units a side), so both devices have their centroid at the row's centre. One
    dummy finger at each end, both sides on s and gate off, gives the outer fingers the same
    neighbours as the inner ones.
    """
    order = mos_row.symmetric_units([units_per_side, units_per_side])
    gates, diffs = ["off"], ["s", "s"]
    for k in order:
        side = "ab"[k]
        gates += ["g" + side, "g" + side]
        diffs += ["d" + side, "s"]
    gates.append("off")
    diffs.append("s")
    return gates, diffs


def draw_pair(cell, device, w_finger_um, l_um, units_per_side, ring=True):
    """Draw the pair into `cell` (no pins); return its mos_row.Row. ring=False leaves the ring
    to the block that holds the pair (a block's own ring around several rows)."""
    if units_per_side < 1:
        raise ValueError("a pair needs at least one unit a side, not %r" % units_per_side)
    rail = "VSS" if device == "nmos" else "VDD"
    gates, diffs = pair_fingers(units_per_side)
    gates = [rail if g == "off" else g for g in gates]
    row = mos_row.draw_row(cell, device, w_finger_um, l_um, gates, diffs,
                           gate_order=["ga", "gb", rail], diff_order=["s", "da", "db"])
    if ring:
        ring_row(cell, row, device, rail, RING_CLEAR)
    return row


def mos_pair(layout, name, device, w_finger_um, l_um, units_per_side):
    """Draw the pair into a new cell of `layout` and return it. Each side is
    2 x units_per_side fingers of w_finger_um, so W = 2 * units_per_side * w_finger_um.
    Ports: da, db, ga, gb, s and the ring's net (VSS for nmos, VDD for pmos), also the body."""
    cell = layout.create_cell(name)
    row = draw_pair(cell, device, w_finger_um, l_um, units_per_side)
    mos_row.bus_pins(cell, row)
    return cell
