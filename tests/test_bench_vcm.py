"""Every bench that holds a node at VCM uses the design file's VCM (design review, second round:
if the sizing study moves VCM, the switch rows' benches follow it)."""
import os
import re

import pytest

from kascal.sizing import design

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VCM_LINES = [
    ("benches/ota_ac.sp", r"^\.param vcm = ([0-9.]+)$"),
    ("benches/loop.sp", r"^\.param vcm = ([0-9.]+)$"),
    ("benches/psrr.sp", r"^\.param vcm = ([0-9.]+)$"),
    ("benches/studies/ota_op.sp", r"^\.param vcm = ([0-9.]+)$"),
    ("benches/ratio.sp", r"^\.param vcm = ([0-9.]+)$"),
    ("benches/mc.sp", r"^\.param vcm = ([0-9.]+)$"),
    ("benches/supply.sp", r"^\.param vcm = ([0-9.]+)$"),
    ("benches/startup.sp", r"^\.param vcm = ([0-9.]+)$"),
    ("benches/drv_skew.sp", r"^\.param vcm = ([0-9.]+)$"),
    ("benches/x_switch.sp", r"^\.param vcm = ([0-9.]+)$"),
    ("benches/zero_input.sp", r"^\.param vcm = ([0-9.]+)$"),
    ("benches/pair_offset.sp", r"^Vcm ga 0 dc ([0-9.]+)$"),
    ("benches/tg_inject.sp", r"^Vvcm vcm 0 dc ([0-9.]+)$"),
    ("benches/tg_inject_skew.sp", r"^Vvcm vcm 0 dc ([0-9.]+)$"),
    ("benches/tg_ron.sp", r"^Vc c 0 dc ([0-9.]+)$"),
    ("benches/tg_ron.sp", r"^dc Vc ([0-9.]+) \1 0\.01$"),
]


def vcm_of(path, pattern):
    with open(os.path.join(ROOT, path)) as f:
        found = re.findall(pattern, f.read(), re.M)
    if len(found) != 1:
        raise ValueError("%s: %d lines match %s" % (path, len(found), pattern))
    return float(found[0])


@pytest.mark.parametrize("path,pattern", VCM_LINES)
def test_bench_at_design_vcm(path, pattern):
    vcm = design.load(os.path.join(ROOT, "design", "ota_miller.yaml"))["vcm"]
    assert vcm_of(path, pattern) == pytest.approx(vcm, abs=1e-9)


def test_vin_follows_vcm():
    with open(os.path.join(ROOT, "benches", "loop.sp")) as f:
        assert re.search(r"^\.param vin = \{vcm \+ 0\.3\}$", f.read(), re.M)


def test_missing_line_fails(tmp_path):
    with pytest.raises(ValueError):
        vcm_of("benches/ota_ac.sp", r"^\.param vcm_nowhere = ([0-9.]+)$")
