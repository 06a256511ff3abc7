"""Own checks: kascal.checks.cap_hand and kascal.checks.cell_files."""
import math
import textwrap

import pytest

from kascal.checks import cap_hand, cell_files
from kascal.primitives.cap_array import unit_capacitance_f

UNIT_FF = unit_capacitance_f(12.0) * 1e15        # 217.92 fF by hand: 144 x 1.5 + 48 x 0.04


def log_text(scale=None):
    """A bench log with every figure at its hand value, one figure scaled if asked."""
    scale = scale or {}
    lines = ["Circuit: cap_ratio", "Doing analysis at TEMP = 27.000000"]
    for name, (units, _) in cap_hand.FIGURES.items():
        lines.append("%s = %.6f" % (name, units * UNIT_FF * scale.get(name, 1.0)))
    lines.append("err_pct = 0")
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return cap_hand.main([str(path)])


def test_hand_value_of_a_unit():
    assert UNIT_FF == pytest.approx(217.92, abs=1e-9)


def test_hand_values_pass(tmp_path):
    assert run(tmp_path, log_text()) == 0


@pytest.mark.parametrize("name", ["c1_ff", "c2_cc4_ff", "c3_cc8_c3_ff"])
@pytest.mark.parametrize("dev_pct, code", [(2.99, 0), (3.01, 1), (-2.99, 0), (-3.01, 1)])
def test_just_inside_and_just_past_three_percent(tmp_path, name, dev_pct, code):
    assert run(tmp_path, log_text({name: 1 + dev_pct / 100})) == code


def test_factor_of_two_fails(tmp_path):
    # a bench that measured C1 + C2 together, or half of it, must not pass
    assert run(tmp_path, log_text({"c2_ff": 2.0})) == 1
    assert run(tmp_path, log_text({"c1_cc4_ff": 0.5})) == 1


def test_missing_log_fails(tmp_path):
    assert cap_hand.main([str(tmp_path / "none.log")]) == 1


def test_missing_figure_fails(tmp_path):
    text = "\n".join(l for l in log_text().splitlines() if not l.startswith("c2_ff"))
    assert run(tmp_path, text) == 1


@pytest.mark.parametrize("bad", ["c2_ff = 17x3.2", "c2_ff = nan", "c2_ff = inf"])
def test_garbled_figure_fails(tmp_path, bad):
    text = "\n".join(bad if l.startswith("c2_ff") else l for l in log_text().splitlines())
    assert run(tmp_path, text) == 1


def test_figure_printed_twice_fails(tmp_path):
    assert run(tmp_path, log_text() + "c1_ff = 1743.36\n") == 1


def test_no_argument_is_a_usage_error():
    assert cap_hand.main([]) == 2


# cell_files ----------------------------------------------------------------------------------

CELL_SRC = textwrap.dedent('''
    def build(layout):
        top = layout.create_cell("{name}")
        {extra}
        return top
''')


def tree(tmp_path, cells):
    """A made-up project: kascal/cells/NAME.py for each (name, source)."""
    d = tmp_path / "kascal" / "cells"
    d.mkdir(parents=True)
    (d / "__init__.py").write_text("")
    for name, src in cells.items():
        (d / (name + ".py")).write_text(src)
    return tmp_path


def test_one_cell_named_as_its_file_passes(tmp_path):
    root = tree(tmp_path, {"cap_x": CELL_SRC.format(name="cap_x", extra="")})
    assert cell_files.problems(root) == []


def test_two_top_cells_fail(tmp_path):
    src = CELL_SRC.format(name="cap_x", extra='layout.create_cell("cap_y")')
    root = tree(tmp_path, {"cap_x": src})
    assert len(cell_files.problems(root)) == 1


def test_cell_named_apart_from_its_file_fails(tmp_path):
    root = tree(tmp_path, {"cap_x": CELL_SRC.format(name="cap_y", extra="")})
    assert len(cell_files.problems(root)) == 1


def test_no_build_function_fails(tmp_path):
    root = tree(tmp_path, {"cap_x": "X = 1\n"})
    with pytest.raises(ValueError):
        cell_files.problems(root)


def test_no_cells_fails(tmp_path):
    assert cell_files.problems(tree(tmp_path, {})) != []


@pytest.mark.parametrize("size, count", [(cell_files.MAX_BYTES - 1, 0), (cell_files.MAX_BYTES, 1)])
def test_file_size_limit(tmp_path, size, count):
    root = tree(tmp_path, {"cap_x": CELL_SRC.format(name="cap_x", extra="")})
    big = root / "kascal" / "big.py"
    big.write_text("#" * (size - 1) + "\n")
    assert len(cell_files.oversized(root)) == count
    assert len(cell_files.problems(root)) == count


def test_project_tree_passes():
    assert cell_files.main(["."]) == 0
