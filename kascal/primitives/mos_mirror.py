"""Interdigitated current mirrors of sg13_lv_nmos or sg13_lv_pmos, ratio 1:N by fingers."""
from kascal.primitives import mos_row
from kascal.primitives.guard_ring import ring_row

RING_CLEAR = 0.60       # from the row's buses and pads to the ring's opening


def mirror_fingers(units_ref, ratio, rail):
    """Gate nets of the fingers and diffusion nets of the contact columns, dummies included.

    Units of two fingers share their drain (S D S): units_ref for the reference and
    ratio x units_ref for the output, in a palindrome, so both centroids sit at the row's centre.
    """
    order = mos_row.symmetric_units([units_ref, ratio * units_ref])
    gates, diffs = [rail], [rail, rail]
    for k in order:
        gates += ["dref", "dref"]
        diffs += [("dref", "dout")[k], rail]
    gates.append(rail)
    diffs.append(rail)
    return gates, diffs


def draw_mirror(cell, device, w_finger_um, l_um, units_ref, ratio, ring=True):
    """Draw the mirror into `cell` (no pins); return its mos_row.Row. ring=False leaves the
    ring to the block that holds the mirror."""
    if units_ref < 1 or ratio < 1:
        raise ValueError("a mirror needs units_ref >= 1 and ratio >= 1, not %r, %r" % (units_ref, ratio))
    rail = "VSS" if device == "nmos" else "VDD"     # source, body, dummies and ring
    gates, diffs = mirror_fingers(units_ref, ratio, rail)
    # dref has a gate bus and a drain bus: mos_row joins them by a Metal3 strap, the diode
    row = mos_row.draw_row(cell, device, w_finger_um, l_um, gates, diffs,
                           gate_order=["dref", rail], diff_order=[rail, "dref", "dout"])
    if ring:
        ring_row(cell, row, device, rail, RING_CLEAR)
    return row


def mos_mirror(layout, name, device, w_finger_um, l_um, units_ref, ratio):
    """Draw the mirror into a new cell of `layout` and return it. Ports: dref, dout and the rail."""
    cell = layout.create_cell(name)
    row = draw_mirror(cell, device, w_finger_um, l_um, units_ref, ratio)
    mos_row.bus_pins(cell, row)
    return cell
