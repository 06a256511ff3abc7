"""Each row's move between two values.csv files: values_moved.py BEFORE AFTER [ROW=OLD_ROW ...]."""
import importlib.util
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from kascal.values import read  # noqa: E402

_spec = importlib.util.spec_from_file_location("tran_step", HERE / "tran_step.py")
tran_step = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tran_step)


def compare(before, after, bounds, renamed=None):
    """[(text, within)] a row: its largest move over the places both runs share (a corner or Monte Carlo
    statistic), against a tenth of its margin there (tran_step.judge); a row or a place in one run only
    fails. RENAMED pairs a row with its name in BEFORE (ROW=OLD_ROW)."""
    renamed = renamed or {}
    out = []
    gone = {row for row, _ in before} - {row for row, _ in after} - set(renamed.values())
    out += [("%s: in the first run only" % row, False) for row in sorted(gone)]
    for row in sorted({row for row, _ in after}):
        old = renamed.get(row, row)
        places = {where for r, where in after if r == row}
        earlier = {where for r, where in before if r == old}
        if places != earlier:
            out.append(("%s: places in one run only: %s" % (row, ", ".join(sorted(places ^ earlier))), False))
            continue
        if row not in bounds or bounds[row] == (None, None):
            continue
        worst = None
        for where in sorted(places):
            text, within = tran_step.judge(row, row, before[(old, where)], after[(row, where)], bounds[row])
            move = abs(after[(row, where)] - before[(old, where)])
            if worst is None or (not within, move) > (not worst[2], worst[0]):
                worst = (move, "%s at %s" % (text, where), within)
        out.append((worst[1], worst[2]))
    return out


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) < 2:
        print(__doc__)
        return 2
    try:
        before, after = read(args[0]), read(args[1])
        bounds = tran_step.limits()
        renamed = dict(pair.split("=", 1) for pair in args[2:])
    except (OSError, ValueError, KeyError) as e:
        print("values_moved: %s" % e)
        return 2
    ok = True
    for text, within in compare(before, after, bounds, renamed):
        print(text)
        ok = ok and within
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
