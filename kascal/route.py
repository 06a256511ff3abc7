"""Wires, via arrays and labelled pins, in um on the kit's 5 nm grid."""
import klayout.db as db

from kascal import kit


def box(x1, y1, x2, y2):
    """A box from um corners, in database units."""
    xa, xb = sorted((x1, x2))
    ya, yb = sorted((y1, y2))
    return db.Box(kit.um(xa), kit.um(ya), kit.um(xb), kit.um(yb))


def rect(cell, layer_name, x1, y1, x2, y2):
    """Draw a rectangle of a metal, via or MIM layer."""
    cell.shapes(kit.layer(cell.layout(), layer_name)).insert(box(x1, y1, x2, y2))


def via_array(cell, via_name, x1, y1, x2, y2, size, space):
    """As many vias of one size and space as fit, centred, inside the box; at least one must fit."""
    def count(length):
        return int((length + space + 1e-9) // (size + space))

    nx, ny = count(x2 - x1), count(y2 - y1)
    if nx < 1 or ny < 1:
        raise ValueError("no %s of %.2f um fits in %.3f x %.3f um" % (via_name, size, x2 - x1, y2 - y1))
    span_x = nx * size + (nx - 1) * space
    span_y = ny * size + (ny - 1) * space
    x0 = _snap((x1 + x2 - span_x) / 2)
    y0 = _snap((y1 + y2 - span_y) / 2)
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            rect(cell, via_name, x, y, x + size, y + size)
    return nx * ny


def via(cell, via_name, x, y, size):
    """One square via of `size` um centred on (x, y)."""
    h = size / 2
    rect(cell, via_name, x - h, y - h, x + h, y + h)


def _snap(value):
    return round(value * 200) / 200.0


def pin(cell, metal_name, net, x1, y1, x2, y2):
    """A port: pin shape and text label of the net on one metal, in the top cell."""
    layout = cell.layout()
    b = box(x1, y1, x2, y2)
    cell.shapes(kit.layer(layout, metal_name, kit.PIN)).insert(b)
    cell.shapes(kit.layer(layout, metal_name, kit.TEXT)).insert(db.Text(net, db.Trans(b.center().x, b.center().y)))
