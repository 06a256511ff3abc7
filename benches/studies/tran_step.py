"""A bench's transient at another tran line against the one it ran with, on one corner's run."""
import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from kascal import figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CONFIGS = (ROOT / "signoff" / "mismatch_amp.limits.toml", ROOT / "signoff" / "mismatch_amp.toml")
# the figures a bench's deck prints, and the row each is held to; {tag} is a command deck's theta
ROWS = {
    "ratio": [("err_pct", "ratio_error"), ("dv10_v", "")],
    "theta": [("dv10_per_vin", "sense_{tag}")],
    "resolve": [("dv10_per_vin", "resolve_{tag}")],
    "supply": [("idd_ua", "supply_current")],
    "mc": [("err_pct", "ratio_error"), ("idd_ua", "supply_current")],
    "startup": [("settle_us", "startup")],
    "drv_skew": [("skew_x_ps", "drv_skew_x"), ("skew_a2_ps", "drv_skew_a2"), ("lead_x_ps", "drv_lead_x"),
                 ("lead_a2_ps", "drv_lead_a2")],
}
TRAN = re.compile(r"^tran\s.*$", re.M)
# of the smaller of the two runs' margins; a row missed in one run must be missed in the other
SHARE = 0.1


class StudyError(ValueError):
    """An input the study can't read."""


def limits(paths=CONFIGS):
    """{row: (min, max)} of every [[spec]] row in PATHS."""
    rows = {}
    for path in paths:
        try:
            with open(path, "rb") as f:
                specs = tomllib.load(f).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise StudyError("cannot read %s: %s" % (path, e)) from None
        for spec in specs:
            rows[spec["name"]] = (spec.get("min"), spec.get("max"))
    return rows


def margin(value, bounds):
    """Distance from VALUE to the nearer of its row's limits; negative outside them."""
    low, high = bounds
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    if not sides:
        raise StudyError("a row with no limit")
    return min(sides)


def judge(name, row, before, after, bounds):
    """(text, within) for one figure: the move against a tenth of the smaller margin."""
    move = after - before
    if not row:
        return "%s: %.6g -> %.6g (%+.3g)" % (name, before, after, move), True
    least = min(margin(before, bounds), margin(after, bounds))
    if least < 0:
        # a row missed has no margin left to share: only its verdict must not change
        within = margin(before, bounds) < 0 and margin(after, bounds) < 0
        return ("%s: %.6g -> %.6g (%+.3g), row %s %s"
                % (name, before, after, move, row, "missed in both runs" if within else "MISSED IN ONE RUN ONLY")), within
    allowed = SHARE * least
    within = abs(move) <= allowed
    return ("%s: %.6g -> %.6g (%+.3g), row %s allows %.3g: %s"
            % (name, before, after, move, row, allowed, "within" if within else "MOVED TOO FAR")), within


def with_tran(deck, tran):
    """DECK with its one tran line replaced by TRAN."""
    found = TRAN.findall(deck)
    if len(found) != 1:
        raise StudyError("%d tran lines in the deck, one expected" % len(found))
    return TRAN.sub(tran, deck)


def decks(run_folder):
    """[(tag or '', deck path)] of a run folder: run.sp, or a command bench's deck_TAG.sp files."""
    found = [(p.stem[len("deck_"):], p) for p in sorted(run_folder.glob("deck_*.sp"))]
    if not found and (run_folder / "run.sp").is_file():
        found = [("", run_folder / "run.sp")]
    if not found:
        raise StudyError("%s holds no run.sp and no deck_*.sp" % run_folder)
    return found


def run(deck_text, folder, spice, run_folder):
    """The log and the CPU seconds of one ngspice run of DECK_TEXT in FOLDER."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    for f in run_folder.glob("*.spice"):  # the cells a deck includes by a relative path
        (folder / f.name).write_text(f.read_text())
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(Path(spice).resolve())))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return done.stdout, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run_folder", type=Path, help="spec/BENCH/CORNER of a signoff run or `signoff sim`: its "
                        "run.sp, or the command benches' deck_TAG.sp files")
    parser.add_argument("spice", type=Path, help="that run's spice/ folder (its .spiceinit)")
    parser.add_argument("--tran", required=True, help='the other tran line, such as "tran 0.5n 10.5u 0 2n"')
    parser.add_argument("--out", type=Path, default=Path("build/studies/tran_step"))
    args = parser.parse_args(argv)
    bench = args.run_folder.resolve().parent.name
    try:
        if bench not in ROWS:
            raise StudyError("no figures known for bench %r (run folder spec/BENCH/CORNER)" % bench)
        bounds = limits()
        work = [(tag, path, path.read_text()) for tag, path in decks(args.run_folder)]
        work = [(tag, path, text, with_tran(text, args.tran)) for tag, path, text in work]
    except (OSError, StudyError) as e:
        print("tran_step: %s" % e)
        return 2
    ok = True
    for tag, path, text, other in work:
        names = [(name, row.format(tag=tag)) for name, row in ROWS[bench]]
        for row in {row for _, row in names if row and row not in bounds}:
            print("tran_step: no row %s in the configuration" % row)
            return 2
        got = {}
        for which, deck in (("as_run", text), ("other", other)):
            log, seconds = run(deck, args.out / (path.stem + "_" + which), args.spice, args.run_folder)
            points = re.findall(r"No\. of Data Rows : (\d+)", log)
            print("%s %s: %s, %.1f s, %s points" % (path.stem, which, TRAN.search(deck).group(0), seconds, points[-1] if points else "no"))
            try:
                got[which] = figures.read(log, [name for name, _ in names])
            except ValueError as e:
                print("tran_step: %s %s: %s" % (path.stem, which, e))
                ok = False
        if len(got) < 2:
            continue
        for name, row in names:
            line, within = judge(name, row, got["as_run"][name], got["other"][name], bounds.get(row))
            print("  " + line)
            ok = ok and within
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
