"""The Monte Carlo's second source (issue 10, item 4): sigma of err_pct against the hand figure."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from kascal import figures, values  # noqa: E402
from kascal.stats import mean_sigma  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
FIGURES = ["err_pct", "a1_vos_mv", "ota_vos_mv", "dv10_v", "gain_db", "ugf_hz", "pm_deg", "idd_ua"]
# three standard errors of a 40-sample sigma (11 % each); a factor 2, a swapped or lost slope, falls outside
BAND = 1.4
KIT_LIB = "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"


class InputError(Exception):
    pass


def kit_sigma_rel(lib_text):
    """Relative sigma of one cap_cmim of 1 um2 from the kit's cap_carea_mm = agauss(1, A, N): A / N."""
    m = re.search(r"^\.param\s+cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,\s*\(mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\)\s*\)'",
                  lib_text, re.M)
    if not m:
        raise InputError("no cap_carea_mm = agauss(1, A, ...) line in the kit's mismatch library")
    return float(m.group(1))


def array_units(spice_text):
    """(N1, N2, w l in um2) of C1 (plates top, c1b) and C2 (top, c2b) in cap_cc8's schematic: every
    unit an m=1 instance of one size."""
    counts = {"c1b": 0, "c2b": 0}
    areas = set()
    for line in spice_text.splitlines():
        f = line.split()
        if len(f) < 4 or not f[0].upper().startswith("X") or f[3] != "cap_cmim" or f[2] not in counts:
            continue
        p = dict(kv.split("=", 1) for kv in f[4:])
        if p.get("m", "1") != "1":
            raise InputError("%s: m=%s, the hand figure counts m=1 units" % (f[0], p["m"]))
        areas.add(float(p["w"]) * float(p["l"]) * 1e12)
        counts[f[2]] += 1
    if not counts["c1b"] or not counts["c2b"] or len(areas) != 1:
        raise InputError("cap_cc8's schematic: want C1 and C2 units of one size, found %s and areas %s"
                         % (counts, sorted(areas)))
    return counts["c1b"], counts["c2b"], areas.pop()


def slope(values_csv, corner):
    """G = (dv10_0995 - dv10_1005) / 0.01 at CORNER, from signoff's values.csv (schematic rows)."""
    try:
        found = values.read(values_csv)
    except (OSError, ValueError) as e:
        raise InputError(str(e)) from None
    got = {row: found[(row, corner)] for row in ("sense_0995", "sense_1005") if (row, corner) in found}
    if len(got) != 2:
        raise InputError("%s: sense_0995 and sense_1005 at %s wanted, found %s" % (values_csv, corner, sorted(got)))
    g = (got["sense_0995"] - got["sense_1005"]) / 0.01
    if not g > 0:
        raise InputError("sense rows at %s give a slope of %g: dv10 must fall as theta rises" % (corner, g))
    return g


def samples(mc_folder, corner):
    """The figures of every sample folder CORNER_sample_N, in sample order."""
    runs = sorted((p for p in Path(mc_folder).glob(corner + "_sample_*") if p.is_dir()),
                  key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if len(runs) < 2:
        raise InputError("%s: fewer than two samples at %s" % (mc_folder, corner))
    out = []
    for p in runs:
        try:
            text = (p / "run.log").read_text()
            out.append(figures.read(text, FIGURES))
        except (OSError, ValueError) as e:
            raise InputError("%s: %s" % (p, e)) from None
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("spec_folder", help="the spec/ folder of `signoff run signoff/mismatch_amp.toml -D view=schematic "
                    "-D gds=` (or of `signoff sim ... mc --samples N` beside a run of the sense rows), holding "
                    "mc/CORNER_sample_N/run.log and values.csv")
    ap.add_argument("--corner", default="ss_wcs_1v08")
    ap.add_argument("--kit-lib", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_LIB))
    ap.add_argument("--array", default=str(ROOT / "schematics" / "cap_cc8.spice"))
    a = ap.parse_args(argv)
    try:
        try:
            lib = Path(a.kit_lib).read_text()
            array = Path(a.array).read_text()
        except OSError as e:
            raise InputError(str(e)) from None
        s_rel = kit_sigma_rel(lib)
        n1, n2, area = array_units(array)
        g = slope(os.path.join(a.spec_folder, "values.csv"), a.corner)
        runs = samples(os.path.join(a.spec_folder, "mc"), a.corner)
    except InputError as e:
        print("mc_sigma: %s" % e)
        return 2
    print("samples = %d" % len(runs))
    for name in FIGURES:
        m, s = mean_sigma([r[name] for r in runs])
        print("%s_mean = %.6g" % (name, m))
        print("%s_sigma = %.6g" % (name, s))
    # one mismatch draw a cap_cmim instance; err_pct = 100 dV10 / (10 V_IN), dV10 / V_IN moves -G a unit of theta
    sigma_unit = s_rel / math.sqrt(area)
    sigma_theta = sigma_unit * math.sqrt(1.0 / n1 + 1.0 / n2)
    hand = 10 * g * sigma_theta
    measured = mean_sigma([r["err_pct"] for r in runs])[1]
    ratio = measured / hand
    # the switches and OTAs add their own spread: the Monte Carlo may read a little over the hand figure
    agree = 1 / BAND <= ratio <= BAND
    print("sigma_unit_pct = %.6g" % (100 * sigma_unit))
    print("sigma_theta_pct = %.6g" % (100 * sigma_theta))
    print("slope_g = %.6g" % g)
    print("err_pct_sigma_hand = %.6g" % hand)
    print("sigma_ratio = %.6g" % ratio)
    print("agree = %d" % agree)
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
