"""The measuring part of benches/drv_skew.sp (phase_drv's skew and lead), run by ngspice on ideal
ramps with known skews and leads (tests/cases/drv_skew_standin.sp): the printed skew and lead equal
the hand values; of unequal skews the one of largest magnitude is printed with its sign, in both
orders; of unequal leads the least, in both orders; a missing edge prints no figure."""
import re

import pytest

import cases
from test_bench_decks import control_of, run

NAMES = ["skew_x_ps", "skew_a2_ps", "skew_rp2_ps", "skew_rp1_ps", "skew_r_ps", "skew_p1_ps",
         "skew_p2_ps", "lead_x_ps", "lead_a2_ps", "edge_x_ps"]
DEFAULTS = dict(vdd=1.2, tr=100e-12, sx0=0, sx2=0, sx4=0, sa0=0, sa1=0, sa3=0,
                dl0=1e-9, dl1=1e-9, dl2=1e-9, dl3=1e-9, dl4=1e-9, lowx0=0, lowx2=0, lowx4=0)


def standin(**params):
    values = dict(DEFAULTS, **params)
    line = ".param " + " ".join("%s = %g" % kv for kv in values.items())
    text, n = re.subn(r"^\.param .*$", line, cases.text("drv_skew_standin.sp"), count=1, flags=re.M)
    assert n == 1
    return text


def figures_of(tmp_path, **params):
    out = run(tmp_path, standin(**params), control_of("drv_skew.sp"))
    return out, parse(out)


def parse(out):
    return dict((m.group(1), float(m.group(2))) for m in re.finditer(r"^(\w+) = (\S+)$", out, re.M))


def lead(dl, skew=0.0, tr=100e-12):
    """ps from the early switch off (ck at 10 %, ckb at 90 %) to the late ck at 90 %."""
    return 1e12 * (dl - 0.8 * tr - max(0.0, -skew))


def test_aligned_ramps(tmp_path):
    out, got = figures_of(tmp_path)
    assert set(got) == set(NAMES), out
    for name in NAMES[:7]:
        assert got[name] == pytest.approx(0, abs=0.01)
    assert got["lead_x_ps"] == pytest.approx(lead(1e-9), abs=0.01)
    assert got["lead_a2_ps"] == pytest.approx(lead(1e-9), abs=0.01)
    assert got["edge_x_ps"] == pytest.approx(80, abs=0.01)


def test_skew_and_lead_equal_hand_values(tmp_path):
    out, got = figures_of(tmp_path, sx0=7e-12, sx2=7e-12, sx4=7e-12, sa0=-12e-12, sa1=-12e-12,
                          sa3=-12e-12, dl0=0.6e-9, dl1=0.6e-9, dl2=0.6e-9, dl3=0.6e-9, dl4=0.6e-9)
    assert got["skew_x_ps"] == pytest.approx(7, abs=0.01), out
    assert got["skew_a2_ps"] == pytest.approx(-12, abs=0.01)
    assert got["lead_x_ps"] == pytest.approx(lead(0.6e-9, 7e-12), abs=0.01)
    assert got["lead_a2_ps"] == pytest.approx(lead(0.6e-9, -12e-12), abs=0.01)


@pytest.mark.parametrize("first, later", [(3e-12, -8e-12), (-3e-12, 8e-12), (-8e-12, 3e-12), (8e-12, -3e-12)])
def test_skew_of_largest_magnitude_sign_kept(tmp_path, first, later):
    out, got = figures_of(tmp_path, sx0=first, sx4=later, sa1=later, sa3=first)
    worst = 1e12 * max((first, later), key=abs)
    assert got["skew_x_ps"] == pytest.approx(worst, abs=0.01), out
    assert got["skew_a2_ps"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("dl0, dl2", [(0.5e-9, 0.7e-9), (0.7e-9, 0.5e-9)])
def test_least_lead(tmp_path, dl0, dl2):
    out, got = figures_of(tmp_path, dl0=dl0, dl2=dl2)
    assert got["lead_x_ps"] == pytest.approx(lead(min(dl0, dl2, 1e-9)), abs=0.01), out
    # A2 opens at edges 0, 1 and 3: edge 2 is not its own
    assert got["lead_a2_ps"] == pytest.approx(lead(min(dl0, 1e-9)), abs=0.01)


def test_late_edge_before_early_off_gives_a_negative_lead(tmp_path):
    out, got = figures_of(tmp_path, dl1=0.05e-9)
    assert got["lead_a2_ps"] == pytest.approx(lead(0.05e-9), abs=0.01), out
    assert got["lead_a2_ps"] < 0


@pytest.mark.parametrize("edge", ["lowx0", "lowx2", "lowx4"])
def test_missing_edge_prints_no_figure(tmp_path, edge):
    out, got = figures_of(tmp_path, sx0=2e-12, **{edge: 1.2})
    for name in ("skew_x_ps", "lead_x_ps", "edge_x_ps"):
        assert name not in got, out
    # the other switches are still measured
    assert got["skew_a2_ps"] == pytest.approx(0, abs=0.01)
