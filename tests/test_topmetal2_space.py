"""kascal.checks.topmetal2_space on TopMetal2 drawn here and on the cap arrays."""
import klayout.db as db
import pytest

from kascal import cells, kit
from kascal.checks import topmetal2_space


def draw(tmp_path, rects, name="t"):
    layout = kit.new_layout()
    cell = layout.create_cell(name)
    for x1, y1, x2, y2 in rects:
        cell.shapes(kit.layer(layout, "TopMetal2")).insert(db.Box(kit.um(x1), kit.um(y1), kit.um(x2), kit.um(y2)))
    path = tmp_path / ("%s.gds" % name)
    layout.write(str(path))
    return str(path)


def check(path, name="t"):
    return topmetal2_space.main([path, name])


def strips(width, space, run, shift=0.0):
    return [(0, 0, width, run), (width + space, shift, 2 * width + space, run + shift)]


def test_limits_are_the_kits():
    assert (topmetal2_space.SPACE_UM, topmetal2_space.WIDE_UM, topmetal2_space.RUN_UM) == (5.0, 5.0, 50.0)


def test_run_of_50_um_passes(tmp_path):
    assert check(draw(tmp_path, strips(12.2, 2.8, 50.0))) == 0


def test_run_just_over_50_um_fails(tmp_path, capsys):
    assert check(draw(tmp_path, strips(12.2, 2.8, 50.01))) == 1
    out = capsys.readouterr().out.splitlines()
    # hand: 2.8 um apart over the strips' whole 50.01 um, the gap's centre at (13.6, 25.005)
    assert out[0] == "t: TM2.bR at (13.60, 25.00): 2.800 um apart over 50.010 um, under 5.0 um beside a line over 5.0 um wide"
    assert out[-1] == "topmetal2_space: FAIL"


@pytest.mark.parametrize("shift, code", [(10.0, 0), (9.99, 1), (-10.0, 0), (-9.99, 1)])
def test_run_is_the_overlap_of_the_sides(tmp_path, shift, code):
    # 60 um strips shifted by 10 um face each other over 50 um
    assert check(draw(tmp_path, strips(12.2, 2.8, 60.0, shift))) == code


def test_space_of_5_um_passes(tmp_path):
    assert check(draw(tmp_path, strips(10.0, 5.0, 90.0))) == 0


def test_space_just_under_5_um_fails(tmp_path):
    assert check(draw(tmp_path, strips(10.0, 4.99, 90.0))) == 1


@pytest.mark.parametrize("wide_first", [True, False])
def test_line_of_5_um_beside_a_narrow_one_passes(tmp_path, wide_first):
    rects = [(0, 0, 5.0, 60.0), (7.8, 0, 9.8, 60.0)]
    assert check(draw(tmp_path, rects if wide_first else rects[::-1])) == 0


@pytest.mark.parametrize("wide_first", [True, False])
def test_line_just_over_5_um_beside_a_narrow_one_fails(tmp_path, wide_first):
    rects = [(0, 0, 5.01, 60.0), (7.81, 0, 9.81, 60.0)]
    assert check(draw(tmp_path, rects if wide_first else rects[::-1])) == 1


@pytest.mark.parametrize("wide_left", [True, False])
def test_narrow_line_on_either_side_of_a_wide_one(tmp_path, wide_left):
    rects = [(0, 0, 12.0, 60.0), (14.0, 0, 16.0, 60.0)] if wide_left else [(0, 0, 2.0, 60.0), (4.0, 0, 16.0, 60.0)]
    assert check(draw(tmp_path, rects)) == 1


def test_two_narrow_lines_pass(tmp_path):
    assert check(draw(tmp_path, strips(4.0, 2.0, 200.0))) == 0


def test_one_line_of_each_pair_is_reported(tmp_path, capsys):
    rects = [(0, 0, 12.2, 60.0), (15.0, 0, 27.2, 60.0), (30.0, 0, 42.2, 60.0)]
    assert check(draw(tmp_path, rects)) == 1
    assert "3 TopMetal2 pieces, 2 pairs under TM2.bR" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert check(str(tmp_path / "none.gds")) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "topmetal2_space: FAIL"


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a GDS file\n")
    assert check(str(path)) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "topmetal2_space: FAIL"


def test_missing_cell_fails(tmp_path, capsys):
    assert check(draw(tmp_path, strips(12.2, 2.8, 50.0)), "other") == 1
    assert capsys.readouterr().out.splitlines()[-1] == "topmetal2_space: FAIL"


def test_wrong_argument_count_is_a_usage_error(capsys):
    assert topmetal2_space.main(["only.gds"]) == 2
    assert capsys.readouterr().out.splitlines()[-1] == "topmetal2_space: FAIL"


@pytest.mark.parametrize("name", ["cap_cc4", "cap_cc8", "cap_cc8_c3"])
def test_cap_arrays_as_drawn_pass(name):
    layout = kit.new_layout()
    cell = cells.build(name, layout)
    assert topmetal2_space.findings(layout, cell) == []
