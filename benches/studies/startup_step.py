"""The startup bench's largest time step (benches/startup.sp): the deck's own .control block at 20 ns
and at 50 ns, on the netlist of one corner's run folder of signoff's startup bench.

    python3 benches/studies/startup_step.py RUN_FOLDER SPICE_FOLDER [--out build/studies/startup_step]

RUN_FOLDER is spec/startup/CORNER of a signoff run (its run.sp holds the header and cells);
SPICE_FOLDER is that run's spice/ folder (its .spiceinit). Prints settle_us_20n, settle_us_50n,
seconds_20n and seconds_50n, and exits 1 when the two settle_us differ by more than 10 ns or when
either run gives none (2 on an input it can't read).
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from kascal import figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
TRAN = "tran 10n 60u 0 50n"
LIMIT_US = 0.01


def deck_with_step(run_sp, step):
    control = re.search(r"^\.control\n.*?^\.endc\n", (ROOT / "benches" / "startup.sp").read_text(), re.S | re.M)
    if not control or TRAN not in control.group(0):
        raise ValueError("benches/startup.sp: no .control block with %r" % TRAN)
    text, n = re.subn(r"^\.control\n.*?^\.endc\n", lambda m: control.group(0).replace(TRAN, "tran 10n 60u 0 %s" % step),
                      run_sp, count=1, flags=re.S | re.M)
    if n != 1:
        raise ValueError("the run folder's run.sp has no .control block")
    return text


def main(argv):
    args = list(argv)
    out = Path("build/studies/startup_step")
    if "--out" in args:
        i = args.index("--out")
        out = Path(args[i + 1])
        del args[i:i + 2]
    if len(args) != 2:
        print(__doc__)
        return 2
    run_folder, spice = Path(args[0]), Path(args[1])
    try:
        run_sp = (run_folder / "run.sp").read_text()
        decks = {s: deck_with_step(run_sp, s) for s in ("20n", "50n")}
    except (OSError, ValueError) as e:
        print("startup_step: %s" % e)
        return 2
    got = {}
    for step, deck in decks.items():
        d = out / step
        d.mkdir(parents=True, exist_ok=True)
        (d / "run.sp").write_text(deck)
        for f in run_folder.glob("*.spice"):  # the cells the deck includes by a relative path
            (d / f.name).write_text(f.read_text())
        t0 = time.time()
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True,
                           env=dict(os.environ, SPICE_USERINIT_DIR=str(spice.resolve())))
        seconds = time.time() - t0
        (d / "run.log").write_text(p.stdout + p.stderr)
        try:
            got[step] = figures.read(p.stdout, ["settle_us"])["settle_us"]
        except ValueError as e:
            print("startup_step: %s at %s: %s" % (run_folder, step, e))
            return 1
        print("settle_us_%s = %.6g" % (step, got[step]))
        print("seconds_%s = %.1f" % (step, seconds))
    return 0 if abs(got["20n"] - got["50n"]) <= LIMIT_US else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
