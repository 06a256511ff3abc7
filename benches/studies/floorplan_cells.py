"""Areas and pictures of doc/floorplan_cells.md, from the root: floorplan_cells.py area|picture."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

# the block's array in the floorplan: cap_cc8_c3 holds what the schematic draws as cap_cc8 and C3's units
ARRAY = "cap_cc8_c3"
ARRAY_REPLACES = ("cap_cc8", "C3 units")


from kascal.cells import names  # noqa: E402


class InputError(Exception):
    pass


def block_instances(netlist_text):
    """{cell, kit device's name or 'C3 units': count} of the instances in the mismatch_amp subcircuit;
    a cell is one kascal draws or one the netlist defines (phase_drv before it is drawn)."""
    m = re.search(r"^\.subckt mismatch_amp\b.*?$(.*?)^\.ends", netlist_text, re.M | re.S)
    if not m:
        raise InputError("no .subckt mismatch_amp ... .ends in the netlist")
    cells = set(names()) | set(re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.M | re.I))
    counts = {}
    for line in m.group(1).splitlines():
        f = line.split()
        if not f or not f[0].upper().startswith("X"):
            continue
        if f[0].upper().startswith("XC3_"):
            key = "C3 units"
        else:
            found = [t for t in f[1:] if "=" not in t]
            key = found[-1] if found else "other"
            if key not in cells:
                key = f[0][1:]          # a kit device drawn in the block itself: its name
        counts[key] = counts.get(key, 0) + 1
    if not counts:
        raise InputError("the mismatch_amp subcircuit holds no instance")
    return counts


def gds_area(path):
    """(width, height) in um of the top cell's bounding box."""
    import klayout.db as db

    if not Path(path).is_file():
        raise InputError("no GDS %s: run make gds" % path)
    layout = db.Layout()
    layout.read(str(path))
    b = layout.top_cell().dbbox()
    if b.empty():
        raise InputError("%s is empty" % path)
    return b.width(), b.height()


def parts(counts, gds_dir):
    """Rows (part, count, width, height, area each, area in all); a part with no GDS has None sizes."""
    counts = dict(counts)
    for name in ARRAY_REPLACES:
        if name not in counts:
            raise InputError("the block has no %s for %s to replace" % (name, ARRAY))
        del counts[name]
    counts = {ARRAY: 1, **counts}
    rows = []
    for cell, n in counts.items():
        path = Path(gds_dir) / ("%s.gds" % cell)
        if path.is_file():
            w, h = gds_area(path)
            rows.append((cell, n, w, h, w * h, n * w * h))
        else:
            rows.append((cell, n, None, None, None, None))
    return rows


def area():
    text = (ROOT / "build" / "netlist" / "mismatch_amp.spice").read_text()
    rows = parts(block_instances(text), ROOT / "build" / "gds")
    for cell, n, w, h, each, total in rows:
        if each is None:
            print("%s: %d, no GDS" % (cell, n))
        else:
            print("%s: %d x %.2f x %.2f um = %d x %.1f um2 = %.1f um2" % (cell, n, w, h, n, each, total))
    drawn = sum(r[5] for r in rows if r[5] is not None)
    print("drawn_parts_um2 = %.1f" % drawn)


def picture():
    sys.path.insert(0, str(ROOT / "benches" / "studies"))
    import ota_layout

    ota_layout.picture(cells=("cap_cc8_c3",))


if __name__ == "__main__":
    verbs = {"area": area, "picture": picture}
    if len(sys.argv) != 2 or sys.argv[1] not in verbs:
        print("usage: python3 benches/studies/floorplan_cells.py area|picture", file=sys.stderr)
        sys.exit(2)
    try:
        verbs[sys.argv[1]]()
    except (InputError, OSError) as err:
        print("floorplan_cells: FAIL: %s" % err, file=sys.stderr)
        sys.exit(1)
