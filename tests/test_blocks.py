"""kascal.blocks (ota_miller, bias_gen) and the pieces they added: device_fingers, the rppd
primitive, the routing channel; each block drawn from the design file and from edited copies."""
import shutil
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from kascal import cells, kit, route
from kascal.blocks import bias_gen, ota_miller
from kascal.primitives import mos_row
from kascal.primitives.resistor import rppd
from kascal.sizing import design

ROOT = Path(__file__).resolve().parents[1]


# ---- device_fingers ----------------------------------------------------------------------------

def test_device_fingers_even_devices_share_the_source_with_rail_dummies():
    gates, diffs = mos_row.device_fingers([("a", "g", 2), ("b", "g", 4)], "VSS", dummy_gate="VSS")
    assert gates == ["VSS"] + ["g"] * 6 + ["VSS"]
    assert diffs == ["VSS", "VSS", "a", "VSS", "b", "VSS", "b", "VSS", "VSS"]


@pytest.mark.parametrize("order", [0, 1])
def test_device_fingers_puts_the_odd_device_first_in_either_order(order):
    devices = [("tail", "nb", 3), ("d7", "nb", 6)]
    gates, diffs = mos_row.device_fingers(devices if order == 0 else devices[::-1], "VSS", dummy_gate="VSS")
    # the odd device's lone drain column is the row's left end: no dummy there (it would sit on tail)
    assert diffs[:5] == ["tail", "VSS", "tail", "VSS", "d7"]
    assert gates == ["nb"] * 9 + ["VSS"]
    assert diffs[-2:] == ["VSS", "VSS"]


def test_device_fingers_no_dummy_at_a_non_rail_source():
    gates, diffs = mos_row.device_fingers([("out", "vcas", 2)], "d7")
    assert (gates, diffs) == (["vcas", "vcas"], ["d7", "out", "d7"])


@pytest.mark.parametrize("devices", [[("a", "g", 1), ("b", "g", 3)], [("a", "g", 0)]])
def test_device_fingers_refuses(devices):
    with pytest.raises(ValueError):
        mos_row.device_fingers(devices, "VSS")


# ---- rppd primitive ----------------------------------------------------------------------------

def test_rppd_heads_below_and_above_the_body():
    layout = kit.new_layout()
    cell = layout.create_cell("r")
    res = rppd(cell, 0.0, 0.0, 0.5, 10.5)
    assert res["a"][3] < 0.0 < 10.5 < res["b"][1]
    x1, y1, x2, y2 = res["outline"]
    assert x1 <= res["a"][0] and res["b"][2] <= x2 + 0.1 and y1 < res["a"][1] and res["b"][3] < y2 + 0.1
    # the body is the PCell's: its PolyRes marker is w x l
    marker = db.Region(cell.begin_shapes_rec(layout.layer(128, 0)))
    assert marker.area() * layout.dbu ** 2 == pytest.approx(0.5 * 10.5)


def test_rppd_lying_has_head_a_left_and_head_b_right_of_the_body():
    layout = kit.new_layout()
    cell = layout.create_cell("r")
    res = rppd(cell, 2.0, 1.0, 0.5, 17.5, horizontal=True)
    marker = db.Region(cell.begin_shapes_rec(layout.layer(128, 0)))
    body = marker.bbox().to_dtype(layout.dbu)
    assert (body.left, body.bottom, body.right, body.top) == pytest.approx((2.0, 1.0, 19.5, 1.5))
    assert res["a"][2] < 2.0 and res["b"][0] > 19.5
    for head in ("a", "b"):
        assert res[head][1] < 1.25 < res[head][3]
    x1, y1, x2, y2 = res["outline"]
    assert x1 < res["a"][0] and res["b"][2] < x2 and y1 < 1.0 and 1.5 < y2


@pytest.mark.parametrize("w, l, bends", [(0.4, 10.0, 0), (0.5, 0.4, 0), (0.5, 10.0, 1)])
def test_rppd_refuses(w, l, bends):
    layout = kit.new_layout()
    with pytest.raises(ValueError):
        rppd(layout.create_cell("r"), 0.0, 0.0, w, l, bends)


# ---- channel -----------------------------------------------------------------------------------

def test_channel_refuses_a_net_twice():
    layout = kit.new_layout()
    with pytest.raises(ValueError):
        route.Channel(layout.create_cell("c"), 0.0, ["a", "b", "a"])


def test_channel_track_meets_metal3_area_and_lands_one_via_per_tap():
    layout = kit.new_layout()
    cell = layout.create_cell("c")
    ch = route.Channel(cell, 0.0, ["a", "b"])
    ch.tap("b", -5.0, 1.0, 1.3)
    ch.tap("a", -5.0, 3.0, 3.3)
    ch.tap("a", -5.0, 8.0, 8.3)
    ch.finish()
    m3 = [s.bbox() for s in cell.shapes(kit.layer(layout, "Metal3")).each()]
    areas = sorted(b.width() * b.height() * layout.dbu ** 2 for b in m3)
    assert len(m3) == 2 and areas[0] >= 0.144          # M3.d
    assert cell.shapes(kit.layer(layout, "Via2")).size() == 3
    tall = max(m3, key=lambda b: b.height())
    assert tall.center().x * layout.dbu == pytest.approx(ch.x("a"))
    assert tall.bottom * layout.dbu < 3.15 and tall.top * layout.dbu > 8.15


# ---- the blocks --------------------------------------------------------------------------------

def top_labels(cell, layout):
    """Texts on the metals' text and pin datatypes of the top cell alone."""
    found = set()
    for name in kit.METAL_NUMBERS:
        for purpose in (kit.TEXT, kit.PIN):
            for s in cell.shapes(kit.layer(layout, name, purpose)).each():
                if s.is_text():
                    found.add(s.text.string)
    return found


def subckt_ports(cell):
    text = (ROOT / "build" / "netlist" / ("%s.spice" % cell)).read_text()
    line = next(l for l in text.splitlines() if l.lower().startswith(".subckt %s " % cell))
    return set(line.split()[2:])


@pytest.mark.parametrize("name", ["ota_miller", "bias_gen"])
def test_block_labels_exactly_its_schematic_ports_in_the_top_cell(name):
    layout = kit.new_layout()
    cell = cells.build(name, layout)
    assert top_labels(cell, layout) == subckt_ports(name)
    # no label below the top cell: a label in a row cell would name a net the schematic lacks
    for index in cell.each_child_cell():
        child = layout.cell(index)
        if not child.is_pcell_variant() and child.name.startswith(name):
            assert top_labels(child, layout) == set(), child.name


@pytest.mark.parametrize("name", ["ota_miller", "bias_gen"])
def test_block_declares_rings_for_the_devices_it_holds(name):
    kinds = sorted(r.split(":")[0] for r in cells.rings(name))
    assert kinds == ["ntap", "ptap"]
    assert name in cells.with_rings()


@pytest.fixture
def design_copy(tmp_path):
    path = tmp_path / "ota_miller.yaml"
    shutil.copy(ROOT / "design" / "ota_miller.yaml", path)
    return path


def edit(path, cell, name, **values):
    data = design.load(path)
    data["cells"][cell][name].update(values)
    path.write_text(yaml.safe_dump(data))


def mim_area_um2(layout, cell):
    return db.Region(cell.begin_shapes_rec(kit.layer(layout, "MIM"))).area() * layout.dbu ** 2


def test_ota_cc_follows_the_design_file(design_copy):
    unit = design.load(design_copy)["cells"]["ota_miller"]["XCC1"]
    layout = kit.new_layout()
    full = mim_area_um2(layout, ota_miller.build(layout, design_copy))
    for k in range(1, 5):
        edit(design_copy, "ota_miller", "XCC%d" % k, w=7.0, l=7.0)
    layout = kit.new_layout()
    quarter = mim_area_um2(layout, ota_miller.build(layout, design_copy))
    assert full == pytest.approx(4 * unit["w"] * unit["l"]) and quarter == pytest.approx(4 * 49.0)


def test_ota_area_holds_the_redraw():
    # issue 17: 2377.6 um2 reached (doc/ota_layout.md), against 2750 um2 in architecture 1.6
    layout = kit.new_layout()
    box = ota_miller.build(layout).dbbox()
    assert box.width() * box.height() <= 2377.6 + 0.05


def test_ota_draws_cc_of_a_quarter_too(design_copy):
    # the cc_quarter fault's units: the top-plate tab and Rz must still find their places
    for k in range(1, 5):
        edit(design_copy, "ota_miller", "XCC%d" % k, w=7.37, l=7.37)
    layout = kit.new_layout()
    cell = ota_miller.build(layout, design_copy)
    assert mim_area_um2(layout, cell) == pytest.approx(4 * 7.37 ** 2)


@pytest.mark.parametrize("cell, edits", [
    ("ota_miller", {"XM7": {"w": 4.0, "l": 2.0}}),                  # XM5 and XM7 share a row
    ("ota_miller", {"XM1": {"m": 3}, "XM2": {"m": 3}}),             # mos_pair: units of two fingers
    ("ota_miller", {"XM2": {"m": 6}}),                              # the pair's two sides alike
    ("ota_miller", {"XM4": {"m": 6}}),                              # 6/4: no whole mirror ratio
    ("bias_gen", {"XMP3": {"l": 2.0}}),                             # one row of PMOS mirror devices
    ("bias_gen", {"XMD1": {"m": 2}}),                               # the diode stack: one finger each
])
def test_block_refuses_sizes_it_cannot_draw_as_planned(design_copy, cell, edits):
    for name, values in edits.items():
        edit(design_copy, cell, name, **values)
    module = ota_miller if cell == "ota_miller" else bias_gen
    with pytest.raises(ValueError):
        module.build(kit.new_layout(), design_copy)


def test_ota_refuses_a_cc_that_is_no_square(design_copy):
    data = design.load(design_copy)
    del data["cells"]["ota_miller"]["XCC4"]
    design_copy.write_text(yaml.safe_dump(data))
    with pytest.raises(ValueError):
        ota_miller.build(kit.new_layout(), design_copy)


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(OSError):
        bias_gen.build(kit.new_layout(), tmp_path / "none.yaml")


def test_unknown_cell_name():
    with pytest.raises(KeyError):
        cells.build("nokit_cell", kit.new_layout())
