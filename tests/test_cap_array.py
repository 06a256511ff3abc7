"""kascal.primitives.cap_array: placement, refusals, and the drawn cell."""
import klayout.db as db
import pytest

from kascal import kit
from kascal.primitives import cap_array as ca


def centroid(grid, cap):
    cells = [(r, c) for r, row in enumerate(grid) for c, v in enumerate(row) if v == cap]
    return (sum(r for r, _ in cells) / len(cells), sum(c for _, c in cells) / len(cells))


def test_eight_plus_eight_is_a_checkerboard():
    grid = ca.core_placement([8, 8])
    assert len(grid) == 4 and len(grid[0]) == 4
    for r in range(4):
        for c in range(4):
            assert grid[r][c] == (r + c) % 2
    assert centroid(grid, 0) == centroid(grid, 1) == (1.5, 1.5)


def test_four_plus_four():
    grid = ca.core_placement([4, 4])
    assert (len(grid), len(grid[0])) == (2, 4)
    assert centroid(grid, 0) == centroid(grid, 1) == (0.5, 1.5)


@pytest.mark.parametrize("counts", [[12, 4], [4, 12], [8, 4, 4], [4, 4, 8], [6, 6, 4]])
def test_even_splits_share_the_centroid(counts):
    grid = ca.core_placement(counts)
    rows, cols = len(grid), len(grid[0])
    for cap, n in enumerate(counts):
        assert sum(row.count(cap) for row in grid) == n
        assert centroid(grid, cap) == pytest.approx(((rows - 1) / 2, (cols - 1) / 2))


@pytest.mark.parametrize("counts", [[7, 9], [8, 7], [9, 7], [8, 8, 1], [8], [2, 2, 2, 2], [0, 8], [-2, 8], [8.0, 8]])
def test_splits_it_cannot_place_fail(counts):
    with pytest.raises(ca.PlacementError):
        ca.core_placement(counts)


def test_no_even_column_core():
    with pytest.raises(ca.PlacementError):
        ca.core_shape(6 * 0 + 2 * 1 - 1)   # one unit


@pytest.mark.parametrize("unit", [0.0, -12.0])
def test_zero_or_negative_unit_fails(unit):
    with pytest.raises(ValueError, match="positive"):
        ca.cap_array(kit.new_layout(), "x", [8, 8], unit_um=unit)


def test_unit_just_under_144_um2_fails():
    with pytest.raises(ValueError, match="R3"):
        ca.cap_array(kit.new_layout(), "x", [8, 8], unit_um=11.995)


def test_unit_just_over_mim_g_fails():
    with pytest.raises(ValueError, match="MIM.g"):
        ca.cap_array(kit.new_layout(), "x", [4, 4], unit_um=75.005)


def test_pitch_too_tight_fails():
    with pytest.raises(ValueError, match="pitch"):
        ca.cap_array(kit.new_layout(), "x", [4, 4], unit_um=12.0, pitch_um=14.995)


def _mims(cell):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(kit.layer(layout, "MIM")))


def _labels(cell):
    layout = cell.layout()
    names = {}
    for metal in ("Metal4", "Metal5"):
        for shape in cell.shapes(kit.layer(layout, metal, kit.TEXT)).each():
            names[shape.text.string] = metal
    return names


def test_drawn_cc8():
    layout = kit.new_layout()
    cell = ca.cap_array(layout, "cc8", [8, 8], unit_um=12.0)
    mims = _mims(cell)
    assert mims.count() == 36                       # 16 matched + 20 dummies
    for poly in mims.each():
        assert poly.area() == 144_000_000           # 12 x 12 um in nm2
    assert _labels(cell) == {"c1b": "Metal4", "c2b": "Metal4", "top": "Metal4", "VSS": "Metal5"}
    # the TopMetal2 shield covers every MIM whole: its 2.8 um slits and its 2 um cut lie over
    # the 3 um gaps
    tm2 = db.Region(cell.begin_shapes_rec(kit.layer(layout, "TopMetal2")))
    assert (mims - tm2).is_empty()
    assert (tm2 & mims).area() == mims.area()
    # six columns in two pieces of 45.9 um each (TM2.bR.cr 50 um), cut over the gap at 42..45 um
    pieces = sorted((b.left, b.bottom, b.right, b.top) for b in (q.bbox() for q in tm2.merged().each()))
    assert len(pieces) == 12
    assert {(bottom, top) for _, bottom, _, top in pieces} == {(-3400, 42500), (44500, 90400)}


@pytest.mark.parametrize("unit, fails", [(13.36, False), (13.37, True)])
def test_topmetal2_piece_just_over_the_run_fails(unit, fails):
    # each piece is 3 x unit + 9.9 um long: 49.98 um, then 50.01 um
    if fails:
        with pytest.raises(ValueError, match="TM2.bR.cr"):
            ca.cap_array(kit.new_layout(), "x", [8, 8], unit_um=unit)
    else:
        ca.cap_array(kit.new_layout(), "x", [8, 8], unit_um=unit)


def test_three_capacitors_get_three_ports():
    layout = kit.new_layout()
    cell = ca.cap_array(layout, "cc844", [8, 4, 4], unit_um=12.0)
    assert set(_labels(cell)) == {"c1b", "c2b", "c3b", "top", "VSS"}


def test_sigma_of_the_ratio_matches_the_plan():
    # architecture 1.5: 12 x 12 um units, 8 + 8: sigma(C2/C1) = 0.042 %
    assert ca.sigma_ratio_pct(12.0, 8) == pytest.approx(0.0417, abs=0.0005)


def test_unit_capacitance_by_hand():
    # 144 um2 x 1.5 fF/um2 + 48 um x 40 aF/um = 217.92 fF
    assert ca.unit_capacitance_f(12.0) == pytest.approx(217.92e-15, rel=1e-9)


# the ring capacitor of cap_cc8_c3 -------------------------------------------------------------

def _ring(pairs):
    return [ij for _, a, b in pairs for ij in (a, b)]


def test_ring_places_of_cc8_c3():
    grid = ca.core_placement([8, 8])
    pairs = ca.ring_places(4, 4, 8)
    places = _ring(pairs)
    assert len(set(places)) == 8
    assert all(i in (0, 5) or j in (0, 5) for i, j in places)
    # no pair spans the centre gap of the lowest ring row, where the exit of `top` runs
    assert not {(0, 2), (0, 3)} <= set(places)
    # each pair is two neighbours, and its image through the centre is a pair too
    for _, (i1, j1), (i2, j2) in pairs:
        assert abs(i1 - i2) + abs(j1 - j2) == 1
    assert {(5 - i, 5 - j) for i, j in places} == set(places)
    ca.check_ring(grid, pairs)


@pytest.mark.parametrize("count", [0, 6, 7, 9, 16])
def test_ring_counts_it_cannot_place_fail(count):
    with pytest.raises(ca.PlacementError):
        ca.ring_places(4, 4, count)


def test_narrow_core_has_no_ring_pairs():
    with pytest.raises(ca.PlacementError):
        ca.ring_places(4, 2, 8)


def test_ring_off_the_centroid_fails():
    grid = ca.core_placement([8, 8])
    pairs = ca.ring_places(4, 4, 8)
    pairs[1] = ("top", (5, 1), (5, 2))          # the top pair no longer the bottom pair's image
    with pytest.raises(ca.PlacementError, match="centroid"):
        ca.check_ring(grid, pairs)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_ring_facing_one_capacitor_more_fails(first, second):
    # a core whose corners are all one capacitor: the corner-adjacent ring places face it alone
    grid = [[first, second, second, first], [second, first, first, second],
            [second, first, first, second], [first, second, second, first]]
    pairs = [("bottom", (0, 1), (0, 4)), ("top", (5, 4), (5, 1)),
             ("left", (1, 0), (4, 0)), ("right", (4, 5), (1, 5))]
    with pytest.raises(ca.PlacementError, match="unequally"):
        ca.check_ring(grid, pairs)


def test_ring_place_in_the_core_fails():
    grid = ca.core_placement([8, 8])
    pairs = ca.ring_places(4, 4, 8)
    pairs[0] = ("bottom", (1, 1), (1, 2))
    with pytest.raises(ca.PlacementError):
        ca.check_ring(grid, pairs)


def test_ring_place_given_twice_fails():
    grid = ca.core_placement([8, 8])
    pairs = ca.ring_places(4, 4, 8)
    pairs[0] = ("bottom", (0, 1), (0, 1))
    with pytest.raises(ca.PlacementError, match="twice"):
        ca.check_ring(grid, pairs)


def test_drawn_cc8_c3():
    layout = kit.new_layout()
    cell = ca.cap_array(layout, "cc8c3", [8, 8], unit_um=12.0, ring_units=8)
    mims = _mims(cell)
    assert mims.count() == 36
    assert _labels(cell) == {"c1b": "Metal4", "c2b": "Metal4", "top": "Metal4", "c3t": "Metal4",
                             "c3b": "Metal4", "VSS": "Metal5"}
    # same outline as cap_cc8: C3 costs no area
    plain = ca.cap_array(layout, "cc8", [8, 8], unit_um=12.0)
    assert cell.dbbox() == plain.dbbox()
    # no TopVia2 ties a C3 top plate to the shield; twelve dummies keep theirs
    tv2 = db.Region(cell.begin_shapes_rec(kit.layer(layout, "TopVia2")))
    p = 15.0
    tied = 0
    for i in range(6):
        for j in range(6):
            if 1 <= i <= 4 and 1 <= j <= 4:
                continue
            unit = db.Region(db.Box(kit.um(j * p), kit.um(i * p), kit.um(j * p + 12), kit.um(i * p + 12)))
            on = not (tv2 & unit).is_empty()
            assert on == ((i, j) not in _ring(ca.ring_places(4, 4, 8))), (i, j)
            tied += on
    assert tied == 12
