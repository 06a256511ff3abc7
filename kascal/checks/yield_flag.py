"""One Monte Carlo sample's verdict for mc_yield (architecture 5.2, design review R8)."""
import argparse
import math
import os
import re
import sys
import tomllib

ROWS = ("ota_gain", "ota_ugf", "ota_pm", "supply_current", "ratio_error")
LIMITS = "signoff/mismatch_amp.limits.toml"
DONE = "mc_done"

LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE = re.compile(r"[A-Za-z_]\w*\.([A-Za-z_]\w*)")


class ConfigError(ValueError):
    """The configuration is broken: no verdict can be formed."""


def read_limits(path, rows=ROWS):
    """[(row, name in the mc log, min or None, max or None, unit)] for ROWS, in their order. Each
    row's corners are ignored: architecture 5.2 asks every row (supply_current's 250 uA too) to hold
    in each sample at ss_wcs_1v08."""
    try:
        with open(path, "rb") as f:
            specs = tomllib.load(f).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise ConfigError("limits file %s: %s" % (path, err))
    limits = []
    for row in rows:
        found = [s for s in specs if isinstance(s, dict) and s.get("name") == row]
        if len(found) != 1:
            raise ConfigError("%s: row %s found %d times, once expected" % (path, row, len(found)))
        spec = found[0]
        match = FIGURE.fullmatch(str(spec.get("figure", "")))
        if not match:
            raise ConfigError("%s: row %s: figure %r is not BENCH.NAME" % (path, row, spec.get("figure")))
        bounds = [spec.get(side) for side in ("min", "max")]
        if bounds == [None, None]:
            raise ConfigError("%s: row %s has neither min nor max" % (path, row))
        for bound in bounds:      # bool is an int to Python; a limit of true is no number
            if bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))):
                raise ConfigError("%s: row %s: limit %r is no number" % (path, row, bound))
        limits.append((row, match.group(1).lower(), bounds[0], bounds[1], spec.get("unit", "")))
    return limits


def read_figures(text):
    """{name: float} of every `name = value` line; a value that is no finite plain number, or a
    name printed with two different values, is kept as the text printed (a str), i.e. garbled."""
    printed = {}
    for line in text.splitlines():
        match = LINE.fullmatch(line)
        if match:
            # lower case: ngspice's measure prints names so, its echo as written
            printed.setdefault(match.group(1).lower(), []).append(match.group(2))
    figures = {}
    for name, values in printed.items():
        numbers = {float(v) for v in values if NUMBER.fullmatch(v)}
        good = len(numbers) == 1 and all(NUMBER.fullmatch(v) for v in values) \
            and math.isfinite(next(iter(numbers)))
        figures[name] = numbers.pop() if good else " and ".join(repr(v) for v in values)
    return figures


def finished(figures):
    return figures.get(DONE) == 1.0


def verdict(figures, limits, finished):
    """(1 if the run finished and every row holds, else 0; one line of text per row). A missing or
    garbled figure fails: a sample that can't be judged must not raise the yield, as a skip would."""
    lines, passed = [], finished
    for row, name, low, high, unit in limits:
        bounds = ", ".join("%s %.10g" % (side, b) for side, b in (("min", low), ("max", high)) if b is not None)
        value = figures.get(name)
        if value is None:
            read, ok = "%s missing" % name, False
        elif isinstance(value, str):
            read, ok = "%s garbled (%s)" % (name, value), False
        else:
            read = " ".join(w for w in (name, "%.10g" % value, unit, "(%s)" % bounds) if w)
            ok = (low is None or value >= low) and (high is None or value <= high)
        passed = passed and ok
        said = "fail" if not ok else "pass" if finished else "fail (the run did not finish)"
        lines.append("%s: %s: %s" % (row, read, said))
    return int(passed), lines


def say(line):
    # signoff reads `name = number` from this output: no info line may hold an '='
    print("yield_flag: " + line.replace("=", "(eq)"))


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kascal.checks.yield_flag",
                                     description="The post of the bench mc: one sample's all_pass (doc/checks.md).")
    parser.add_argument("run_log", nargs="?", help="the sample's run.log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--limits", default=LIMITS, help="the locked limits file (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits)
        run_log = args.run_log
        if not run_log:
            if not os.environ.get("SIGNOFF_DIR"):
                raise ConfigError("no run log named and SIGNOFF_DIR not set")
            run_log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    except ConfigError as err:
        say("configuration error: %s" % err)
        return 2
    try:
        with open(run_log, encoding="utf-8", errors="replace") as f:
            figures = read_figures(f.read())
    except OSError as err:
        say("no run log (%s): every row fails" % err)
        figures = None
    done = finished(figures or {})
    if figures is not None and not done:
        why = "no %s line" % DONE if DONE not in figures else "%s is %s, not 1" % (DONE, figures[DONE])
        say("the run did not finish (%s): every row fails" % why)
    all_pass, lines = verdict(figures or {}, limits, done)
    for line in lines:
        say(line)
    print("all_pass = %d" % all_pass)
    # a failing sample is a figure, not an error
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
