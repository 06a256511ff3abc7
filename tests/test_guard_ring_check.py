"""kascal.checks.guard_ring on hand-drawn layouts: an NMOS in a ptap ring, a PMOS in an NWell in an ntap ring,
two NMOS in nested ptap rings."""
import subprocess
import sys

import klayout.db as db
import pytest

from kascal import kit
from kascal.checks import guard_ring

CELL = "guarded"
PMOS_X = 12.0                       # the PMOS block sits to the right of the NMOS block
INNER = (-2.0, -2.0, 4.0, 3.0)      # ring hole, um, relative to the block
OUTER = (-4.0, -4.0, 10.0, 5.0)     # hole of a ring round INNER's ring and a second NMOS at x = 6
WIDTH = 0.5                         # ring width, um; contacts on its centre line
CONT = 0.16                         # Cnt.a
PITCH = 0.5
GAP_X = 1.0                         # where a fault cuts the bottom side of a ring
LABEL_X = -1.0                      # where the tie label sits on the bottom side


def box(x1, y1, x2, y2):
    return db.Box(kit.um(x1), kit.um(y1), kit.um(x2), kit.um(y2))


def put(layout, cell, name, shape, purpose=kit.DRAWING):
    cell.shapes(kit.layer(layout, name, purpose)).insert(shape)


def text(layout, cell, name, string, x, y, purpose=kit.TEXT):
    put(layout, cell, name, db.Text(string, db.Trans(db.Point(kit.um(x), kit.um(y)))), purpose)


def mos(layout, cell, ox, pmos):
    """One finger, W = 1 um, L = 0.2 um, with a contacted source pad on Metal1 (a net of its own)."""
    put(layout, cell, "Activ", box(ox, 0, ox + 2, 1))
    put(layout, cell, "GatPoly", box(ox + 0.9, -0.2, ox + 1.1, 1.2))
    put(layout, cell, "Cont", box(ox + 0.3, 0.42, ox + 0.46, 0.58))
    put(layout, cell, "Metal1", box(ox + 0.2, 0.3, ox + 0.6, 0.7))
    if pmos:
        put(layout, cell, "pSD", box(ox - 0.2, -0.2, ox + 2.2, 1.2))


def centres(a, b, gap=None):
    """Contact centres from a to b at PITCH; with gap, one stretch of exactly gap um (edge to edge) after the third."""
    if gap is None:
        n = round((b - a) / PITCH)
        return [round(a + k * (b - a) / n, 3) for k in range(n + 1)]
    xs = [a, a + PITCH, a + 2 * PITCH]
    x = xs[-1] + CONT + gap
    while x <= b - CONT - 0.18 + 1e-9:
        xs.append(round(x, 3))
        x += PITCH
    return xs + [b]


def tap_ring(layout, cell, ox, kind, net="VSS", activ_gap=False, m1_gap=False, activ_kiss=False,
             m1_kiss=False, m1_outer=False, m1_slot=False, no_psd=False, label_on="ring", contacts="all", gap=None,
             corner=None, hole=INNER):
    x1, y1, x2, y2 = ox + hole[0], hole[1], ox + hole[2], hole[3]
    outer = db.Region(box(x1 - WIDTH, y1 - WIDTH, x2 + WIDTH, y2 + WIDTH))
    ring = outer - db.Region(box(x1, y1, x2, y2))
    slit = db.Region(box(ox + GAP_X, y1 - WIDTH - 0.1, ox + GAP_X + 0.005, y1 + 0.1))   # one grid wide
    # without its lower left corner square the ring's sides meet only at the inner corner point
    kiss = db.Region(box(x1 - WIDTH, y1 - WIDTH, x1, y1))
    put(layout, cell, "Activ", ring - (slit if activ_gap else db.Region()) - (kiss if activ_kiss else db.Region()))
    if kind == "ptap" and not no_psd:
        put(layout, cell, "pSD", ring.sized(kit.um(0.1)))
    metal1 = ring - (slit if m1_gap else db.Region()) - (kiss if m1_kiss else db.Region())
    if m1_slot:
        metal1 -= db.Region(box(x2 + 0.35, y1 + 1, x2 + 0.45, y1 + 2))   # a hole, but not round the ring
    if m1_outer:
        metal1 = ring - outer.sized(kit.um(-0.1))        # a 0.1 um band along the outer edge, off the contacts
    put(layout, cell, "Metal1", metal1)
    # centre line of the ring
    cx1, cy1, cx2, cy2 = x1 - WIDTH / 2, y1 - WIDTH / 2, x2 + WIDTH / 2, y2 + WIDTH / 2
    points = [(x, cy1) for x in centres(cx1, cx2, gap)] + [(x, cy2) for x in centres(cx1, cx2)]
    points += [(cx1, y) for y in centres(cy1, cy2)[1:-1]]
    if contacts != "no_right":
        points += [(cx2, y) for y in centres(cy1, cy2)[1:-1]]
    if corner is not None:
        # round the lower left corner, the nearest contacts corner um from it on either side
        near = corner + CONT + 0.18
        points = [(x, y) for x, y in points if not (x < cx1 + near and y < cy1 + near)]
        points += [(cx1 + corner, cy1), (cx1, cy1 + corner)]
    for x, y in points:
        put(layout, cell, "Cont", box(x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2))
    # near the outer edge, where the m1_outer band still has Metal1
    if label_on == "ring":
        text(layout, cell, "Metal1", net, ox + LABEL_X, y1 - WIDTH + 0.05)
    elif label_on == "pin":
        text(layout, cell, "Metal1", net, ox + LABEL_X, y1 - WIDTH + 0.05, kit.PIN)
    elif label_on == "device":
        text(layout, cell, "Metal1", net, ox + 0.4, 0.5)      # on the transistor's source pad
    elif label_on == "metal2":
        # a Via1 from the ring up to a Metal2 strap that carries the label
        put(layout, cell, "Via1", box(ox + LABEL_X - 0.095, cy1 - 0.095, ox + LABEL_X + 0.095, cy1 + 0.095))
        put(layout, cell, "Metal2", box(ox + LABEL_X - 0.2, cy1 - 6, ox + LABEL_X + 0.2, cy1 + 0.2))
        text(layout, cell, "Metal2", net, ox + LABEL_X, cy1 - 5)


def draw(tmp_path, ptap=None, ntap=None, extra_nmos=False, extra_ptap=False, hier=False, name="guarded.gds"):
    """GDS of cell CELL: NMOS in a ptap ring (VSS), PMOS in an NWell in an ntap ring (VDD).

    ptap, ntap: dict of tap_ring faults, or False for no ring at all.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    cell = layout.create_cell("rings") if hier else top
    mos(layout, top, 0, pmos=False)
    mos(layout, top, PMOS_X, pmos=True)
    put(layout, top, "NWell", box(PMOS_X - 3, -3, PMOS_X + 5, 4))
    if extra_nmos:
        mos(layout, top, 6.0, pmos=False)
    if extra_ptap:
        tap_ring(layout, top, 2 * PMOS_X, "ptap")
    if ptap is not False:
        tap_ring(layout, cell, 0, "ptap", **dict({"net": "VSS"}, **(ptap or {})))
    if ntap is not False:
        tap_ring(layout, cell, PMOS_X, "ntap", **dict({"net": "VDD"}, **(ntap or {})))
    if hier:
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def draw_nested(tmp_path, inner=None, outer=None, outer_first=False, nmos=(0, 6), name="nested.gds"):
    """GDS of cell CELL: a ptap ring (VSS) round the NMOS at 0 inside one round both NMOS.

    inner, outer: dict of tap_ring faults, or False for no ring; outer_first: insert the outer ring's shapes first.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    for ox in nmos:
        mos(layout, top, ox, pmos=False)
    rings = [(inner, INNER), (outer, OUTER)]
    for faults, hole in rings[::-1] if outer_first else rings:
        if faults is not False:
            tap_ring(layout, top, 0, "ptap", hole=hole, **(faults or {}))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def check(path, *rings, cell=CELL):
    return guard_ring.main([path, cell] + list(rings))


# passing rings ---------------------------------------------------------------------------------

def test_both_rings_pass(tmp_path, capsys):
    assert check(draw(tmp_path), "ptap:VSS", "ntap:VDD") == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "ptap:VSS ring 1 loop, Metal1 1 loop, 48 contacts, encloses 1 of 1 NMOS gates, on VSS: PASS"
    assert out[1].startswith("ntap:VDD ring 1 loop") and out[1].endswith("encloses 1 of 1 PMOS gates, on VDD: PASS")
    assert out[-1] == "guard_ring: PASS"


@pytest.mark.parametrize("ring", ["ptap:VSS", "ntap:VDD"])
def test_each_ring_alone_passes(tmp_path, ring):
    assert check(draw(tmp_path), ring) == 0


@pytest.mark.parametrize("label_on", ["pin", "metal2"])
def test_label_on_pin_datatype_or_through_via1_passes(tmp_path, label_on):
    path = draw(tmp_path, ptap={"label_on": label_on}, ntap={"label_on": label_on})
    assert check(path, "ptap:VSS", "ntap:VDD") == 0


def test_rings_in_a_subcell_pass(tmp_path):
    assert check(draw(tmp_path, hier=True), "ptap:VSS", "ntap:VDD") == 0


def test_contacts_exactly_max_gap_apart_pass(tmp_path):
    assert check(draw(tmp_path, ptap={"gap": guard_ring.MAX_CONT_GAP_UM}), "ptap:VSS") == 0


def test_command_line(tmp_path):
    run = subprocess.run([sys.executable, "-m", "kascal.checks.guard_ring", draw(tmp_path), CELL, "ptap:VSS"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == "guard_ring: PASS"


# failing rings ---------------------------------------------------------------------------------

@pytest.mark.parametrize("kind, ring", [("ptap", "ptap:VSS"), ("ntap", "ntap:VDD")])
@pytest.mark.parametrize("fault, reason", [
    ({"activ_gap": True}, "0 closed loops of %s Activ"),               # one grid cut in the Activ loop
    ({"activ_kiss": True}, "0 closed loops of %s Activ"),              # sides meet at a point only
    ({"m1_gap": True}, "0 closed loops of Metal1"),                   # one grid cut in the Metal1 loop
    ({"m1_kiss": True}, "0 closed loops of Metal1"),
    ({"m1_gap": True, "m1_slot": True}, "0 closed loops of Metal1"),
    ({"m1_outer": True}, "without a contact under Metal1"),           # contacts not under the Metal1
    ({"contacts": "no_right"}, "without a contact under Metal1"),     # no contacts along one side
    ({"label_on": None}, "not on a net labelled"),                     # no label at all
    ({"label_on": "device"}, "not on a net labelled"),                 # label on a transistor's source
    ({"net": "GND"}, "not on a net labelled"),                         # ring labelled with another net
])
def test_fault_fails(tmp_path, capsys, kind, ring, fault, reason):
    assert check(draw(tmp_path, **{kind: fault}), ring) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "guard_ring: FAIL"
    assert out[0].startswith(ring + " ")
    reasons = out[0].split(": FAIL: ")[1].split("; ")
    assert len(reasons) == 1 and reason.replace("%s", kind) in reasons[0], out[0]


@pytest.mark.parametrize("kind, ring", [("ptap", "ptap:VSS"), ("ntap", "ntap:VDD")])
def test_ring_missing_fails(tmp_path, capsys, kind, ring):
    assert check(draw(tmp_path, **{kind: False}), ring) == 1
    assert "ring 0 loops" in capsys.readouterr().out


def test_ptap_without_psd_is_no_ptap_ring(tmp_path):
    assert check(draw(tmp_path, ptap={"no_psd": True}), "ptap:VSS") == 1


def test_nmos_outside_the_ring_fails(tmp_path, capsys):
    assert check(draw(tmp_path, extra_nmos=True), "ptap:VSS") == 1
    assert "encloses 1 of 2 NMOS gates" in capsys.readouterr().out


def test_two_rings_of_one_kind_fail(tmp_path, capsys):
    # which of two rings side by side guards what is not decided here: only nested rings share a kind
    assert check(draw(tmp_path, extra_ptap=True), "ptap:VSS") == 1
    assert "2 closed loops of ptap Activ, one expected" in capsys.readouterr().out
    assert check(draw(tmp_path, extra_ptap=True), "ptap:VSS:2") == 1
    assert "not nested" in capsys.readouterr().out


def test_ring_with_nothing_to_guard_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    tap_ring(layout, cell, 0, "ptap")
    path = str(tmp_path / "bare_ring.gds")
    layout.write(path)
    assert check(path, "ptap:VSS") == 1
    assert "no NMOS gate to guard" in capsys.readouterr().out


def test_contacts_just_past_max_gap_fail(tmp_path):
    assert check(draw(tmp_path, ptap={"gap": guard_ring.MAX_CONT_GAP_UM + 0.01}), "ptap:VSS") == 1


@pytest.mark.parametrize("order", [("ptap:VSS", "ntap:VDD"), ("ntap:VDD", "ptap:VSS")])
def test_one_bad_ring_fails_in_either_order(tmp_path, order):
    path = draw(tmp_path, ntap={"m1_gap": True})
    assert check(path, *order) == 1
    path = draw(tmp_path, ptap={"contacts": "no_right"}, name="other.gds")
    assert check(path, *order) == 1


# nested rings ----------------------------------------------------------------------------------

@pytest.fixture(params=[False, True], ids=["inner_first", "outer_first"])
def outer_first(request):
    return request.param


def test_nested_rings_pass(tmp_path, capsys, outer_first):
    assert check(draw_nested(tmp_path, outer_first=outer_first), "ptap:VSS:2") == 0
    assert capsys.readouterr().out.splitlines() == [
        "ptap:VSS:2 ring 2 loops (outer: Metal1 1 loop, 96 contacts, 2 of 2 NMOS gates, on VSS; "
        "inner: Metal1 1 loop, 48 contacts, 1 of 2 NMOS gates, on VSS): PASS", "guard_ring: PASS"]


@pytest.mark.parametrize("ring", ["ptap:VSS", "ptap:VSS:1"])
def test_nested_rings_are_not_one_ring(tmp_path, capsys, outer_first, ring):
    assert check(draw_nested(tmp_path, outer_first=outer_first), ring) == 1
    assert capsys.readouterr().out.splitlines()[0] == (
        "ptap:VSS ring 2 loops: FAIL: 2 closed loops of ptap Activ, one expected")


@pytest.mark.parametrize("faults, ring, reason", [
    ({"outer": {"activ_gap": True}}, "ptap:VSS:2", "1 closed loop of ptap Activ, 2 expected"),
    ({"inner": {"activ_gap": True}}, "ptap:VSS:2", "1 closed loop of ptap Activ, 2 expected"),
    ({"outer": False}, "ptap:VSS:2", "1 closed loop of ptap Activ, 2 expected"),
    ({"outer": False}, "ptap:VSS", "1 NMOS gates outside the ring"),
    ({"nmos": (6,)}, "ptap:VSS:2", "inner: no NMOS gate inside the ring"),              # inner ring round nothing
    ({"inner": {"label_on": None}}, "ptap:VSS:2", "inner: ring Metal1 not on a net labelled VSS"),
    ({"inner": {"net": "GND"}}, "ptap:VSS:2", "inner: ring Metal1 not on a net labelled VSS"),
    ({"outer": {"m1_gap": True}}, "ptap:VSS:2", "outer: 0 closed loops of Metal1"),
    ({"inner": {"contacts": "no_right"}}, "ptap:VSS:2", "inner: 1 stretch(es)"),
])
def test_nested_fault_fails(tmp_path, capsys, outer_first, faults, ring, reason):
    assert check(draw_nested(tmp_path, outer_first=outer_first, **faults), ring) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "guard_ring: FAIL"
    reasons = out[0].split(": FAIL: ")[1].split("; ")
    assert len(reasons) == 1 and reasons[0].startswith(reason), out[0]


@pytest.mark.parametrize("faults", [{}, {"outer": {"m1_gap": True}}, {"inner": {"net": "GND"}}, {"nmos": (6,)}])
def test_nested_lines_do_not_depend_on_drawing_order(tmp_path, capsys, faults):
    lines = []
    for outer_first in (False, True):
        check(draw_nested(tmp_path, outer_first=outer_first, **faults), "ptap:VSS:2")
        lines.append(capsys.readouterr().out)
    assert lines[0] == lines[1]


@pytest.mark.parametrize("ring", ["ptap:VSS:0", "ptap:VSS:x", "ptap:VSS:2:3", "ptap:VSS:", "ptap:VSS:-1",
                                  "ptap:VSS: 2"])
def test_bad_count_is_a_usage_error(tmp_path, ring):
    run = subprocess.run([sys.executable, "-m", "kascal.checks.guard_ring", draw_nested(tmp_path), CELL, ring],
                         capture_output=True, text=True)
    assert run.returncode == 2 and "COUNT a positive integer" in run.stderr and not run.stdout, run.stderr


# unreadable input and usage ----------------------------------------------------------------------

def test_garbage_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert check(str(path), "ptap:VSS") == 1
    assert capsys.readouterr().out.startswith("guard_ring: FAIL: cannot read")


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert check(str(path), "ptap:VSS") == 1


def test_missing_gds_fails(tmp_path, capsys):
    assert check(str(tmp_path / "none.gds"), "ptap:VSS") == 1
    assert capsys.readouterr().out.startswith("guard_ring: FAIL: no file")


def test_wrong_cell_name_fails(tmp_path, capsys):
    assert check(draw(tmp_path), "ptap:VSS", cell="nocell") == 1
    assert "no cell 'nocell'" in capsys.readouterr().out


@pytest.mark.parametrize("ring", ["ptab:VSS", "ptap", "ptap:", ":VSS", "PTAP:VSS", "ptap:V SS", "ptap:VSS:VDD"])
def test_bad_ring_argument_is_a_usage_error(tmp_path, ring):
    assert check(draw(tmp_path), "ptap:VSS", ring) == 2


def test_too_few_arguments_is_a_usage_error(tmp_path):
    assert guard_ring.main([draw(tmp_path), CELL]) == 2
    assert guard_ring.main([]) == 2


# known weakness ------------------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="round a corner the gap is held along the hole's edge: on the "
                   "centre line of a 0.5 um ring contacts may lie up to 2.5 um apart")
def test_bare_corner_longer_than_max_gap_fails(tmp_path):
    # nearest contacts 1.25 um from the corner on either side: 2.34 um apart along the centre line
    assert check(draw(tmp_path, ptap={"corner": 1.25}), "ptap:VSS") == 1
