"""TM2.bR from the GDS: space beside a wide TopMetal2 line over a long run."""
import sys

from kascal import kit
from kascal.checks.guard_ring import Unreadable, read_cell, region

SPACE_UM = kit.RULES["TM2.bR"]
WIDE_UM = kit.RULES["TM2.bR.w"]
RUN_UM = kit.RULES["TM2.bR.cr"]


def findings(layout, cell):
    """[(x, y, space_um, run_um)] for each pair of TopMetal2 pieces closer than SPACE_UM along a
    run of more than RUN_UM, where the part of one piece that faces the other is wider than WIDE_UM.

    The kit's deck checks TopMetal2 against its own wide part with one separation check, which
    reported nothing on two wide strips side by side (doc/checks.md). Here each piece's wide part
    is checked against the other pieces. A notch within one piece is not checked.
    """
    import klayout.db as db

    dbu = layout.dbu
    metal = region(layout, cell, "TopMetal2")
    half = int(round(WIDE_UM / 2 / dbu))
    space = int(round(SPACE_UM / dbu))
    # a run of exactly RUN_UM is allowed: the deck's projection_limits starts 1 nm above it
    run = int(round(RUN_UM / dbu)) + 1
    pieces = list(metal.each())
    found = {}
    for at, piece in enumerate(pieces):
        wide = db.Region(piece).sized(-half).sized(half)
        if wide.is_empty():
            continue
        for other_at, other in enumerate(pieces):
            if other_at == at:
                continue
            pairs = wide.separation_check(db.Region(other), space, False, db.Metrics.Euclidian, None, run, None)
            for pair in pairs.each():
                key = tuple(sorted((at, other_at)))
                box = pair.bbox()
                gap = pair.distance() * dbu
                length = _run(pair.first, pair.second) * dbu
                if key not in found or gap < found[key][2]:
                    found[key] = (box.center().x * dbu, box.center().y * dbu, gap, length)
    return sorted(found.values(), key=lambda f: (f[1], f[0]))


def _run(first, second):
    """Length along the first edge that the second edge's projection covers."""
    d = first.d()
    norm = (d.x * d.x + d.y * d.y) ** 0.5

    def along(point):
        return ((point.x - first.p1.x) * d.x + (point.y - first.p1.y) * d.y) / norm

    low, high = sorted((along(second.p1), along(second.p2)))
    return max(0.0, min(high, norm) - max(low, 0.0))


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m kascal.checks.topmetal2_space GDS CELL")
        print("topmetal2_space: FAIL")
        return 2
    gds, name = argv
    try:
        layout, cell = read_cell(gds, name)
    except Unreadable as err:
        print("%s: %s" % (name, err))
        print("topmetal2_space: FAIL")
        return 1
    found = findings(layout, cell)
    for x, y, gap, length in found:
        print("%s: TM2.bR at (%.2f, %.2f): %.3f um apart over %.3f um, under %.1f um beside a line over %.1f um wide"
              % (name, x, y, gap, length, SPACE_UM, WIDE_UM))
    print("%s: %d TopMetal2 pieces, %d pairs under TM2.bR" % (name, region(layout, cell, "TopMetal2").count(), len(found)))
    print("topmetal2_space: %s" % ("FAIL" if found else "PASS"))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
