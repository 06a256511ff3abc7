"""kascal.checks.cell_list (design review R14): the project as it stands, its three failing cases on
copies of signoff/ with one edit each, and missing or garbled inputs."""
import re
import shutil
from pathlib import Path

import pytest

from kascal import cells
from kascal.checks import cell_list

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def copy(tmp_path):
    """signoff/ of the project (configurations, limits, pending) copied under tmp_path."""
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def run(root, capsys):
    code = cell_list.main([str(root)])
    return code, capsys.readouterr().out.splitlines()


def test_the_project_passes(capsys):
    assert run(ROOT, capsys) == (0, ["cell_list: PASS"])


def test_configured_cell_neither_drawn_nor_pending_fails(copy, capsys):
    assert "phase_drv" not in cells.names()
    pending = copy / "signoff" / "pending"
    line = next(l for l in pending.read_text().splitlines(True) if l.startswith("kascal:cell:phase_drv "))
    edit(pending, line, "")
    assert run(copy, capsys) == (1, [
        "cell_list: phase_drv: named by mismatch_amp.toml, supply_case.toml, but kascal does not draw it and signoff/pending "
        "holds no kascal:cell:phase_drv", "cell_list: FAIL"])


def test_pending_line_left_for_a_drawn_cell_fails(copy, capsys):
    assert "ota_miller" in cells.names()
    with open(copy / "signoff" / "pending", "a") as f:
        f.write("kascal:cell:ota_miller   the OTA: not drawn\n")
    assert run(copy, capsys) == (1, [
        "cell_list: ota_miller: kascal draws it, but signoff/pending still holds kascal:cell:ota_miller",
        "cell_list: FAIL"])


def test_drawn_cell_in_no_configuration_fails(copy, capsys):
    assert "tg_min" in cells.names()
    config = copy / "signoff" / "primitives.toml"
    edit(config, ', "tg_min"]', "]")
    edit(config, '[[cell]]\nname = "tg_min"\nparasitics = "rc"\n', "")
    assert run(copy, capsys) == (1, ["cell_list: tg_min: kascal draws it, but no signoff configuration names it",
                                     "cell_list: FAIL"])


def test_a_cell_named_by_a_cell_entry_alone_is_configured(copy, capsys):
    config = copy / "signoff" / "primitives.toml"
    edit(config, ', "tg_min"]', "]")
    assert run(copy, capsys) == (0, ["cell_list: PASS"])


def test_each_disagreement_is_named_in_one_run():
    named = {"a": ["x.toml"], "b": ["x.toml", "y.toml"]}
    assert cell_list.problems(named, ["b", "c"], ["b"]) == [
        "a: named by x.toml, but kascal does not draw it and signoff/pending holds no kascal:cell:a",
        "b: kascal draws it, but signoff/pending still holds kascal:cell:b",
        "c: kascal draws it, but no signoff configuration names it"]


def test_missing_pending_fails(copy, capsys):
    (copy / "signoff" / "pending").unlink()
    code, out = run(copy, capsys)
    assert code == 1 and out[0].startswith("cell_list: FAIL: ") and "pending" in out[0]


def test_no_configuration_fails(tmp_path, capsys):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    assert run(tmp_path, capsys)[0] == 1


@pytest.mark.parametrize("old, new", [
    ('cells = ["cap_cc8"', 'cells = ["cap_cc8'),              # not TOML
    ('cells = ["cap_cc8", ', 'cells = [8, '),                 # a name that is no string
    ('[library]\n', 'library = 3\n[nolibrary]\n'),            # library no table
])
def test_garbled_configuration_fails(copy, capsys, old, new):
    edit(copy / "signoff" / "primitives.toml", old, new)
    code, out = run(copy, capsys)
    assert code == 1 and out[-1].startswith("cell_list: FAIL"), out


@pytest.mark.parametrize("line", ["kascal:cell:   no name\n", "kascal:cell:phase_drv:x  two names\n",
                                  "kascal:cell:phase_drv\n"])
def test_garbled_pending_line_fails(copy, capsys, line):
    with open(copy / "signoff" / "pending", "a") as f:
        f.write(line)
    code, out = run(copy, capsys)
    assert code == 1 and out[0].startswith("cell_list: FAIL: signoff/pending line"), out


def test_comment_naming_a_cell_is_no_row():
    assert cell_list.pending_cells("# kascal:cell:ota_miller was here\nkascal:cell:x  why\n") == ["x"]


def test_the_makefile_takes_its_cells_from_kascal():
    text = (ROOT / "Makefile").read_text().replace("design/ota_miller.yaml", "design/DESIGN.yaml")
    assert re.search(r"^CELLS := \$\(shell \$\(PYTHON\) -c \"from kascal import cells; ", text, re.M)
    for name in cells.names():
        assert not re.search(r"\b%s\b" % name, text), name
