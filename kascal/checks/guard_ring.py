"""Guard rings of a cell from its GDS: closed, contacted all round, round every device, tied."""
import os
import re
import sys

from kascal import kit

# Tighter than the kit's latch-up rules LU.d/LU.d1 (tie Activ at most 6 um beyond a Cont,
# so up to 12 um between contacts): a guard ring should sit at its net all round, so it gets
# a contact at least every 2 um, about six contact pitches (Cnt.a + Cnt.b = 0.34 um).
MAX_CONT_GAP_UM = 2.0

KINDS = {"ptap": "NMOS", "ntap": "PMOS"}

# metal and via stack the tie net is traced through, bottom up
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]


class Unreadable(Exception):
    """The GDS or the cell named cannot be read."""


def parse_rings(args):
    """[(kind, net, count)] from KIND:NET[:COUNT] arguments; ValueError on any that does not parse."""
    rings = []
    for arg in args:
        kind, sep, rest = arg.partition(":")
        net, has_count, count = rest.partition(":")
        if (not sep or kind not in KINDS or not net or any(c.isspace() for c in net)
                or has_count and not (re.fullmatch("[0-9]+", count) and int(count) > 0)):
            raise ValueError("bad ring %r: KIND:NET[:COUNT] expected, KIND one of %s, COUNT a positive integer"
                             % (arg, ", ".join(KINDS)))
        rings.append((kind, net, int(count) if has_count else 1))
    return rings


def read_cell(gds, name):
    """(layout, cell) with the cell flattened; Unreadable where the file or the cell is not there."""
    import klayout.db as db

    if not os.path.isfile(gds):
        raise Unreadable("no file %s" % gds)
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as err:
        raise Unreadable("cannot read %s: %s" % (gds, str(err).splitlines()[0])) from None
    cell = layout.cell(name) if layout.has_cell(name) else None
    if cell is None:
        raise Unreadable("no cell %r in %s" % (name, gds))
    cell.flatten(True)
    return layout, cell


def region(layout, cell, name, purpose=kit.DRAWING):
    import klayout.db as db

    return db.Region(cell.begin_shapes_rec(kit.layer(layout, name, purpose))).merged()


def loops(r):
    """Polygons of r with exactly one hole, merged so that corners which only touch stay apart."""
    return [p for p in r.merged(True, 0).each() if p.holes() == 1]


class Loop:
    """The figures of one closed loop of a ring, with the reasons it fails."""

    def __init__(self):
        self.m1_loops = self.contacts = self.bare = self.inside = self.gates = 0
        self.labels = []
        self.fails = []

    def figures(self, kind, net, short=False):
        return "Metal1 %d loop%s, %d contacts, %s%d of %d %s gates, %s" % (
            self.m1_loops, "" if self.m1_loops == 1 else "s", self.contacts, "" if short else "encloses ", self.inside,
            self.gates, KINDS[kind],
            "%s %s%s" % ("on" if net in self.labels else "not on", net,
                         "" if self.labels == [net] else " (net labels: %s)" % (", ".join(self.labels) or "none")))


class Ring:
    """The figures of one KIND:NET[:COUNT] ring, its loops outermost first, with the reasons it fails."""

    def __init__(self, kind, net, count=1):
        self.kind, self.net, self.count = kind, net, count
        self.loops = 0
        self.parts = []     # (name, Loop)
        self.fails = []

    def line(self):
        figures = "ring %d loop%s" % (self.loops, "" if self.loops == 1 else "s")
        if self.count == 1 and self.parts:
            figures += ", " + self.parts[0][1].figures(self.kind, self.net)
        elif self.parts:
            figures += " (%s)" % "; ".join("%s: %s" % (name, loop.figures(self.kind, self.net, short=True))
                                           for name, loop in self.parts)
        verdict = "FAIL: " + "; ".join(self.fails) if self.fails else "PASS"
        name = "%s:%s" % (self.kind, self.net) + ("" if self.count == 1 else ":%d" % self.count)
        return "%s %s: %s" % (name, figures, verdict)


def hole_of(polygon):
    import klayout.db as db

    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


def check_ring(layout, cell, kind, net, count=1):
    """Ring with its figures and failures for one KIND:NET[:COUNT]."""
    ring = Ring(kind, net, count)
    activ, gatpoly, psd, nwell = (region(layout, cell, n) for n in ("Activ", "GatPoly", "pSD", "NWell"))
    gate = gatpoly & activ
    if kind == "ptap":
        diffusion, gates = (activ & psd) - nwell, (gate - nwell) - psd
    else:
        diffusion, gates = (activ & nwell) - psd, gate & nwell & psd
    found = loops(diffusion)
    ring.loops = len(found)
    if len(found) != count:
        ring.fails.append("%d closed loop%s of %s Activ, %s expected" % (
            len(found), "" if len(found) == 1 else "s", kind, "one" if count == 1 else count))
        return ring
    holes = [hole_of(p) for p in found]
    outer = [k for k, hole in enumerate(holes) if all((other - hole).is_empty() for other in holes)]
    if not outer:
        ring.fails.append("%d closed loops of %s Activ not nested: no loop's hole holds the others" % (count, kind))
        return ring
    # inner loops named by place, so that the line does not depend on the order shapes were drawn in
    inner = sorted((p for k, p in enumerate(found) if k != outer[0]), key=lambda p: (p.bbox().left, p.bbox().bottom))
    names = ["outer"] + (["inner"] if count == 2 else ["inner %d" % (k + 1) for k in range(len(inner))])
    for name, polygon in zip(names, [found[outer[0]]] + inner):
        loop = check_loop(layout, cell, polygon, gates, kind, net, outermost=name == "outer")
        ring.parts.append((name, loop))
        ring.fails += loop.fails if count == 1 else ["%s: %s" % (name, fail) for fail in loop.fails]
    return ring


def check_loop(layout, cell, polygon, gates, kind, net, outermost):
    """Loop with its figures and failures for one closed loop of ring diffusion."""
    import klayout.db as db

    part = Loop()
    loop = db.Region(polygon)
    hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
    hole = hole_of(polygon)

    # a slot in a broken Metal1 would also leave a hole: its loop must go round the ring's hole
    m1_over = region(layout, cell, "Metal1") & loop
    m1_found = [p for p in m1_over.merged(True, 0).each()
                if p.holes() and hole.inside(db.Region(db.Polygon(list(p.each_point_hull())))).count()]
    part.m1_loops = len(m1_found)
    if len(m1_found) != 1:
        part.fails.append("%d closed loops of Metal1 over the ring, one expected" % len(m1_found))
    m1_loop = db.Region(m1_found[0]) if len(m1_found) == 1 else m1_over

    contacts = region(layout, cell, "Cont").inside(loop).inside(m1_loop)
    part.contacts = contacts.count()
    half = round(MAX_CONT_GAP_UM / 2 / layout.dbu)
    bare = loop - contacts.sized(half)
    outer_edge, inner_edge = hull - hull.sized(-1), hole.sized(1) - hole
    part.bare = bare.interacting(outer_edge).interacting(inner_edge).count()
    if part.bare:
        part.fails.append("%d stretch(es) longer than %.2f um without a contact under Metal1"
                           % (part.bare, MAX_CONT_GAP_UM))

    part.gates = gates.count()
    part.inside = gates.inside(hole).count()
    if not part.gates:
        part.fails.append("no %s gate to guard" % KINDS[kind])
    elif outermost and part.inside < part.gates:
        part.fails.append("%d %s gates outside the ring" % (part.gates - part.inside, KINDS[kind]))
    elif not part.inside:
        part.fails.append("no %s gate inside the ring" % KINDS[kind])

    # a broken Metal1 loop still has a net: name it, so the line does not blame the label too
    pieces = sorted(m1_loop.each(), key=lambda p: p.area(), reverse=True)
    if pieces:
        part.labels = net_labels(layout, cell, pieces[0])
    if net not in part.labels:
        part.fails.append("ring Metal1 not on a net labelled %s" % net)
    return part


def net_labels(layout, cell, m1_polygon):
    """Sorted texts found on the net of the Metal1 polygon, over the whole metal stack."""
    import klayout.db as db

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(kit.layer(layout, name), name) for name in STACK}
    for name in STACK:
        l2n.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    # the vertex mean of a convex piece lies inside it, so the probe cannot land on an edge
    piece = m1_polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    centre = db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))
    net = l2n.probe_net(layers["Metal1"], centre)
    if net is None:
        return []
    labels = set()
    for name in STACK[::2]:
        shapes = l2n.shapes_of_net(net, layers[name])
        for purpose in (kit.TEXT, kit.PIN):
            texts = db.Texts(cell.begin_shapes_rec(kit.layer(layout, name, purpose)))
            labels.update(t.string for t in texts.interacting(shapes).each())
    return sorted(labels)


def main(argv):
    usage = ("usage: python3 -m kascal.checks.guard_ring GDS CELL KIND:NET[:COUNT] [KIND:NET[:COUNT] ...]"
             "  (KIND: %s; COUNT: nested rings, 1 if left out)" % ", ".join(KINDS))
    if len(argv) < 3:
        print(usage, file=sys.stderr)
        return 2
    try:
        rings = parse_rings(argv[2:])
    except ValueError as err:
        print("guard_ring: %s\n%s" % (err, usage), file=sys.stderr)
        return 2
    try:
        layout, cell = read_cell(argv[0], argv[1])
    except Unreadable as err:
        print("guard_ring: FAIL: %s" % err)
        return 1
    failed = False
    for kind, net, count in rings:
        ring = check_ring(layout, cell, kind, net, count)
        print(ring.line())
        failed = failed or bool(ring.fails)
    print("guard_ring: %s" % ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
