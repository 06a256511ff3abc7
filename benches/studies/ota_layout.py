"""Figures of doc/ota_layout.md (issue 11), from the root: ota_layout.py hand|table|picture."""
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kascal import extracted  # noqa: E402
from kascal.sizing import design  # noqa: E402
from kascal.values import read as read_values  # noqa: E402

CONFIG = "signoff/mismatch_amp.toml"
OUT = ROOT / "build" / "studies" / "ota_layout"
ROWS = [("ota_gain", "dB", 1.0, "%.2f"), ("ota_ugf", "MHz", 1e-6, "%.2f"), ("ota_pm", "deg", 1.0, "%.2f"),
        ("az_pm", "deg", 1.0, "%.2f"), ("psrr", "dB", 1.0, "%.2f"), ("loop_pm", "deg", 1.0, "%.2f"),
        ("bias_settle", "us", 1.0, "%.3f")]


def run(cmd):
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit("%s failed (%d):\n%s%s" % (" ".join(cmd), done.returncode, done.stdout, done.stderr))
    return done.stdout


def sim_figure(out, bench, name, corner, schematic):
    """One figure of `signoff sim`'s summary line ('BENCH CORNER: a=1, b=2')."""
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)] + (["--schematic"] if schematic else [])
    text = run(cmd)
    line = next((l for l in text.splitlines() if l.startswith("%s %s:" % (bench, corner))), None)
    if line is None:
        raise SystemExit("no summary line of %s at %s in:\n%s" % (bench, corner, text))
    found = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
    if name not in found:
        raise SystemExit("no %s in %r" % (name, line))
    return float(found[name])


def gm1_us(corner="tt_1v20"):
    """gm1 from the sizing study's ota_op deck on the schematic: extracted devices are renumbered, so no
    device probe reaches them."""
    from kascal.sizing import ota

    pt = ota.point_of(ota.params_of(design.load(ROOT / "design" / "ota_miller.yaml")))
    runner = ota.Runner(str(OUT / "op"), 1, str(ROOT / "build" / "netlist"), "schematics",
                        str(ROOT / "signoff" / "mismatch_amp.limits.toml"))
    res, errors = runner.evaluate("hand", pt, [(corner, "ota_op", corner, None)])
    if errors:
        raise SystemExit("\n".join(errors))
    return res[corner]["ota_op"]["gm_pair_us"]


def hand():
    """UGF = gm1 / (2 pi Cc) beside ota_ac at tt_1v20, extracted and on the schematic; Cc extracted
    (wiring included) beside the drawn units."""
    run(["signoff", "extract", CONFIG, "ota_miller"])
    text = (ROOT / "build" / "extracted" / "ota_miller.spice").read_text()
    dev_f, wire_f = extracted.capacitance_between(text, "cz", "out")
    sizes = design.load(ROOT / "design" / "ota_miller.yaml")["cells"]["ota_miller"]
    units = [v for k, v in sizes.items() if k.startswith("XCC")]
    drawn_f = sum(extracted.cmim_f(u["w"], u["l"]) * u["m"] for u in units)
    gm = gm1_us()
    cc_ext = dev_f + wire_f
    figures = [
        ("gm1_us", gm),
        ("cc_drawn_ff", drawn_f * 1e15),
        ("cc_devices_ff", dev_f * 1e15),
        ("cc_wiring_ff", wire_f * 1e15),
        ("cc_extracted_ff", cc_ext * 1e15),
        ("ugf_hand_drawn_mhz", gm * 1e-6 / (2 * math.pi * drawn_f) * 1e-6),
        ("ugf_hand_extracted_mhz", gm * 1e-6 / (2 * math.pi * cc_ext) * 1e-6),
        ("ugf_extracted_mhz", sim_figure(OUT / "sim_layout", "ota_ac", "ugf_hz", "tt_1v20", False) * 1e-6),
        ("ugf_schematic_mhz", sim_figure(OUT / "sim_schematic", "ota_ac", "ugf_hz", "tt_1v20", True) * 1e-6),
    ]
    for name, value in figures:
        print("%s = %.4g" % (name, value))


def values(path):
    """{(row, corner): value} of signoff's spec/values.csv; a missing or garbled file raises."""
    try:
        return read_values(path)
    except ValueError as e:
        raise SystemExit(str(e)) from None


def worst(row, by_corner):
    """The corner where a row has the least room: the longest settle, else the least figure."""
    pick = max if row == "bias_settle" else min
    return pick(sorted(by_corner), key=by_corner.get)


def table(layout="build/signoff/mismatch_amp-layout/spec/values.csv",
          schematic="build/signoff/mismatch_amp-schematic/spec/values.csv"):
    """Two tables, a line a corner: each row extracted (ext) beside the schematic (sch), from the two
    variants of `make signoff`."""
    lay, sch = values(ROOT / layout), values(ROOT / schematic)
    corners = [w for (r, w) in lay if r == "ota_gain"]
    for group in (ROWS[:4], ROWS[4:]):
        print("\n| corner | " + " | ".join("%s ext | sch (%s)" % (row, unit) for row, unit, _, _ in group) + " |")
        print("|---|" + "---|---|" * len(group))
        for c in corners:
            cells = []
            for row, unit, scale, fmt in group:
                if (row, c) not in lay or (row, c) not in sch:
                    raise SystemExit("%s at %s missing from a variant" % (row, c))
                cells += [fmt % (lay[(row, c)] * scale), fmt % (sch[(row, c)] * scale)]
            print("| %s | %s |" % (c, " | ".join(cells)))
    print("\n| row | least extracted | where | least schematic | where | largest change |")
    print("|---|---|---|---|---|---|")
    for row, unit, scale, fmt in ROWS:
        wl = worst(row, {c: lay[(row, c)] for c in corners})
        ws = worst(row, {c: sch[(row, c)] for c in corners})
        change = max((100 * (lay[(row, c)] - sch[(row, c)]) / sch[(row, c)] for c in corners), key=abs)
        print(("| %s (%s) | " + fmt + " | %s | " + fmt + " | %s | %+.2f %% |") % (
            row, unit, lay[(row, wl)] * scale, wl, sch[(row, ws)] * scale, ws, change))


def picture(cells=("ota_miller", "bias_gen"), side=800):
    """doc/img/CELL.png from build/gds/, with the kit's layer colours, every level of hierarchy shown."""
    import os

    import klayout.db as db
    import klayout.lay as lay

    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    for cell in cells:
        gds = ROOT / "build" / "gds" / ("%s.gds" % cell)
        box = db.Layout()
        box.read(str(gds))
        b = box.top_cell().dbbox()
        view = lay.LayoutView()
        view.load_layout(str(gds), True)
        view.load_layer_props(str(lyp))
        view.max_hier()
        view.zoom_fit()
        scale = side / max(b.width(), b.height())       # the longer side `side` pixels
        width, height = round(b.width() * scale), round(b.height() * scale)
        out = ROOT / "doc" / "img" / ("%s.png" % cell)
        out.parent.mkdir(exist_ok=True)
        view.save_image(str(out), width, height)
        print("wrote %s (%.1f x %.1f um)" % (out.relative_to(ROOT), b.width(), b.height()))
        if cell == "ota_miller":
            # the strip above Cc, where Rz lies: from Cc's Metal5 sheet (the largest Metal5 piece)
            # up to the cell's edge, over the sheet's left edge to the cell's right edge
            m5 = db.Region(box.top_cell().begin_shapes_rec(box.layer(67, 0))).merged()
            sheet = max(m5.each(), key=lambda p: p.area()).bbox().to_dtype(box.dbu)
            w, h = b.right - sheet.left, b.top - sheet.top
            print("ota_miller: %.1f x %.1f um = %.0f um2 above Cc" % (w, h, w * h))


if __name__ == "__main__":
    verbs = {"hand": hand, "table": table, "picture": picture}
    if len(sys.argv) != 2 or sys.argv[1] not in verbs:
        print(__doc__)
        sys.exit(2)
    verbs[sys.argv[1]]()
