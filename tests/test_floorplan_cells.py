"""benches/studies/floorplan_cells.py: the block's parts and their areas."""
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "studies"))
import floorplan_cells as fc  # noqa: E402

NETLIST = (ROOT / "tests" / "cases" / "floorplan_block.spice").read_text()


def test_instances_of_the_block_only():
    # phase_drv is no cell kascal draws yet, but the netlist defines it: a cell, not a device
    assert fc.block_instances(NETLIST) == {"ota_miller": 2, "cap_cc8": 1, "C3 units": 2, "CA": 1, "tg_4_10": 1,
                                           "phase_drv": 1}


def test_no_block_subcircuit_fails():
    with pytest.raises(fc.InputError):
        fc.block_instances(NETLIST.replace("mismatch_amp", "other"))


def _gds(path, w_um, h_um):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("x")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, w_um, h_um))
    layout.write(str(path))


def test_parts_put_the_array_in_place_of_cap_cc8_and_c3(tmp_path):
    _gds(tmp_path / "cap_cc8_c3.gds", 10, 20)
    _gds(tmp_path / "ota_miller.gds", 3, 4)
    rows = {r[0]: r for r in fc.parts(fc.block_instances(NETLIST), tmp_path)}
    assert set(rows) == {"cap_cc8_c3", "ota_miller", "CA", "tg_4_10", "phase_drv"}
    assert rows["cap_cc8_c3"][4] == pytest.approx(200)
    assert rows["ota_miller"][5] == pytest.approx(24)     # two of 12 um2
    assert rows["tg_4_10"][2] is None                     # no GDS: no figure, not a zero


def test_block_without_c3_units_fails(tmp_path):
    text = "\n".join(l for l in NETLIST.splitlines() if not l.startswith("XC3_"))
    with pytest.raises(fc.InputError, match="C3 units"):
        fc.parts(fc.block_instances(text), tmp_path)


def test_missing_or_empty_gds_fails(tmp_path):
    with pytest.raises(fc.InputError):
        fc.gds_area(tmp_path / "none.gds")
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(fc.InputError):
        fc.gds_area(tmp_path / "empty.gds")
