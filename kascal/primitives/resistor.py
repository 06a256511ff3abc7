"""rppd: the kit's SG13_dev rppd PCell (unsalicided p+ poly, 260 ohm/sq), heads on Metal2 pads."""
import klayout.db as db

from kascal import kit, route

PAD = (0.50, 0.40)      # Metal2 pad over each head's Via1 (Via1 0.19 with M2 endcap 0.05 all round)


def rppd(cell, x0, y0, w_um, l_um, bends=0, horizontal=False):
    """Draw a straight rppd with its body's lower-left corner at (x0, y0). The body sits on the
    substrate (the model's bulk node): a block places it inside its ptap ring.

    Returns {"a": box, "b": box, "outline": box}: the Metal2 pads of head a (below the body) and
    head b (above it) and the PCell's outline, each (x1, y1, x2, y2) in um in the cell's frame.
    horizontal=True turns the body to run along x: head a left of it, head b right of it.
    """
    if bends:
        raise ValueError("rppd with %r bends: only straight resistors are drawn (signoff help drawn: a bent "
                         "resistor reads up to w more per bend)" % bends)
    if w_um < 0.5 or l_um < 0.5:
        raise ValueError("rppd of %.2f x %.2f um is under the PCell's 0.5 um minimum" % (w_um, l_um))
    layout = cell.layout()
    kit.load_pcells()
    # The PCell draws the body, its contacts, SalBlock and EXTBlock (the layer the trap of
    # `signoff help drawn` names for Magic-written rppd; KLayout's PCell has it).
    unit = layout.create_cell("rppd", "SG13_dev", {"w": "%gu" % w_um, "l": "%gu" % l_um, "b": "0"})
    if unit is None:
        raise kit.KitError("the SG13_dev rppd PCell did not build")
    # horizontal: turned clockwise, the PCell's body (0..w, 0..l) lies on (0..l, -w..0), lifted by w
    turn = db.Trans(db.Trans.R270, kit.um(x0), kit.um(y0 + w_um)) if horizontal else db.Trans(kit.um(x0), kit.um(y0))
    cell.insert(db.CellInstArray(unit.cell_index(), turn))
    dbu = layout.dbu
    heads = sorted((s.bbox().transformed(turn) for s in unit.shapes(kit.layer(layout, "Metal1")).each()
                    if not s.is_text()), key=lambda b: b.left if horizontal else b.bottom)
    if len(heads) != 2:
        raise kit.KitError("the rppd PCell has %d Metal1 heads, not 2" % len(heads))
    pads = []
    for head in heads:
        cx = head.center().x * dbu
        cy = head.center().y * dbu
        route.via(cell, "Via1", cx, cy, kit.RULES["V1.a"])
        pad = (cx - PAD[0] / 2, cy - PAD[1] / 2, cx + PAD[0] / 2, cy + PAD[1] / 2)
        route.rect(cell, "Metal2", *pad)
        pads.append(pad)
    b = unit.bbox().transformed(turn)
    outline = (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)
    return {"a": pads[0], "b": pads[1], "outline": outline}
