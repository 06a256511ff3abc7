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


def via_stack(cell, x, y, bottom, top, columns=2, rows=2):
    """The kit's via_stack PCell centred on (x, y), from metal `bottom` up to metal `top`."""
    layout = cell.layout()
    kit.load_pcells()
    stack = layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top,
                                                        "vn_columns": columns, "vn_rows": rows})
    if stack is None:
        raise kit.KitError("the SG13_dev via_stack PCell did not build (%s to %s)" % (bottom, top))
    cell.insert(db.CellInstArray(stack.cell_index(), db.Trans(kit.um(x), kit.um(y))))


class Channel:
    """A routing channel of vertical Metal3 tracks, one a net, at a fixed pitch from x0.

    Horizontal Metal2 (a row's bus run on to its track) lands on a track with one Via2; Metal2
    under another net's track is no contact, so taps may cross tracks freely. Each track is drawn
    by finish() from its lowest to its highest tap.
    """

    WIDTH = 0.30        # Metal3 track: Via2 (0.19) with 0.055 um each side
    PITCH = 0.80        # track to track: 0.5 um of space (M3.b 0.21)

    def __init__(self, cell, x0, nets):
        if len(set(nets)) != len(nets):
            raise ValueError("a net has two tracks: %r" % (nets,))
        self.cell = cell
        self.xs = {net: _snap(x0 + k * self.PITCH) for k, net in enumerate(nets)}
        self.spans = {}
        self.right = x0 + (len(nets) - 1) * self.PITCH + self.WIDTH / 2

    def x(self, net):
        return self.xs[net]

    def _reach(self, net, y):
        lo, hi = self.spans.get(net, (y, y))
        self.spans[net] = (min(lo, y), max(hi, y))

    def tap(self, net, x_from, y1, y2):
        """Metal2 of height y1..y2 from x_from to the net's track, and a Via2 on it."""
        x = self.x(net)
        yc = _snap((y1 + y2) / 2)
        ends = (x_from, x + self.WIDTH / 2) if x_from <= x else (x - self.WIDTH / 2, x_from)
        rect(self.cell, "Metal2", ends[0], y1, ends[1], y2)
        via(self.cell, "Via2", x, yc, kit.RULES["V2.a"])
        self._reach(net, yc)

    def reach(self, net, y):
        """Make the net's track run to y (a port pin, a via stack)."""
        self._reach(net, y)

    def pin(self, net):
        """A port: pin and label of the net on its track, at the track's lowest tap."""
        lo, x = self.spans[net][0], self.x(net)
        pin(self.cell, "Metal3", net, x - self.WIDTH / 2, lo - 0.15, x + self.WIDTH / 2, lo + 0.15)

    def finish(self):
        h = 0.15            # past the outermost Via2: its 0.095 half-width plus M3 endcap
        least = 0.50        # M3.d: 0.144 um2 of Metal3 at least, 0.48 um of a 0.30 um track
        for net, (lo, hi) in self.spans.items():
            x = self.xs[net]
            if hi - lo + 2 * h < least:
                lo, hi = (lo + hi) / 2 - least / 2 + h, (lo + hi) / 2 + least / 2 - h
            rect(self.cell, "Metal3", x - self.WIDTH / 2, _snap(lo - h), x + self.WIDTH / 2, _snap(hi + h))
