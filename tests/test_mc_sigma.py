"""benches/studies/mc_sigma.py: the hand figure of sigma(err_pct) from the kit's cap_cmim mismatch, the
band of 1/1.4 .. 1.4 around it on each side, and inputs it can't read (exit 2, never a pass)."""
import importlib.util
import math
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mc_sigma"
spec = importlib.util.spec_from_file_location("mc_sigma", ROOT / "benches" / "studies" / "mc_sigma.py")
mc_sigma = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mc_sigma)

# by hand: 1 % / sqrt(144) = 0.08333 % a unit, x sqrt(1/8 + 1/8) = 0.04167 %; G = (0.04555 + 0.05366)
# / 0.01 = 9.921 at ss_wcs_1v08; sigma(err_pct) = 10 x 9.921 x 0.0004167 = 0.04134 %
HAND = 0.04134
OTHER = dict(a1_vos_mv=1.5, ota_vos_mv=-1.9, dv10_v=-0.001, gain_db=64.0, ugf_hz=2.4e7, pm_deg=89.0, idd_ua=120.0)


def write_samples(folder, sigma, n=40, corner="ss_wcs_1v08", edit=None):
    """n samples whose err_pct alternates about -0.03 % with a sample sigma (n - 1) of exactly SIGMA."""
    a = sigma * math.sqrt((n - 1) / n)
    for i in range(1, n + 1):
        d = folder / "mc" / ("%s_sample_%d" % (corner, i))
        d.mkdir(parents=True)
        lines = ["err_pct = %.9g" % (-0.03 + (a if i % 2 else -a))] + ["%s = %g" % kv for kv in OTHER.items()]
        text = "\n".join(lines) + "\nmc_done = 1\n"
        if edit and i == 7:
            text = edit(text)
        (d / "run.log").write_text(text)
    (folder / "values.csv").write_text((CASES / "values.csv").read_text())
    return folder


def run(folder, *extra):
    return mc_sigma.main([str(folder), "--kit-lib", str(CASES / "kit_mismatch.lib")] + list(extra))


def test_hand_figure(tmp_path, capsys):
    assert run(write_samples(tmp_path, HAND)) == 0
    out = capsys.readouterr().out
    got = dict(line.split(" = ") for line in out.splitlines())
    assert float(got["err_pct_sigma_hand"]) == pytest.approx(HAND, rel=1e-3)
    assert float(got["sigma_theta_pct"]) == pytest.approx(0.041667, rel=1e-4)
    assert float(got["slope_g"]) == pytest.approx(9.921, rel=1e-4)
    assert float(got["err_pct_sigma"]) == pytest.approx(HAND, rel=1e-6)
    assert got["agree"] == "1"


def test_kit_file_as_installed():
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / mc_sigma.KIT_LIB
    assert mc_sigma.kit_sigma_rel(lib.read_text()) == pytest.approx(0.01)


def test_array_as_committed():
    assert mc_sigma.array_units((ROOT / "schematics" / "cap_cc8.spice").read_text()) == (8, 8, pytest.approx(144.0))


# just inside and just past the band on each side, and a factor 2 each way
@pytest.mark.parametrize("scale, rc", [(1.39, 0), (1.41, 1), (1 / 1.39, 0), (1 / 1.41, 1), (2.0, 1), (0.5, 1)])
def test_band(tmp_path, scale, rc):
    assert run(write_samples(tmp_path, scale * HAND)) == rc


@pytest.mark.parametrize("edit", [lambda t: t.replace("pm_deg = 89\n", ""),
                                  lambda t: t.replace("err_pct = ", "err_pct = x", 1),
                                  lambda t: t.replace("err_pct = ", "err_pct = nan #", 1)],
                         ids=["missing", "garbled", "nan"])
def test_unreadable_sample_fails(tmp_path, edit):
    assert run(write_samples(tmp_path, HAND, edit=edit)) == 2


def test_one_sample_fails(tmp_path):
    assert run(write_samples(tmp_path, HAND, n=1)) == 2


def test_other_corner_has_no_samples(tmp_path):
    assert run(write_samples(tmp_path, HAND), "--corner", "tt_1v20") == 2


@pytest.mark.parametrize("case", ["values_swapped.csv", "values_no_1005.csv"])
def test_sense_rows_unusable(tmp_path, case):
    folder = write_samples(tmp_path, HAND)
    (folder / "values.csv").write_text((CASES / case).read_text())
    assert run(folder) == 2


def test_kit_without_agauss_fails(tmp_path):
    folder = write_samples(tmp_path, HAND)
    assert mc_sigma.main([str(folder), "--kit-lib", str(CASES / "kit_no_agauss.lib")]) == 2


def test_array_with_m8_fails(tmp_path):
    bad = tmp_path / "cap_m8.spice"
    bad.write_text(".subckt cap_cc8 top c1b c2b VSS\nXC1 top c1b cap_cmim w=12e-6 l=12e-6 m=8\n"
                   "XC2 top c2b cap_cmim w=12e-6 l=12e-6 m=8\n.ends\n")
    folder = write_samples(tmp_path / "run", HAND)
    assert run(folder, "--array", str(bad)) == 2
