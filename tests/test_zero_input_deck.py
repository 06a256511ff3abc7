"""The measuring part of benches/zero_input.sp, run by ngspice on sources of known dV10
(tests/cases/zero_input_standin.sp): dV10 of both copies read at 10.449 us, err_pct and the
calibrated err_cal_pct equal the hand values with either copy the larger, and a missing copy
prints no figure."""
import pytest

from kascal import figures
from test_bench_decks import control_of, run, with_params

NAMES = ["dv10_mv", "dv10_zero_mv", "err_pct", "err_cal_pct"]


def standin(**params):
    return with_params("zero_input_standin.sp", **dict(dict(dv=1.0, dv0=0.2, vin_v=0.3), **params))


@pytest.mark.parametrize("dv, dv0", [(1.0, 0.2), (0.2, 1.0), (-2.0, 0.5)])
def test_calibrated_reading_equals_hand(tmp_path, dv, dv0):
    got = figures.read(run(tmp_path, standin(dv=dv, dv0=dv0), control_of("zero_input.sp")), NAMES)
    assert got["dv10_mv"] == pytest.approx(dv, abs=1e-6)
    assert got["dv10_zero_mv"] == pytest.approx(dv0, abs=1e-6)
    # 100 dV10 / (10 V_IN): 1 mV at 0.3 V is 0.0333 %
    assert got["err_pct"] == pytest.approx(100 * dv * 1e-3 / 3.0, rel=1e-5)
    assert got["err_cal_pct"] == pytest.approx(100 * (dv - dv0) * 1e-3 / 3.0, rel=1e-5)


def test_missing_zero_copy_prints_no_figure(tmp_path):
    text = standin().replace("Vout0 out0", "Vother other")
    with pytest.raises(ValueError):
        figures.read(run(tmp_path, text, control_of("zero_input.sp")), NAMES)
