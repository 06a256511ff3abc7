"""The ideal bench (architecture 5.4): benches/ratio.sp's body on the ideal block
(tests/cases/ideal_mismatch_amp.sp: VCVS op-amps, ideal switches, C2 = theta x C1) gives dV_k
within 2 % of kascal.theory.closed_form for k = 1..10 and theta 0.99 .. 1.01, and the same block
with C1 and C2 exchanged fails that comparison (the check has a sense)."""
import re

import pytest

import cases
from kascal import theory
from kascal.bench import theta as editor

THETAS = [0.99, 0.995, 0.999, 1.001, 1.005, 1.01]
TOLERANCE = 0.02


def deviations(tmp_path, case):
    """{(theta, k): dV_k / closed form - 1}, all thetas run in one ngspice process."""
    block = cases.text(case)
    decks = []
    for theta in THETAS:
        text, n = re.subn(r"^(\.subckt mismatch_amp .*) theta=1$", r"\g<1> theta=%g" % theta, block, flags=re.M)
        assert n == 1, case
        decks.append(("%g" % theta, editor.deck("ideal block, theta = %g" % theta, ".param vdd=1.2", text)))
    logs = editor.run_decks(decks, tmp_path)
    out = {}
    for theta in THETAS:
        log = logs["%g" % theta]
        v_in = editor.figures.read(log, ["v_in_v"])["v_in_v"]
        assert v_in == pytest.approx(0.3)
        for k, dv in enumerate(editor.read_ratio(log)[1], 1):
            out[(theta, k)] = dv / theory.closed_form(theta, k, v_in) - 1
    return out


def test_ideal_bench_follows_closed_form(tmp_path):
    dev = deviations(tmp_path, "ideal_mismatch_amp.sp")
    assert len(dev) == 60
    worst = max(dev, key=lambda key: abs(dev[key]))
    assert abs(dev[worst]) <= TOLERANCE, "theta %g, k %d: %.3g %%" % (worst[0], worst[1], 100 * dev[worst])


def test_ideal_bench_with_c1_c2_exchanged_fails(tmp_path):
    dev = deviations(tmp_path, "ideal_mismatch_amp_swapped.sp")
    assert max(abs(d) for d in dev.values()) > TOLERANCE
