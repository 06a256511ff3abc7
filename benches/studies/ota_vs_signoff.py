"""The sizing study's figures against `signoff sim` of the chosen point (architecture 5.4)."""
import argparse
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from kascal import figures  # noqa: E402
from kascal.sizing import design, ota  # noqa: E402

# relative; a larger difference, or a run or figure missing, fails
TOL = 1e-4


def signoff_sim(bench, corner, out, samples=None):
    cmd = ["signoff", "sim", "signoff/mismatch_amp.toml", bench, "--corner", corner, "--schematic", "--out", out]
    if samples:
        cmd += ["--samples", str(samples)]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def logs(out, bench, corner, samples=None):
    base = os.path.join(ROOT, out, "spec", bench)
    if not samples:
        return [os.path.join(base, corner, "run.log")]
    return [os.path.join(base, "%s_sample_%d" % (corner, s), "run.log") for s in range(1, samples + 1)]


def read_log(path, names):
    with open(path) as f:
        return figures.read(f.read(), names)


def compare(predicted, measured):
    """Lines 'corner bench.name predicted measured rel' and the count over TOL."""
    lines, bad = [], 0
    for key, value in predicted.items():
        got = measured[key]
        rel = abs(got - value) / max(abs(value), 1e-30)
        bad += rel > TOL
        lines.append("%s = %.6g predicted, %.6g signoff, rel %.1e%s" % (key, value, got, rel, "  OVER" if rel > TOL else ""))
    return lines, bad


def main(argv=None):
    """ota_ac and loop at the study's hard corners and its 40 seeds at ss_wcs_1v08, on the netlists of
    make netlist, against `best` and the yield in design/ota_miller.yaml."""
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", default="build/studies/ota_vs_signoff", help="folder of the signoff sim runs")
    args = ap.parse_args(argv)
    data = design.load(os.path.join(ROOT, "design", "ota_miller.yaml"))
    best = data["best"]["hard_corners"]
    predicted, measured, failed = {}, {}, []
    for corner in ota.HARD_CORNERS:
        for bench in ota.ROW_BENCHES:
            out = os.path.join(args.out, "%s_%s" % (bench, corner))
            rc, text = signoff_sim(bench, corner, out)
            try:
                got = read_log(logs(out, bench, corner)[0], ota.BENCH_NAMES[bench])
            except (OSError, ValueError) as e:
                failed.append("%s %s: %s (signoff exit %d)" % (bench, corner, e, rc))
                continue
            for name, value in best[corner][bench].items():
                predicted["%s %s.%s" % (corner, bench, name)] = value
                measured["%s %s.%s" % (corner, bench, name)] = got[name]
    samples = {}
    for bench in ota.ROW_BENCHES:
        out = os.path.join(args.out, "%s_mc" % bench)
        rc, text = signoff_sim(bench, ota.MC_CORNER, out, samples=len(ota.MC_SEEDS))
        for s, path in zip(ota.MC_SEEDS, logs(out, bench, ota.MC_CORNER, len(ota.MC_SEEDS))):
            try:
                samples.setdefault(s, {})[bench] = read_log(path, ota.BENCH_NAMES[bench])
            except (OSError, ValueError) as e:
                failed.append("%s sample %d: %s (signoff exit %d)" % (bench, s, e, rc))
    lines, bad = compare(predicted, measured)
    print("\n".join(lines))
    yield_signoff = ota.mc_yield([samples.get(s) if samples.get(s) and len(samples[s]) == 2 else None
                                  for s in ota.MC_SEEDS])
    yield_study = data["best"]["mc_yield_ss_wcs_1v08"]
    print("mc_yield = %.3f predicted, %.3f signoff" % (yield_study, yield_signoff))
    for line in failed:
        print("FAILED " + line)
    if bad or failed or abs(yield_signoff - yield_study) > 1e-9:
        print("ota_vs_signoff: FAIL (%d figures over %g, %d runs failed)" % (bad, TOL, len(failed)))
        return 1
    print("ota_vs_signoff: PASS (%d figures within %g relative, yield equal)" % (len(lines), TOL))
    return 0


if __name__ == "__main__":
    sys.exit(main())
