"""Common-centroid arrays of unit cap_cmim (SG13_dev cmim PCell) for switched-capacitor blocks."""
import math

from kascal import kit, route

MIN_UNIT_AREA_UM2 = 144.0   # design review R3: units of >= 144 um2 for sigma(C2/C1) = 0.042 %
GAP_UM = 3.0                # MIM to MIM between neighbours: holds the top-plate exit island
RING_UM = 3.6               # from the outer dummies' MIM edge to the cell edge

# Offsets inside a unit, from its MIM's lower-left corner (um).
STUB_X = (0.65, 1.45)       # Metal4 stub from the bottom plate's Via4 pair to its Metal3 line
LINE_Y0, LINE_STEP, LINE_W = 1.5, 1.5, 0.6   # Metal3 line of capacitor k under each core row
BRIDGE_W = 1.64             # TM1.a
RING_TOP_V = 1.7            # ring capacitor's top-plate track (Metal3), out from the outer MIM edge
RING_BOTTOM_V = 2.9         # its bottom-plate track (Metal2)
TRACK_W = 0.6


class PlacementError(ValueError):
    """A split of units that this generator cannot place point-symmetrically."""


def core_shape(total):
    """Rows and columns of the core: columns even (the top-plate exit takes the centre gap),
    rows <= columns, as square as that allows."""
    shapes = [(total // c, c) for c in range(2, total + 1, 2) if total % c == 0 and total // c <= c]
    if not shapes:
        raise PlacementError("%d units cannot fill a core with an even number of columns" % total)
    return min(shapes, key=lambda rc: rc[1] - rc[0])


def core_placement(counts):
    """Grid [row][col] of capacitor indices, point-symmetric about the core's centre, so that
    every capacitor's centroid is that centre and a linear gradient cancels.

    Units are placed in pairs (r, c) and (R-1-r, C-1-c); half of the core is walked in snake
    order and each pair goes to the capacitor furthest behind its share, so two equal
    capacitors make a checkerboard. Each count must be even and positive.
    """
    if not 2 <= len(counts) <= 3:
        raise PlacementError("a common-centroid array holds two or three capacitors, not %d" % len(counts))
    for n in counts:
        if not isinstance(n, int) or n <= 0:
            raise PlacementError("unit counts must be positive integers: %r" % (counts,))
        if n % 2:
            raise PlacementError(
                "split %r cannot be placed symmetrically: every capacitor needs an even number of units" % (counts,))
    rows, cols = core_shape(sum(counts))
    half = []
    for r in range(rows // 2):
        order = range(cols) if r % 2 == 0 else range(cols - 1, -1, -1)
        half += [(r, c) for c in order]
    if rows % 2:
        r = rows // 2
        order = range(cols // 2) if r % 2 == 0 else range(cols - 1, cols // 2 - 1, -1)
        half += [(r, c) for c in order]
    pairs = [n // 2 for n in counts]
    total_pairs = len(half)
    given = [0] * len(counts)
    grid = [[None] * cols for _ in range(rows)]
    for k, (r, c) in enumerate(half):
        behind = [pairs[i] * (k + 1) / total_pairs - given[i] for i in range(len(counts))]
        cap = max(range(len(counts)), key=lambda i: (behind[i], -i))
        given[cap] += 1
        grid[r][c] = cap
        grid[rows - 1 - r][cols - 1 - c] = cap
    _check_centroids(grid, counts)
    return grid


def _check_centroids(grid, counts):
    rows, cols = len(grid), len(grid[0])
    for cap, n in enumerate(counts):
        cells = [(r, c) for r in range(rows) for c in range(cols) if grid[r][c] == cap]
        if len(cells) != n:
            raise PlacementError("capacitor %d got %d units, not %d" % (cap, len(cells), n))
        cy = sum(r for r, _ in cells) / n
        cx = sum(c for _, c in cells) / n
        if abs(cy - (rows - 1) / 2) > 1e-9 or abs(cx - (cols - 1) / 2) > 1e-9:
            raise PlacementError("capacitor %d is off the common centroid" % cap)


def ring_places(rows, cols, count):
    """Places (i, j) in the dummy ring of a rows x cols core for a capacitor of `count` units that
    is not matched: four pairs of neighbours, one a side, each pair the image of its opposite
    one through the centre. Returns [(side, (i, j), (i, j))]; the bottom pair keeps clear of
    the centre gap, where the top-plate exit runs."""
    if count != 8:
        raise PlacementError("a ring capacitor of %d units: only four pairs (8 units) are drawn" % count)
    if rows < 2 or cols < 4:
        raise PlacementError("a %d x %d core leaves no pair a side clear of the exit" % (rows, cols))
    n_rows, n_cols = rows + 2, cols + 2
    return [("bottom", (0, 1), (0, 2)),
            ("top", (n_rows - 1, n_cols - 2), (n_rows - 1, n_cols - 3)),
            ("left", (2, 0), (1, 0)),
            ("right", (n_rows - 3, n_cols - 1), (n_rows - 2, n_cols - 1))]


def check_ring(grid, pairs):
    """The ring capacitor's centroid on the core's, and each matched capacitor facing it along
    as many unit sides as the others."""
    rows, cols = len(grid), len(grid[0])
    places = [ij for _, a, b in pairs for ij in (a, b)]
    if len(set(places)) != len(places):
        raise PlacementError("a ring place is given twice: %r" % (places,))
    for i, j in places:
        if 1 <= i <= rows and 1 <= j <= cols or not (0 <= i <= rows + 1 and 0 <= j <= cols + 1):
            raise PlacementError("(%d, %d) is not a place of the dummy ring" % (i, j))
    n = len(places)
    if abs(sum(i for i, _ in places) / n - (rows + 1) / 2) > 1e-9 or \
            abs(sum(j for _, j in places) / n - (cols + 1) / 2) > 1e-9:
        raise PlacementError("the ring capacitor is off the common centroid")
    faced = {}
    for i, j in places:
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            r, c = i + di - 1, j + dj - 1
            if 0 <= r < rows and 0 <= c < cols:
                faced[grid[r][c]] = faced.get(grid[r][c], 0) + 1
    caps = sorted({k for row in grid for k in row})
    if len({faced.get(k, 0) for k in caps}) != 1:
        raise PlacementError("the ring capacitor faces the matched ones unequally: %r" % faced)


def cap_array(layout, name, counts, unit_um=12.0, pitch_um=None, bottom_names=None,
              top_name="top", shield_name="VSS", ring_units=0, ring_names=("c3t", "c3b")):
    """Draw the array into a new cell of `layout` and return the cell.

    counts: units of each capacitor (2 or 3 entries, each even); unit_um: side of the square
    MIM of one unit; pitch_um: unit to unit (default unit + 3 um). A full ring of dummy units,
    both plates on the shield net, gives every matched unit the same neighbours. ring_units:
    units of one more capacitor (top and bottom nets ring_names) in places of that ring.
    """
    if not unit_um > 0:
        raise ValueError("unit side must be positive, not %r um" % unit_um)
    if unit_um * unit_um < MIN_UNIT_AREA_UM2:
        raise ValueError("unit of %.1f um2 is under %.0f um2 (design review R3)" % (unit_um * unit_um, MIN_UNIT_AREA_UM2))
    if unit_um * unit_um > kit.RULES["MIM.g"]:
        raise ValueError("unit of %.0f um2 is over MIM.g (%.0f um2)" % (unit_um * unit_um, kit.RULES["MIM.g"]))
    a = unit_um
    p = a + GAP_UM if pitch_um is None else pitch_um
    if p < a + GAP_UM:
        raise ValueError("pitch %.2f um leaves under %.1f um between units" % (p, GAP_UM))
    kit.um(a)
    kit.um(p)
    grid = core_placement(list(counts))
    rows, cols = len(grid), len(grid[0])
    pairs = ring_places(rows, cols, ring_units) if ring_units else []
    if pairs:
        check_ring(grid, pairs)
    ring_set = {ij for _, a, b in pairs for ij in (a, b)}
    if bottom_names is None:
        bottom_names = ["c%db" % (i + 1) for i in range(len(counts))]
    if len(bottom_names) != len(counts):
        raise ValueError("%d bottom-plate names for %d capacitors" % (len(bottom_names), len(counts)))

    kit.load_pcells()
    cell = layout.create_cell(name)
    unit = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % a, "l": "%gu" % a})
    if unit is None:
        raise kit.KitError("the SG13_dev cmim PCell did not build")

    import klayout.db as db

    n_rows, n_cols = rows + 2, cols + 2        # with the dummy ring
    for i in range(n_rows):
        for j in range(n_cols):
            cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(kit.um(j * p), kit.um(i * p))))

    def core(i, j):
        return 1 <= i <= rows and 1 <= j <= cols

    # Top plates: TopMetal1 bridges between neighbouring core units, on the units' centre lines.
    top_plate_bridges(cell, p, p, a, p, rows, cols)

    # Bottom plates: Via4 pair in the lower Metal5 margin, Metal4 stub, Via3 onto the line.
    for i in range(1, rows + 1):
        for j in range(1, cols + 1):
            k = grid[i - 1][j - 1]
            x0, y0 = j * p, i * p
            line_y = y0 + LINE_Y0 + k * LINE_STEP
            route.rect(cell, "Metal4", x0 + STUB_X[0], y0 - 0.5, x0 + STUB_X[1], line_y + LINE_W)
            route.via_array(cell, "Via4", x0 + STUB_X[0] + 0.1, y0 - 0.395, x0 + STUB_X[1] - 0.1, y0 - 0.205,
                            kit.RULES["V4.a"], kit.RULES["V4.b"])
            route.via_array(cell, "Via3", x0 + STUB_X[0] + 0.1, line_y + 0.205, x0 + STUB_X[1] - 0.1, line_y + 0.395,
                            kit.RULES["V3.a"], kit.RULES["V3.b"])

    # Metal3 lines under each core row, shielded from the top plates by the Metal5 bottom
    # plates; Metal4 risers under the left dummy column.
    y_edge = -RING_UM
    risers = []
    for k in range(len(counts)):
        rx = LINE_Y0 + k * LINE_STEP          # riser k inside the left dummy column
        top_line = rows * p + LINE_Y0 + k * LINE_STEP
        route.rect(cell, "Metal4", rx, y_edge, rx + LINE_W, top_line + LINE_W)
        risers.append(rx)
        for i in range(1, rows + 1):
            ly = i * p + LINE_Y0 + k * LINE_STEP
            route.rect(cell, "Metal3", rx, ly, cols * p + a, ly + LINE_W)
            route.via_array(cell, "Via3", rx + 0.05, ly + 0.05, rx + LINE_W - 0.05, ly + LINE_W - 0.05,
                            kit.RULES["V3.a"], kit.RULES["V3.b"])

    # Top-plate exit: the bridge in the lowest core row across the centre gap drops through
    # TopVia1, a Metal5 island and Via4 to a Metal4 wire to the lower edge. That bridge joins
    # units of two capacitors, so the exit's wiring loads both alike.
    xg = (cols // 2) * p + a + (p - a) / 2
    yc = p + a / 2
    _island(cell, xg, yc, "Metal4")
    route.rect(cell, "Metal4", xg - LINE_W / 2, y_edge, xg + LINE_W / 2, yc)

    # Shield ring: Metal5 from the edge to the dummies' plates, TopMetal1 over it, TopVia1 on
    # the left and right sides, TopVia2 up to the TopMetal2 strips on the lower and upper sides.
    x_hi = (n_cols - 1) * p + a
    y_hi = (n_rows - 1) * p + a
    e = RING_UM
    if pairs:
        _ring_frame(cell, pairs, p, a, x_hi, y_hi)
    else:
        for (x1, y1, x2, y2) in _frame(-e, -e, x_hi + e, y_hi + e, e - 0.5):
            route.rect(cell, "Metal5", x1, y1, x2, y2)
    for (x1, y1, x2, y2) in _frame(-e + 0.2, -e + 0.2, x_hi + e - 0.2, y_hi + e - 0.2, 2.0):
        route.rect(cell, "TopMetal1", x1, y1, x2, y2)
    tv1 = (kit.RULES["TV1.a"], kit.RULES["TV1.b"])
    for xv in (-2.4, x_hi + 2.4):
        route.via_array(cell, "TopVia1", xv - 0.21, 0.0, xv + 0.21, y_hi, *tv1)

    # TopMetal2 strips over every column, each under Slt.c.TM2 so that no slit is needed. Each
    # strip is cut in two over the middle gap between unit rows: strips 2.8 um apart may run
    # side by side for no more than TM2.bR.cr, and each half keeps its TopVia2 on the ring.
    tv2 = (kit.RULES["TV2.a"], kit.RULES["TV2.b"])
    strip_w = p - kit.RULES["Slt.a.TM2"]
    y_cut = (n_rows // 2) * p - (p - a) / 2
    cut = kit.RULES["TM2.b"] / 2
    pieces = [(-e + 0.2, y_cut - cut), (y_cut + cut, y_hi + e - 0.2)]
    for y1, y2 in pieces:
        if y2 - y1 > kit.RULES["TM2.bR.cr"]:
            raise ValueError("TopMetal2 strip piece of %.2f um runs over TM2.bR.cr (%.0f um)"
                             % (y2 - y1, kit.RULES["TM2.bR.cr"]))
    for j in range(n_cols):
        x1 = j * p + a / 2 - strip_w / 2
        x2 = j * p + a / 2 + strip_w / 2
        if j == 0:
            x1 = -e + 0.2
        if j == n_cols - 1:
            x2 = x_hi + e - 0.2
        if x2 - x1 > kit.RULES["Slt.c.TM2"]:
            raise ValueError("TopMetal2 strip of %.2f um is over Slt.c.TM2" % (x2 - x1))
        for y1, y2 in pieces:
            route.rect(cell, "TopMetal2", x1, y1, x2, y2)
        for yv in (-2.4, y_hi + 2.4):
            route.via_array(cell, "TopVia2", x1 + 0.5, yv - 0.45, x2 - 0.5, yv + 0.45, *tv2)
        for i in range(n_rows):
            if not core(i, j) and (i, j) not in ring_set:
                cx, cy = j * p + a / 2, i * p + a / 2
                route.via_array(cell, "TopVia2", cx - 2.0, cy - 2.0, cx + 2.0, cy + 2.0, *tv2)

    # Ports, at the lower edge.
    for k, rx in enumerate(risers):
        route.pin(cell, "Metal4", bottom_names[k], rx, y_edge, rx + LINE_W, y_edge + 0.6)
    route.pin(cell, "Metal4", top_name, xg - LINE_W / 2, y_edge, xg + LINE_W / 2, y_edge + 0.6)
    route.pin(cell, "Metal5", shield_name, -e, -e, -e + 1.0, -e + 1.0)
    if pairs:
        _ring_capacitor(cell, pairs, p, a, x_hi, y_hi, xg, ring_names)
    return cell


def _side_box(side, x0, y0, a, u1, u2, v1, v2):
    """A box given along a ring unit's outer side: u from the side's first corner, v out from
    its MIM edge. Opposite sides are images through the array's centre."""
    if side == "bottom":
        pts = [(x0 + u, y0 - v) for u in (u1, u2) for v in (v1, v2)]
    elif side == "top":
        pts = [(x0 + a - u, y0 + a + v) for u in (u1, u2) for v in (v1, v2)]
    elif side == "left":
        pts = [(x0 - v, y0 + a - u) for u in (u1, u2) for v in (v1, v2)]
    else:
        pts = [(x0 + a + v, y0 + u) for u in (u1, u2) for v in (v1, v2)]
    xs, ys = [x for x, _ in pts], [y for _, y in pts]
    return min(xs), min(ys), max(xs), max(ys)


def _ring_frame(cell, pairs, p, a, x_hi, y_hi):
    """The shield's Metal5 frame, drawn back from the ring capacitor's bottom plates by 0.6 um
    (M5.f: the space beside a Metal5 line over 5 um wide)."""
    import klayout.db as db

    e = RING_UM
    frame = db.Region()
    for r in _frame(-e, -e, x_hi + e, y_hi + e, e - 0.5):
        frame.insert(route.box(*r))
    for side, *units in pairs:
        for i, j in units:
            frame -= db.Region(route.box(*_side_box(side, j * p, i * p, a, -1.5, a + 1.5, 0.0, 1.2)))
    cell.shapes(kit.layer(cell.layout(), "Metal5")).insert(frame)


def _ring_capacitor(cell, pairs, p, a, x_hi, y_hi, x_exit, names):
    """Wiring of the ring capacitor: its top plates by a TopMetal1 bridge in each pair and a
    Metal3 track round the array, its bottom plates by Metal4 stubs to a Metal2 track; both
    tracks under the shield frame, open where the matched top-plate exit leaves."""
    top_name, bottom_name = names
    e = RING_UM
    for side, (i1, j1), (i2, j2) in pairs:
        # top plates: bridge, island in the pair's gap, Metal3 out to the track
        i0, j0 = min(i1, i2), min(j1, j2)
        horizontal = i1 == i2
        top_plate_bridges(cell, j0 * p, i0 * p, a, p, 1 if horizontal else 2, 2 if horizontal else 1)
        gx = j0 * p + a + (p - a) / 2 if horizontal else j0 * p + a / 2
        gy = i0 * p + a / 2 if horizontal else i0 * p + a + (p - a) / 2
        _island(cell, gx, gy, "Metal3")
        h = TRACK_W / 2
        track = {"bottom": -RING_TOP_V, "top": y_hi + RING_TOP_V, "left": -RING_TOP_V, "right": x_hi + RING_TOP_V}[side]
        if side in ("bottom", "top"):
            route.rect(cell, "Metal3", gx - h, gy, gx + h, track)
        else:
            route.rect(cell, "Metal3", gx, gy - h, track, gy + h)
        # bottom plates: Via4 pair in the outer margin, Metal4 stub out to the Metal2 track
        for i, j in ((i1, j1), (i2, j2)):
            x0, y0 = j * p, i * p
            route.rect(cell, "Metal4", *_side_box(side, x0, y0, a, STUB_X[0], STUB_X[1], 0.1, RING_BOTTOM_V + h))
            route.via_array(cell, "Via4", *_side_box(side, x0, y0, a, STUB_X[0] + 0.1, STUB_X[1] - 0.1, 0.205, 0.395),
                            kit.RULES["V4.a"], kit.RULES["V4.b"])
            _down_to_metal2(cell, *_side_box(side, x0, y0, a, STUB_X[0], STUB_X[1], RING_BOTTOM_V - h, RING_BOTTOM_V + h))
    # tracks, open across the exit
    gap = (x_exit - 3.0, x_exit + 3.0)
    for metal, v in (("Metal3", RING_TOP_V), ("Metal2", RING_BOTTOM_V)):
        h = TRACK_W / 2
        lo, hi = -v - h, v + h
        (x1, y1, x2, y2), *rest = _frame(lo, lo, x_hi + hi, y_hi + hi, TRACK_W)
        route.rect(cell, metal, x1, y1, gap[0], y2)
        route.rect(cell, metal, gap[1], y1, x2, y2)
        for r in rest:
            route.rect(cell, metal, *r)
    # ports at the lower edge, right of the exit
    for net, x, v in ((top_name, x_exit + 4.0, RING_TOP_V), (bottom_name, x_exit + 6.0, RING_BOTTOM_V)):
        route.rect(cell, "Metal4", x - 0.3, -e, x + 0.3, -v + 0.3)
        if net == top_name:
            route.via(cell, "Via3", x, -v, kit.RULES["V3.a"])
        else:
            _down_to_metal2(cell, x - 0.3, -v - 0.3, x + 0.3, -v + 0.3)
        route.pin(cell, "Metal4", net, x - 0.3, -e, x + 0.3, -e + 0.6)


def _island(cell, x, y, lowest):
    """A top plate's way down from a TopMetal1 bridge over (x, y): a 1 um Metal5 island with
    TopVia1, then Via4 to a 1 um Metal4 pad, and Via3 to a Metal3 pad where `lowest` is Metal3."""
    route.rect(cell, "Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    route.via(cell, "TopVia1", x, y, kit.RULES["TV1.a"])
    route.via(cell, "Via4", x, y, kit.RULES["V4.a"])
    route.rect(cell, "Metal4", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    if lowest == "Metal3":
        route.via(cell, "Via3", x, y, kit.RULES["V3.a"])
        route.rect(cell, "Metal3", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    elif lowest != "Metal4":
        raise ValueError("an island goes down to Metal4 or Metal3, not %s" % lowest)


def _down_to_metal2(cell, x1, y1, x2, y2):
    """Via3, a Metal3 pad and Via2 from a Metal4 wire to a Metal2 track, in the box. Not the kit's
    via_stack: its lone Metal3 pad (0.29 x 0.2 um) is under M3.d's 0.144 um2."""
    xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
    route.via(cell, "Via3", xc, yc, kit.RULES["V3.a"])
    route.rect(cell, "Metal3", x1, y1, x2, y2)
    route.via(cell, "Via2", xc, yc, kit.RULES["V2.a"])


def top_plate_bridges(cell, x0, y0, unit_um, pitch_um, rows, cols):
    """TopMetal1 bridges joining the top plates of a rows x cols grid of cmim units whose lower-left
    MIM corner is at (x0, y0), each bridge on the units' centre line, TM1.a wide. Every bridge end
    lands on a unit: in a checkerboard both capacitors carry the same count of bridge ends."""
    inset = 0.33 + 0.5          # the PCell's TopMetal1 lies 0.33 um inside the MIM; overlap 0.5 um more
    a, p, hw = unit_um, pitch_um, BRIDGE_W / 2
    for i in range(rows):
        for j in range(cols):
            ux, uy = x0 + j * p, y0 + i * p
            if j < cols - 1:
                route.rect(cell, "TopMetal1", ux + a - inset, uy + a / 2 - hw, ux + p + inset, uy + a / 2 + hw)
            if i < rows - 1:
                route.rect(cell, "TopMetal1", ux + a / 2 - hw, uy + a - inset, ux + a / 2 + hw, uy + p + inset)


def _frame(x1, y1, x2, y2, width):
    """Four rectangles of a closed frame of the given width inside the box."""
    return [
        (x1, y1, x2, y1 + width),
        (x1, y2 - width, x2, y2),
        (x1, y1, x1 + width, y2),
        (x2 - width, y1, x2, y2),
    ]


def unit_capacitance_f(unit_um, cap_f_per_um2=kit.CMIM_F_PER_UM2, cap_f_per_um=kit.CMIM_F_PER_UM):
    """One unit's capacitance by the kit's model: area plus perimeter term (no wiring)."""
    return cap_f_per_um2 * unit_um * unit_um + cap_f_per_um * 4 * unit_um


def sigma_ratio_pct(unit_um, units_each, sigma_pct_um=1.0):
    """sigma(C2/C1) in % for two capacitors of `units_each` units, from the kit's mismatch
    model sigma(C)/C = 1 %/sqrt(A/um2) a unit (capacitors_mod_mismatch.lib)."""
    per_unit = sigma_pct_um / unit_um
    return per_unit * math.sqrt(2.0 / units_each)
