"""benches/studies/x_switch_table.py on stand-in signoff folders: the resolve counts, ratio_error's
worst of either sign, the second source (dV a cycle x C1 against the bench's charge) by hand, and a
missing log stops it."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("x_switch_table", ROOT / "benches/studies/x_switch_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


def write(path, **figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join("%s = %g\n" % kv for kv in figures.items()))


def folder(root, step_v, err=0.01, r0999=0.01, r1001=-0.01, worst=None):
    """A spec folder whose ratio runs grow by step_v a cycle; WORST = (corner, err_pct) sets one corner."""
    for corner in table.CORNERS:
        e = worst[1] if worst and corner == worst[0] else err
        dv = {"dv%d_v" % k: k * step_v for k in range(1, 11)}
        write(root / "ratio" / corner / "run.log", err_pct=e, **dv)
        write(root / "resolve" / corner / "command.log", dv10_0999=r0999, dv10_1001=r1001)
        write(root / "x_switch" / corner / "run.log", q_x_fc=-step_v * 1743.4, c1_ff=1743.4)
        write(root / "zero_input" / corner / "run.log", dv10_zero_mv=0.1, err_cal_pct=0.001)
    return root


@pytest.mark.parametrize("worst", [("ff_bcs_1v32", -0.05), ("ss_wcs_1v08", 0.05)])
def test_counts_worst_and_second_source(tmp_path, capsys, worst):
    before = folder(tmp_path / "before", -2e-4, r0999=-0.001, r1001=-0.03)
    after = folder(tmp_path / "after", 5e-5, worst=worst)
    no_ca = tmp_path / "no_ca.log"
    write(no_ca, q_x_fc=0.2 * 1743.4e-3 * 1.05, c1_ff=1743.4)
    assert table.main([str(before), str(after), str(after), str(no_ca)]) == 0
    out = capsys.readouterr().out
    assert "met before: 0999 at 0 of 17 corners, 1001 at 0" in out
    assert "met after: 0999 at 17 of 17 corners, 1001 at 17" in out
    assert "ratio_error worst after: %+.4f %% at %s, 80 %% of the limit left" % (worst[1], worst[0]) in out
    # -0.2 mV a cycle on 1743.4 fF is +0.3487 fC; the bench reads 5 % more
    assert "times C1 (1743.4 fF) +0.3487 fC; bench q_x_fc +0.3661 fC; bench / block 1.050" in out
    assert "bench / block 1.000" in out


def test_missing_log_stops_it(tmp_path):
    after = folder(tmp_path / "after", 5e-5)
    (after / "zero_input" / "tt_1v20" / "run.log").unlink()
    assert table.main([str(after), str(after), str(after), str(after / "x_switch/tt_1v20/run.log")]) == 1
