"""Guard rings: a closed loop of tap diffusion with contacts and Metal1 all round."""
from kascal import kit, route

RING_W = 0.60           # Activ and Metal1 ring width: one Cont row, 0.22 um of Activ each side
CONT = 0.16             # Cnt.a
CONT_SPACE = 0.22       # a little over Cnt.b (0.18), on the 5 nm grid of the pitch
PSD_OVER = 0.03         # pSD.c1: pSD enclosure of P+Activ in PWell
NWELL_OVER = 0.24       # NW.e: NWell enclosure of an NWell tie


def ring_sides(x1, y1, x2, y2, width):
    """The four rectangles of a ring of `width` around the opening (x1, y1, x2, y2)."""
    return [
        (x1 - width, y1 - width, x2 + width, y1),      # bottom, with the corners
        (x1 - width, y2, x2 + width, y2 + width),      # top, with the corners
        (x1 - width, y1, x1, y2),                      # left
        (x2, y1, x2 + width, y2),                      # right
    ]


def guard_ring(cell, kind, x1, y1, x2, y2, width=RING_W):
    """Draw the ring around the opening (x1, y1, x2, y2), any box in um; return its outer box.

    ptap (substrate ring): Activ in pSD, outside any NWell, tied to the substrate net (VSS). ntap
    (n-well ring): Activ in NWell without pSD, tied to the well net (VDD); the NWell covers the ring
    and everything inside it, so the PMOS devices' wells merge into it.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError("guard ring kind is ptap or ntap, not %r" % kind)
    if width < RING_W:
        raise ValueError("ring of %.2f um: one contact row needs %.2f um" % (width, RING_W))
    if not (x2 > x1 and y2 > y1):
        raise ValueError("empty opening (%.2f, %.2f, %.2f, %.2f)" % (x1, y1, x2, y2))
    for side in ring_sides(x1, y1, x2, y2, width):
        route.rect(cell, "Activ", *side)
        route.rect(cell, "Metal1", *side)
    if kind == "ptap":
        for side in ring_sides(x1 + PSD_OVER, y1 + PSD_OVER, x2 - PSD_OVER, y2 - PSD_OVER, width + 2 * PSD_OVER):
            route.rect(cell, "pSD", *side)
    else:
        e = width + NWELL_OVER
        route.rect(cell, "NWell", x1 - e, y1 - e, x2 + e, y2 + e)
    # One row of contacts along the centre line of each side.
    h = width / 2
    cx1, cy1, cx2, cy2 = x1 - h, y1 - h, x2 + h, y2 + h       # centre line
    for (ax, ay, bx, by) in ((cx1, cy1, cx2, cy1), (cx1, cy2, cx2, cy2)):
        route.via_array(cell, "Cont", ax - CONT / 2, ay - CONT / 2, bx + CONT / 2, by + CONT / 2, CONT, CONT_SPACE)
    for (ax, ay, bx, by) in ((cx1, cy1, cx1, cy2), (cx2, cy1, cx2, cy2)):
        # the sides, between the corner contacts of the rows above
        route.via_array(cell, "Cont", ax - CONT / 2, ay + CONT / 2 + CONT_SPACE, bx + CONT / 2,
                        by - CONT / 2 - CONT_SPACE, CONT, CONT_SPACE)
    return (x1 - width, y1 - width, x2 + width, y2 + width)


def tie_left(cell, bus, x_bus_left, x_opening_left, width=RING_W):
    """Run a Metal2 bus (y1, y2) left onto the ring's left side and tie it down with a Via1."""
    y1, y2 = bus
    xr = x_opening_left - width / 2
    route.rect(cell, "Metal2", xr - 0.15, y1, x_bus_left, y2)
    route.via(cell, "Via1", xr, (y1 + y2) / 2, kit.RULES["V1.a"])


def tie_right(cell, bus, x_bus_right, x_opening_right, width=RING_W):
    """Run a Metal2 bus (y1, y2) right onto the ring's right side and tie it down with a Via1."""
    y1, y2 = bus
    xr = x_opening_right + width / 2
    route.rect(cell, "Metal2", x_bus_right, y1, xr + 0.15, y2)
    route.via(cell, "Via1", xr, (y1 + y2) / 2, kit.RULES["V1.a"])


def ring_row(cell, row, device, rail, clear=0.60):
    """Ring a drawn mos_row.Row `clear` um outside its buses and pads (ptap for nmos, ntap for
    pmos) and tie the rail's gate bus (the dummies' gates) to it; return the opening."""
    kind = "ptap" if device == "nmos" else "ntap"
    x1, y1 = row.x_left - clear, row.y_bottom - clear
    x2, y2 = row.x_right + clear, row.y_top + clear
    guard_ring(cell, kind, x1, y1, x2, y2)
    tie_left(cell, row.gate_buses[rail], row.x_left, x1)
    return (x1, y1, x2, y2)
