"""kascal.primitives: mos_row, mos_pair, mos_mirror, tgate, guard_ring."""
import klayout.db as db
import pytest

from kascal import kit
from kascal.primitives import mos_row
from kascal.primitives.guard_ring import guard_ring
from kascal.primitives.mos_mirror import mirror_fingers, mos_mirror
from kascal.primitives.mos_pair import mos_pair, pair_fingers
from kascal.primitives.tgate import tg_fingers, tgate


def centre(fingers, net):
    idx = [i for i, g in enumerate(fingers) if g == net]
    return sum(idx) / len(idx)


@pytest.mark.parametrize("counts, expected", [([2, 2], [0, 1, 1, 0]), ([1, 2], [1, 0, 1]), ([1, 4], [1, 1, 0, 1, 1])])
def test_symmetric_units(counts, expected):
    assert mos_row.symmetric_units(counts) == expected


@pytest.mark.parametrize("counts", [[2, 2], [4, 4], [1, 2], [2, 6], [3, 4], [4, 3]])
def test_symmetric_units_share_the_centre(counts):
    order = mos_row.symmetric_units(counts)
    assert [order.count(k) for k in range(len(counts))] == counts
    assert centre(order, 0) == centre(order, 1) == (len(order) - 1) / 2


@pytest.mark.parametrize("counts", [[1, 1], [3, 5], [-2, 2], [0, 0]])
def test_symmetric_units_refuses(counts):
    with pytest.raises(ValueError):
        mos_row.symmetric_units(counts)


def test_pair_fingers_abba_with_dummies():
    gates, diffs = pair_fingers(2)
    assert gates == ["off", "ga", "ga", "gb", "gb", "gb", "gb", "ga", "ga", "off"]
    assert diffs == ["s", "s", "da", "s", "db", "s", "db", "s", "da", "s", "s"]
    assert centre(gates, "ga") == centre(gates, "gb")


def test_mirror_fingers_one_to_two():
    gates, diffs = mirror_fingers(1, 2, "VSS")
    assert gates == ["VSS"] + ["dref"] * 6 + ["VSS"]
    assert diffs.count("dout") == 2 and diffs.count("dref") == 1
    assert centre(diffs, "dout") == centre(diffs, "dref")


def test_tg_fingers_half_size_dummy_on_b():
    gates, diffs = tg_fingers(4, "clk", "dn")
    assert gates == ["dn", "dn", "clk", "clk", "clk", "clk"]
    assert diffs == ["b", "b", "b", "a", "b", "a", "b"]


@pytest.mark.parametrize("fingers", [0, 1, 3])
def test_tg_fingers_refuses_odd(fingers):
    with pytest.raises(ValueError):
        tg_fingers(fingers, "clk", "dn")


def test_row_refuses_bad_input():
    layout = kit.new_layout()
    cell = layout.create_cell("x")
    with pytest.raises(ValueError):
        mos_row.draw_row(cell, "nmos", 1.0, 0.13, ["g"], ["s"])            # one diffusion short
    with pytest.raises(ValueError):
        mos_row.draw_row(cell, "nmos", 0.25, 0.13, ["g"], ["s", "d"])      # dog-bone finger
    with pytest.raises(ValueError):
        mos_row.draw_row(cell, "jfet", 1.0, 0.13, ["g"], ["s", "d"])
    with pytest.raises(ValueError):
        mos_row.draw_row(cell, "nmos", 1.0, 0.13, ["g"], ["s", "d"], gate_order=["x"])


def labels(cell):
    layout = cell.layout()
    found = set()
    for name in ("Metal1", "Metal2", "Metal3"):
        for s in cell.shapes(kit.layer(layout, name, kit.TEXT)).each():
            found.add(s.text.string)
    return found


def one_loop(cell, layer_name):
    """Pieces of the merged layer, and holes of the largest piece."""
    region = db.Region(cell.begin_shapes_rec(kit.layer(cell.layout(), layer_name))).merged()
    polys = sorted(region.each(), key=lambda p: p.area(), reverse=True)
    return len(polys), polys[0].holes()


def test_pair_ports_and_ring():
    layout = kit.new_layout()
    cell = mos_pair(layout, "p", "nmos", 2.5, 0.5, 2)
    assert labels(cell) == {"da", "db", "ga", "gb", "s", "VSS"}
    assert [c.name for c in layout.top_cells()] == ["p"]


def test_pair_needs_a_unit():
    with pytest.raises(ValueError):
        mos_pair(kit.new_layout(), "p", "nmos", 2.5, 0.5, 0)


def test_mirror_ports():
    layout = kit.new_layout()
    assert labels(mos_mirror(layout, "m", "pmos", 2.5, 0.5, 2, 1)) == {"dref", "dout", "VDD"}
    with pytest.raises(ValueError):
        mos_mirror(layout, "m2", "nmos", 2.0, 1.0, 0, 2)


def test_tgate_ports_and_one_top_cell():
    layout = kit.new_layout()
    cell = tgate(layout, "t", 2.0, 5.0, 0.13, 2)
    assert labels(cell) == {"a", "b", "clk", "clkb", "dn", "dp", "VDD", "VSS"}
    assert [c.name for c in layout.top_cells()] == ["t"]


def test_guard_ring_is_one_closed_loop():
    layout = kit.new_layout()
    cell = layout.create_cell("r")
    guard_ring(cell, "ptap", 0, 0, 5, 3)
    for name in ("Activ", "Metal1", "pSD"):
        pieces, holes = one_loop(cell, name)
        assert (pieces, holes) == (1, 1), name
    conts = db.Region(cell.begin_shapes_rec(kit.layer(layout, "Cont")))
    assert conts.count() > 20


@pytest.mark.parametrize("args", [("nwell", 0, 0, 5, 3), ("ptap", 0, 0, 0, 3), ("ptap", 0, 0, 5, -1)])
def test_guard_ring_refuses(args):
    layout = kit.new_layout()
    with pytest.raises(ValueError):
        guard_ring(layout.create_cell("r"), *args)


def test_guard_ring_too_thin():
    layout = kit.new_layout()
    with pytest.raises(ValueError):
        guard_ring(layout.create_cell("r"), "ntap", 0, 0, 5, 3, width=0.5)


def test_every_cell_with_mos_declares_its_rings():
    # make check-rings runs on the cells that declare RINGS; one that forgot would be skipped
    from kascal import cells
    for name in cells.CELLS:
        layout = kit.new_layout()
        cell = cells.build(name, layout)
        gates = db.Region(cell.begin_shapes_rec(kit.layer(layout, "GatPoly")))
        kinds = sorted(r.split(":")[0] for r in cells.rings(name))
        if gates.is_empty():
            assert kinds == [], name
        else:
            pmos = not (gates & db.Region(cell.begin_shapes_rec(kit.layer(layout, "NWell")))).is_empty()
            nmos = not (gates - db.Region(cell.begin_shapes_rec(kit.layer(layout, "NWell")))).is_empty()
            assert kinds == sorted((["ptap"] if nmos else []) + (["ntap"] if pmos else [])), name
