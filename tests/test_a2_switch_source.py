"""benches/studies/a2_switch_source.py: HOLD less OUT a cycle, times C3, on a stand-in of known steps."""
import importlib.util
from pathlib import Path

import pytest

import cases
from test_bench_decks import control_of, with_params

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("a2_switch_source", ROOT / "benches/studies/a2_switch_source.py")
source = importlib.util.module_from_spec(spec)
spec.loader.exec_module(source)
C3_BCS = 8 * (144 * 1.35 + 48 * 0.04)


def ratio_folder(tmp_path, circuit):
    """A folder laid out as signoff sim writes one: spice/.spiceinit and spec/ratio/CORNER/."""
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("")
    base = tmp_path / "spec" / "ratio" / "ff_bcs_1v32"
    base.mkdir(parents=True)
    (base / "cells.spice").write_text("")
    (base / "run.sp").write_text("* stand-in\n" + circuit + "\n" + control_of("ratio.sp") + ".end\n")
    return base


@pytest.mark.parametrize("dv_c3", [50e-6, -120e-6])
def test_step_on_c3_and_its_charge(tmp_path, dv_c3):
    got = source.held_charge(ratio_folder(tmp_path, with_params("a2_switch_source_standin.sp", dv_c3=dv_c3,
                                                                 cap_carea=1.35e-15)))
    assert got["dv_c3_mv"] == pytest.approx(dv_c3 * 1e3, abs=1e-4)
    assert got["q_c3_fc"] == pytest.approx(-dv_c3 * C3_BCS, rel=2e-3)


def test_a_deck_without_reltol_1e4_stops(tmp_path):
    circuit = cases.text("a2_switch_source_standin.sp").replace(".option reltol=1e-4", "")
    with pytest.raises(source.StudyError):
        source.held_charge(ratio_folder(tmp_path, circuit))


def test_a_deck_without_hold_prints_nothing(tmp_path):
    circuit = cases.text("a2_switch_source_standin.sp").replace("Bhold hold", "Bheld held").replace("Rhold hold", "Rheld held")
    with pytest.raises(source.StudyError):
        source.held_charge(ratio_folder(tmp_path, circuit))
