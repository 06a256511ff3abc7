"""One row of MOS fingers (SG13_dev, ng = 1 each) on shared diffusion, routed to buses."""
from dataclasses import dataclass, field

from kascal import kit, route

BUS_W = 0.30            # Metal2 bus width (M2.a 0.20; wide enough for a Via1 with M2.c1 endcap)
BUS_SPACE = 0.30        # Metal2 bus to bus (M2.b 0.21, M2.e 0.24)
STUB_W = 0.26           # Metal1 stub width: Cont 0.16 + 2 x M1.c1 (0.05)
PAD_CONT_Y = (-0.40, -0.24)   # gate Cont below the Activ; its space to Activ 0.24 >= Cnt.e (0.14)
BUS_GAP = 0.45          # first bus to the row's nearest Metal1 (pads below, Activ above)
END_UM = 0.60           # buses run this far past the outer contact columns


@dataclass
class Row:
    """What a drawn row offers to the cell that holds it (um, in the cell's frame)."""
    x_left: float
    x_right: float
    y_bottom: float     # lowest Metal2 bus edge
    y_top: float        # highest Metal2 bus edge
    activ_top: float
    gate_buses: dict = field(default_factory=dict)    # net -> (y1, y2)
    diff_buses: dict = field(default_factory=dict)    # net -> (y1, y2)


def _pcell_geometry(layout, device, w_um, l_um):
    """The ng = 1 PCell, its finger pitch, poly x-range and contact-column x-range (um)."""
    cell = layout.create_cell(device, "SG13_dev", {"w": "%gu" % w_um, "l": "%gu" % l_um, "ng": "1"})
    if cell is None:
        raise kit.KitError("the SG13_dev %s PCell did not build" % device)
    dbu = layout.dbu
    poly = [s.bbox() for s in cell.shapes(kit.layer(layout, "GatPoly")).each() if not s.is_text()]
    m1 = sorted((s.bbox() for s in cell.shapes(kit.layer(layout, "Metal1")).each() if not s.is_text()),
                key=lambda b: b.left)
    if not poly or len(m1) < 2:
        raise kit.KitError("the %s PCell has no poly finger or no two contact columns" % device)
    col_l = (m1[0].left * dbu, m1[0].right * dbu)
    pitch = round((m1[-1].left - m1[0].left) * dbu, 3)
    p = poly[0]
    return cell, pitch, (p.left * dbu, p.right * dbu), col_l


def draw_row(cell, device, w_um, l_um, gates, diffusions, x0=0.0, y0=0.0, gate_order=None, diff_order=None):
    """Draw the row into `cell` with its lower-left Activ corner at (x0, y0); return a Row.

    The pair, the mirror and the transmission gate are all rows. Neighbouring fingers share a
    contact column, so a row is one strip of Activ. Every finger is routed the same way, so that
    matched devices see the same wiring.

    device: "nmos" or "pmos"; w_um, l_um: one finger; gates: gate net of each finger;
    diffusions: net of each contact column (len(gates) + 1); *_order: bus order from the row
    outwards (default: first appearance).
    """
    import klayout.db as db

    if device not in ("nmos", "pmos"):
        raise ValueError("device must be nmos or pmos, not %r" % device)
    if len(diffusions) != len(gates) + 1:
        raise ValueError("%d fingers need %d diffusion nets, not %d" % (len(gates), len(gates) + 1, len(diffusions)))
    if w_um < 0.3:
        raise ValueError("finger of %.2f um: under 0.30 um the PCell draws a dog-bone contact" % w_um)
    layout = cell.layout()
    unit, pitch, (px1, px2), (cx1, cx2) = _pcell_geometry(layout, device, w_um, l_um)
    gate_order = list(gate_order or dict.fromkeys(gates))
    diff_order = list(diff_order or dict.fromkeys(diffusions))
    if set(gate_order) != set(gates) or set(diff_order) != set(diffusions):
        raise ValueError("bus order must name each net of the row once")

    for i in range(len(gates)):
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(kit.um(x0 + i * pitch), kit.um(y0))))

    def col_x(j):                 # centre of contact column j
        return x0 + j * pitch + (cx1 + cx2) / 2

    def gate_x(i):
        return x0 + i * pitch + (px1 + px2) / 2

    x_left = col_x(0) - END_UM
    x_right = col_x(len(gates)) + END_UM
    row = Row(x_left, x_right, 0.0, 0.0, y0 + w_um)

    # Gate buses below the row. Buses span the whole row, so every finger's Via1 sees the same bus.
    y = y0 + PAD_CONT_Y[0] - 0.05 - BUS_GAP
    for net in gate_order:
        row.gate_buses[net] = (y - BUS_W, y)
        route.rect(cell, "Metal2", x_left, y - BUS_W, x_right, y)
        y -= BUS_W + BUS_SPACE
    row.y_bottom = y + BUS_SPACE
    # Diffusion buses above the row.
    y = y0 + w_um + BUS_GAP
    for net in diff_order:
        row.diff_buses[net] = (y, y + BUS_W)
        route.rect(cell, "Metal2", x_left, y, x_right, y + BUS_W)
        y += BUS_W + BUS_SPACE
    row.y_top = y - BUS_SPACE

    # Gates: poly down to a contact pad below the Activ, Metal1 stub down to the net's bus.
    pad_half = max(l_um, 0.30) / 2          # poly pad: Cont + 2 x Cnt.d (0.07)
    for i, net in enumerate(gates):
        gx = gate_x(i)
        c1, c2 = y0 + PAD_CONT_Y[0], y0 + PAD_CONT_Y[1]
        route.rect(cell, "GatPoly", gx - l_um / 2, c1 - 0.07, gx + l_um / 2, y0 - 0.10)
        route.rect(cell, "GatPoly", gx - pad_half, c1 - 0.07, gx + pad_half, c2 + 0.07)
        route.rect(cell, "Cont", gx - 0.08, c1, gx + 0.08, c2)
        b1, b2 = row.gate_buses[net]
        route.rect(cell, "Metal1", gx - STUB_W / 2, b1, gx + STUB_W / 2, c2 + 0.05)
        route.via(cell, "Via1", gx, (b1 + b2) / 2, kit.RULES["V1.a"])
    # Contact columns: Metal1 up to the net's bus.
    for j, net in enumerate(diffusions):
        cx = col_x(j)
        b1, b2 = row.diff_buses[net]
        route.rect(cell, "Metal1", cx - STUB_W / 2, y0 + w_um - 0.10, cx + STUB_W / 2, b2)
        route.via(cell, "Via1", cx, (b1 + b2) / 2, kit.RULES["V1.a"])

    # Nets with a bus on both sides (a diode, a tied dummy): a Metal3 strap at the right end.
    xs = x_right - 0.20
    for net in gate_order:
        if net in row.diff_buses:
            gy = sum(row.gate_buses[net]) / 2
            dy = sum(row.diff_buses[net]) / 2
            route.rect(cell, "Metal3", xs - 0.15, gy - 0.15, xs + 0.15, dy + 0.15)
            route.via(cell, "Via2", xs, gy, kit.RULES["V2.a"])
            route.via(cell, "Via2", xs, dy, kit.RULES["V2.a"])
            xs -= 0.80
    return row


def bus_pins(cell, row, names=None, x_pin=None):
    """Metal2 pin and label of each bus net at the row's left end (names: net -> port name)."""
    names = names or {}
    done = set()
    for buses in (row.gate_buses, row.diff_buses):
        for net, (y1, y2) in buses.items():
            if net in done:
                continue
            done.add(net)
            x1 = row.x_left if x_pin is None else x_pin
            route.pin(cell, "Metal2", names.get(net, net), x1, y1, x1 + BUS_W, y2)


def symmetric_units(counts):
    """A palindrome of unit labels 0..n-1 with each label `counts[k]` times: every device's
    centroid is the row's centre. At most one count may be odd (it takes the middle)."""
    odd = [k for k, c in enumerate(counts) if c % 2]
    if len(odd) > 1 or any(c < 0 for c in counts) or sum(counts) == 0:
        raise ValueError("counts %r: at most one odd count, none negative, not all zero" % (counts,))
    half = [c // 2 for c in counts]
    left = []
    remaining = list(half)
    # interleave: take from each device in turn, so that the devices are interdigitated
    while any(remaining):
        for k in range(len(remaining)):
            if remaining[k]:
                left.append(k)
                remaining[k] -= 1
    middle = odd[:1] if odd else []
    return left + middle + left[::-1]


def device_fingers(devices, source, dummy_gate=None):
    """Gate and diffusion nets of a row of devices that share one source net.

    devices: (drain, gate, m) of each device, m fingers of it side by side. A device with an
    even m runs S D S .. S; every contact column between two devices is then the source. A
    drain column holds two fingers of one device, so an odd m ends on a drain: at most one
    device may have it, and it goes first, its lone drain column at the row's left end.
    dummy_gate: a dummy finger, gate on that net, at each end that is a source column, both its
    sides on the source: with the source and dummy_gate on one rail the dummy lies wholly on
    it, and LVS drops it. A drain end gets none (a dummy there would be a device on the drain).
    """
    odd = [d for d in devices if d[2] % 2]
    if len(odd) > 1:
        raise ValueError("%d devices with an odd finger count in one row; one at most" % len(odd))
    if any(m < 1 for _, _, m in devices):
        raise ValueError("every device needs at least one finger: %r" % (devices,))
    ordered = odd + [d for d in devices if not d[2] % 2]
    gates, diffs = [], []
    for k, (drain, gate, m) in enumerate(ordered):
        if k == 0 and m % 2:
            cols = [drain if j % 2 == 0 else source for j in range(m + 1)]
        else:
            cols = [source if j % 2 == 0 else drain for j in range(m + 1)]
        gates += [gate] * m
        diffs += cols if not diffs else cols[1:]
    if dummy_gate is not None:
        if diffs[0] == source:
            gates, diffs = [dummy_gate] + gates, [source] + diffs
        if diffs[-1] == source:
            gates, diffs = gates + [dummy_gate], diffs + [source]
    return gates, diffs


def shifted(row, dx, dy):
    """The same Row seen from a cell that places the row's cell at (dx, dy)."""
    def move(buses):
        return {net: (y1 + dy, y2 + dy) for net, (y1, y2) in buses.items()}

    return Row(row.x_left + dx, row.x_right + dx, row.y_bottom + dy, row.y_top + dy, row.activ_top + dy,
               move(row.gate_buses), move(row.diff_buses))
