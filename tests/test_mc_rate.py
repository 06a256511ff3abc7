"""benches/studies/mc_rate.py: each row's misses just past its limits, the exact binomial interval, the
normal tail against a hand figure, and inputs it can't read (exit 2, never a rate)."""
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("mc_rate", ROOT / "benches" / "studies" / "mc_rate.py")
mc_rate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mc_rate)

LIMITS = str(ROOT / "signoff" / "mismatch_amp.limits.toml")
GOOD = dict(gain_db=64.0, ugf_hz=24e6, pm_deg=85.0, idd_ua=120.0, err_pct=-0.03)


def write(folder, samples, corner="ss_wcs_1v08"):
    """One sample folder a dict of figures (or a raw text), numbered from 1."""
    for i, s in enumerate(samples, 1):
        d = folder / "mc" / ("%s_sample_%d" % (corner, i))
        d.mkdir(parents=True)
        text = s if isinstance(s, str) else "".join("%s = %.10g\n" % kv for kv in s.items()) + "mc_done = 1\n"
        (d / "run.log").write_text(text)
    return folder


def run(folder, capsys, *extra):
    code = mc_rate.main([str(folder), "--limits", LIMITS] + list(extra))
    out = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_each_row_just_past_its_limit(tmp_path, capsys):
    past = [dict(GOOD, ugf_hz=19.99e6), dict(GOOD, gain_db=59.99), dict(GOOD, pm_deg=54.99),
            dict(GOOD, idd_ua=250.01), dict(GOOD, err_pct=0.2501), dict(GOOD, err_pct=-0.2501)]
    inside = [dict(GOOD, ugf_hz=20.01e6, gain_db=60.01, pm_deg=55.01, idd_ua=249.99, err_pct=0.2499)]
    code, got = run(write(tmp_path, past + inside + [GOOD] * 3), capsys)
    assert code == 0
    assert got["samples"] == "10"
    for row, k in (("ota_ugf", 1), ("ota_gain", 1), ("ota_pm", 1), ("supply_current", 1), ("ratio_error", 2), ("all_pass", 6)):
        assert got[row + "_misses"] == str(k), row
        assert float(got[row + "_rate_pct"]) == pytest.approx(10 * k)
    assert got["all_pass_unjudged"] == "0"


def test_unfinished_and_garbled_samples_miss(tmp_path, capsys):
    unfinished = "".join("%s = %g\n" % kv for kv in GOOD.items())
    garbled = "".join("%s = %g\n" % kv for kv in dict(GOOD, ugf_hz=24e6).items()) + "ugf_hz = 25e6\nmc_done = 1\n"
    code, got = run(write(tmp_path, [GOOD, unfinished, garbled, GOOD]), capsys)
    assert code == 0
    assert got["ota_gain_misses"] == "1" and got["ota_gain_unjudged"] == "1"
    assert got["ota_ugf_misses"] == "2" and got["ota_ugf_unjudged"] == "2"
    assert got["all_pass_misses"] == "2" and got["all_pass_unjudged"] == "2"
    # the mean is over the judged samples only
    assert float(got["ugf_hz_mean"]) == pytest.approx(24e6)


def test_a_sample_without_its_log_misses_every_row(tmp_path, capsys):
    folder = write(tmp_path, [GOOD, GOOD, GOOD])
    (folder / "mc" / "ss_wcs_1v08_sample_2" / "run.log").unlink()
    code, got = run(folder, capsys)
    assert code == 0
    assert got["all_pass_misses"] == "1" and got["ratio_error_misses"] == "1"


def test_least_and_most_in_both_orders(tmp_path, capsys):
    a, b = dict(GOOD, ugf_hz=21e6), dict(GOOD, ugf_hz=30e6)
    for order in ([a, b, GOOD], [b, GOOD, a]):
        folder = tmp_path / str(len(list(tmp_path.iterdir())))
        code, got = run(write(folder, order), capsys)
        assert code == 0
        assert float(got["ugf_hz_least"]) == 21e6 and float(got["ugf_hz_most"]) == 30e6


def test_interval_closed_forms():
    # no miss: the upper bound solves (1 - p)^n = 0.025; every miss: p^n = 0.025
    assert mc_rate.interval(0, 400) == (0.0, pytest.approx(1 - 0.025 ** (1 / 400), rel=1e-9))
    assert mc_rate.interval(40, 40) == (pytest.approx(0.025 ** (1 / 40), rel=1e-9), 1.0)


def test_interval_meets_its_tails():
    for k, n in ((2, 40), (16, 400), (1, 400)):
        low, high = mc_rate.interval(k, n)
        assert low < k / n < high
        assert 1 - mc_rate.binomial_cdf(k - 1, n, low) == pytest.approx(0.025, rel=1e-6)
        assert mc_rate.binomial_cdf(k, n, high) == pytest.approx(0.025, rel=1e-6)
    # two misses in 40: 0.61 % to 16.9 %, as tabled for the exact interval
    low, high = mc_rate.interval(2, 40)
    assert (round(100 * low, 2), round(100 * high, 1)) == (0.61, 16.9)


def test_normal_tail_by_hand():
    # design review R23: mean 24.27, sigma 2.47 MHz against 20 MHz is z = 1.7287, 4.19 % below
    assert mc_rate.normal_tail(24.27, 2.47, 20, None) == pytest.approx(0.0419, abs=5e-5)
    # a two-sided row adds both tails; the sense of each is held by a mean off centre
    assert mc_rate.normal_tail(0.1, 0.1, -0.25, 0.25) == pytest.approx(
        0.5 * math.erfc(3.5 / math.sqrt(2)) + 0.5 * math.erfc(1.5 / math.sqrt(2)))
    assert mc_rate.normal_tail(0.0, 1.0, None, 1.0) == pytest.approx(0.158655, rel=1e-5)


def test_tail_printed_beside_the_count(tmp_path, capsys):
    ugf = [24e6 + d for d in (-2e6, 2e6, -1e6, 1e6)]
    code, got = run(write(tmp_path, [dict(GOOD, ugf_hz=u) for u in ugf]), capsys)
    sigma = math.sqrt((4e12 * 2 + 1e12 * 2) / 3)
    assert float(got["ugf_hz_sigma"]) == pytest.approx(sigma, rel=1e-5)
    assert float(got["ota_ugf_tail_pct"]) == pytest.approx(100 * 0.5 * math.erfc(4e6 / sigma / math.sqrt(2)), rel=1e-3)


def test_a_lost_sample_number_fails(tmp_path, capsys):
    folder = write(tmp_path, [GOOD, GOOD, GOOD])
    (folder / "mc" / "ss_wcs_1v08_sample_2" / "run.log").unlink()
    (folder / "mc" / "ss_wcs_1v08_sample_2").rmdir()
    assert run(folder, capsys)[0] == 2


def test_too_few_samples_or_another_corner_fail(tmp_path, capsys):
    assert run(write(tmp_path / "one", [GOOD]), capsys)[0] == 2
    assert run(write(tmp_path / "tt", [GOOD, GOOD], corner="tt_1v20"), capsys)[0] == 2


def test_unreadable_limits_fail(tmp_path, capsys):
    folder = write(tmp_path, [GOOD, GOOD])
    assert mc_rate.main([str(folder), "--limits", str(tmp_path / "none.toml")]) == 2


def test_skew_sense_by_hand():
    # 0, 0, 3: mean 1, central moments 2 (second) and 2 (third): 2 / 2^1.5 = 0.7071, high tail positive
    assert mc_rate.skew([0, 0, 3]) == pytest.approx(2 ** -0.5)
    assert mc_rate.skew([0, 0, -3]) == pytest.approx(-(2 ** -0.5))


def test_draw_fails_by_hand():
    # 36 of 40 needed: four misses allowed; at p = 0.02, P(5 or more) = 0.1175 % (binomial sum)
    assert mc_rate.draw_fails(0.02, 40, 0.9) == pytest.approx(0.001175, rel=1e-3)
    assert mc_rate.draw_fails(0.0, 40, 0.9) == 0.0
    # 4 of 5 needed (0.8) allows one miss; at p = 0.5 the row fails with 1 - 6/32
    assert mc_rate.draw_fails(0.5, 5, 0.8) == pytest.approx(1 - 6 / 32)
    assert mc_rate.yield_row(LIMITS) == (40, 0.9)


def test_limits_without_the_yield_row_fail(tmp_path, capsys):
    folder = write(tmp_path / "run", [GOOD, GOOD])
    text = Path(LIMITS).read_text().replace('name = "mc_yield"', 'name = "mc_other"')
    (tmp_path / "limits.toml").write_text(text)
    assert mc_rate.main([str(folder), "--limits", str(tmp_path / "limits.toml")]) == 2


def test_draw_fails_printed(tmp_path, capsys):
    code, got = run(write(tmp_path, [GOOD] * 9 + [dict(GOOD, ugf_hz=19e6)]), capsys)
    assert code == 0
    assert float(got["draw_fails_pct"]) == pytest.approx(100 * mc_rate.draw_fails(0.1, 40, 0.9), rel=1e-3)


def test_samples_lost_at_the_end_fail(tmp_path, capsys):
    folder = write(tmp_path, [GOOD, GOOD, GOOD])
    assert run(folder, capsys, "--samples", "4")[0] == 2
    assert run(folder, capsys, "--samples", "2")[0] == 2
    assert run(folder, capsys, "--samples", "3")[0] == 0


def test_mean_sigma_by_hand():
    # 22.5 and 27.5: mean 25, sample sigma 2.5 sqrt(2)
    from kascal.stats import mean_sigma
    assert mean_sigma([22.5, 27.5]) == pytest.approx((25.0, 3.5355339), rel=1e-7)
    assert mean_sigma([27.5, 22.5]) == mean_sigma([22.5, 27.5])
