"""Listed miss: bias_startup does not show that bias_gen's start-up branch is needed.

With XMS3 (the device that feeds n2 into nbias while st is high) taken out of a copy of the
netlist, bias_gen still starts from the 0 to VDD ramp in 10 us: benches/studies/bias_nostart.py at
cdbfb01 (2026-12-23) gave a settle of 0.17 to 0.39 us at all 17 corners, as with the branch in place. The
bench starts from the operating point at VDD = 0 and the ramp pulls the loop out of its dead
state through device capacitances, so a dead start is never offered to the branch. This case
expects the bench to withhold its figure without the branch; it fails, and stays in as a listed
miss (xfail, strict) until the bench offers the dead state (issue 10, case startup_dead_bias)."""
import os

import pytest

from kascal.sizing import design, ota

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="listed miss: bias_startup starts bias_gen without its start-up branch")
def test_bias_without_start_branch_gives_no_figure(tmp_path):
    netlists = os.path.join(ROOT, "build", "netlist")
    assert os.path.exists(os.path.join(netlists, "bias_gen.spice")), "run make netlist first"
    pt = ota.point_of(ota.params_of(design.load(os.path.join(ROOT, "design", "ota_miller.yaml"))))
    cells = ota.cells_text(pt, netlists, os.path.join(ROOT, "schematics"))
    assert cells.count("\nXMS3 ") == 1
    cells = cells.replace("\nXMS3 ", "\n*XMS3 ")
    corner = ota.corners(os.path.join(ROOT, "signoff", "mismatch_amp.limits.toml"))["tt_1v20"]
    deck = "* no start-up branch\n" + ota.header(corner) + cells + "\n" + \
        ota.bench_body_plain(os.path.join(ROOT, "benches", "bias_startup.sp"))
    with pytest.raises(ValueError, match="missing"):
        ota.run_deck(str(tmp_path / "run"), deck, ["bias_settle_us"], ota.spiceinit())
