"""benches/studies/theta_parallel.py, the second method for the theta editor (architecture 5.4,
review R13): on a run folder made from the ideal cap_cmim block, the editor's deck and an ideal
capacitor of its printed change beside C2 agree within 0.5 % at 0.995 and 1.005; the worst of
two differences is found in either order; a difference just past the limit and a folder with no
netlist fail."""
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import cases

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/studies/theta_parallel.py"
spec = importlib.util.spec_from_file_location("theta_parallel", SCRIPT)
theta_parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(theta_parallel)
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"


def run(folder, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, HOME=str(out.parent)))


def test_parallel_capacitor_agrees_on_ideal_block(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* tt_1v20\n.lib %s/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ\n"
                                         ".param vdd=1.2\n" % PDK_ROOT)
    (folder / "cells.spice").write_text(cases.text("ideal_mismatch_amp_cmim.spice"))
    done = run(folder, tmp_path / "out")
    assert done.returncode == 0, done.stdout + done.stderr
    got = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    for tag in ("0995", "1005"):
        assert abs(float(got["diff_pct_%s" % tag])) <= 0.5
    assert float(got["dv10_edit_0995"]) == pytest.approx(0.0489, abs=0.0005)


def test_folder_without_netlist_fails(tmp_path):
    done = run(tmp_path, tmp_path / "out")
    assert done.returncode != 0 and "cannot read the header" in done.stderr


@pytest.mark.parametrize("diffs", [[0.1, -0.3], [-0.3, 0.1]])
def test_worst_in_either_order(diffs):
    assert theta_parallel.worst_pct(diffs) == (0.3, True)


@pytest.mark.parametrize("diffs", [[0.49, -0.51], [-0.51, 0.49], [0.51, 0.0]])
def test_just_past_the_limit_fails(diffs):
    worst, holds = theta_parallel.worst_pct(diffs)
    assert worst == pytest.approx(0.51) and not holds


def test_no_difference_fails():
    with pytest.raises(theta_parallel.editor.ThetaError):
        theta_parallel.worst_pct([])


def test_difference_is_against_the_edited_figure():
    assert theta_parallel.difference_pct(0.05, 0.0501) == pytest.approx(0.2)
    with pytest.raises(theta_parallel.editor.ThetaError):
        theta_parallel.difference_pct(0.0, 0.05)
