"""Each row's miss rate over the mc deck's samples, its binomial 95 % interval and normal tail."""
import argparse
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from kascal.checks import yield_flag  # noqa: E402
from kascal.stats import mean_sigma, normal_tail  # noqa: E402,F401

LEVEL = 0.95


class InputError(Exception):
    pass


def yield_row(path):
    """(samples, least share) of the row mc_yield in the limits file."""
    try:
        with open(path, "rb") as f:
            rows = [r for r in tomllib.load(f).get("spec", []) if r.get("name") == "mc_yield"]
        return int(rows[0]["samples"]), float(rows[0]["min"])
    except (OSError, tomllib.TOMLDecodeError, IndexError, KeyError, TypeError, ValueError) as e:
        raise InputError("%s: no mc_yield row with samples and min (%s)" % (path, e)) from None


def draw_fails(p, samples, least):
    """Chance that `samples` draws at miss rate p pass fewer than least x samples."""
    allowed = samples - math.ceil(least * samples - 1e-9)
    return 1 - binomial_cdf(allowed, samples, p)


def binomial_cdf(k, n, p):
    """P(X <= k) for X ~ Binomial(n, p)."""
    if k < 0:
        return 0.0
    if k >= n:
        return 1.0
    if p <= 0.0:
        return 1.0
    if p >= 1.0:
        return 0.0
    lp, lq = math.log(p), math.log1p(-p)
    return min(1.0, sum(math.exp(math.lgamma(n + 1) - math.lgamma(i + 1) - math.lgamma(n - i + 1) + i * lp + (n - i) * lq)
                        for i in range(k + 1)))


def solve(f, target):
    """p in [0, 1] with f(p) = target, f falling in p, by bisection."""
    low, high = 0.0, 1.0
    for _ in range(60):
        mid = (low + high) / 2
        if f(mid) > target:
            low = mid
        else:
            high = mid
    return (low + high) / 2


def interval(k, n, level=LEVEL):
    """Clopper-Pearson interval of a rate of k in n: P(X >= k; p_low) = P(X <= k; p_high) = (1 - level) / 2."""
    if not 0 <= k <= n or n < 1:
        raise InputError("%d misses in %d samples" % (k, n))
    tail = (1 - level) / 2
    low = 0.0 if k == 0 else solve(lambda p: binomial_cdf(k - 1, n, p), 1 - tail)
    high = 1.0 if k == n else solve(lambda p: binomial_cdf(k, n, p), tail)
    return low, high


def skew(xs):
    """Sample skewness, the third central moment over sigma (n) cubed: positive when the long tail is high."""
    m = sum(xs) / len(xs)
    s2 = sum((x - m) ** 2 for x in xs) / len(xs)
    return sum((x - m) ** 3 for x in xs) / len(xs) / s2 ** 1.5


def samples(mc_folder, corner):
    """[(sample number, run.log text or None)] for 1 .. the last sample folder at CORNER."""
    runs = {}
    for p in Path(mc_folder).glob(corner + "_sample_*"):
        tail = p.name.rsplit("_", 1)[1]
        if p.is_dir() and tail.isdigit():
            runs[int(tail)] = p
    if len(runs) < 2:
        raise InputError("%s: fewer than two samples at %s" % (mc_folder, corner))
    lost = sorted(set(range(1, max(runs) + 1)) - set(runs))
    if lost:
        raise InputError("%s: samples %s missing at %s" % (mc_folder, lost[:10], corner))
    out = []
    for k in sorted(runs):
        log = runs[k] / "run.log"
        out.append((k, log.read_text(errors="replace") if log.is_file() else None))
    return out


def rates(runs, limits):
    """{row: (misses, unjudged, [figures of the judged samples], [missed sample numbers])} and all_pass's,
    each sample judged as the yield flag judges it. A sample whose run did not finish, or whose figure
    for a row is missing or garbled, misses that row and is counted as unjudged."""
    table = {row: [0, 0, [], []] for row, *_ in limits}
    # a sample that misses any row
    table["all_pass"] = [0, 0, [], []]
    for number, text in runs:
        figures = yield_flag.read_figures(text) if text is not None else {}
        done = yield_flag.finished(figures)
        any_miss = any_unjudged = False
        for row, name, low, high, _unit in limits:
            value = figures.get(name)
            entry = table[row]
            if not done or value is None or isinstance(value, str):
                entry[1] += 1
                miss = any_unjudged = True
            else:
                entry[2].append(value)
                miss = not ((low is None or value >= low) and (high is None or value <= high))
            if miss:
                entry[0] += 1
                entry[3].append(number)
                any_miss = True
        if any_miss:
            table["all_pass"][0] += 1
            table["all_pass"][3].append(number)
        if any_unjudged:
            table["all_pass"][1] += 1
    return table


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("spec_folder", help="the spec/ folder of `signoff sim signoff/mismatch_amp.toml mc --samples N` "
                    "(make mc-rate), holding mc/CORNER_sample_K/run.log for K = 1 .. N")
    ap.add_argument("--samples", type=int, help="the count the run was asked for")
    ap.add_argument("--corner", default="ss_wcs_1v08")
    ap.add_argument("--limits", default=yield_flag.LIMITS,
                    help="the locked limits file: the yield flag's rows, and mc_yield's count and least share")
    a = ap.parse_args(argv)
    try:
        try:
            limits = yield_flag.read_limits(a.limits)
        except yield_flag.ConfigError as e:
            raise InputError(str(e)) from None
        draws, least = yield_row(a.limits)
        runs = samples(Path(a.spec_folder) / "mc", a.corner)
        if a.samples is not None and len(runs) != a.samples:
            raise InputError("%d samples at %s, %d asked for" % (len(runs), a.corner, a.samples))
    except InputError as e:
        print("mc_rate: %s" % e)
        return 2
    n = len(runs)
    table = rates(runs, limits)
    print("samples = %d" % n)
    bounds = {row: (low, high) for row, _name, low, high, _unit in limits}
    names = {row: name for row, name, *_ in limits}
    for row, (misses, unjudged, values, missed) in table.items():
        low, high = interval(misses, n)
        print("%s_misses = %d" % (row, misses))
        print("%s_unjudged = %d" % (row, unjudged))
        print("%s_rate_pct = %.4g" % (row, 100 * misses / n))
        print("%s_low_pct = %.4g" % (row, 100 * low))
        print("%s_high_pct = %.4g" % (row, 100 * high))
        print("# %s missed in samples %s" % (row, " ".join(map(str, missed)) or "none"))
        # the chance that a draw of mc_yield's samples fails that row, at the rate and at the upper end
        if row == "all_pass":
            print("draw_fails_pct = %.4g" % (100 * draw_fails(misses / n, draws, least)))
            print("draw_fails_high_pct = %.4g" % (100 * draw_fails(high, draws, least)))
        if row == "all_pass" or len(values) < 2:
            continue
        mean, sigma = mean_sigma(values)
        print("%s_mean = %.6g" % (names[row], mean))
        print("%s_sigma = %.6g" % (names[row], sigma))
        print("%s_least = %.6g" % (names[row], min(values)))
        print("%s_most = %.6g" % (names[row], max(values)))
        if sigma > 0:
            print("%s_skew = %.4g" % (names[row], skew(values)))
            # a normal law of that mean and sigma outside the row's limits: the rate's second source
            print("%s_tail_pct = %.4g" % (row, 100 * normal_tail(mean, sigma, *bounds[row])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
