"""Runs D to G of doc/tgate.md, from the root after make gds: tg_studies.py hand|sens|fine|fault."""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# the project's own kascal, whichever copy pip installed
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from kascal.figures import read as read_figures  # noqa: E402

OUT = Path("build/studies/tg")
CONFIG = "signoff/primitives.toml"
SENS_CORNERS = ["tt_1v20", "ss_wcs_1v08", "ff_wcs_1v32", "fs_wcs_1v32", "sf_wcs_1v32"]
CLKB = "Vclkb clkb 0 pwl(0 0 {t0} 0 {t0 + tedge} {vdd})"
TEDGE = ".param tedge = 200p"
# variant name: (old text, new text) of tg_inject's deck; "bench" is the deck unedited
SENS_VARIANTS = {
    "bench": None,
    "tedge100p": (TEDGE, ".param tedge = 100p"),
    "tedge1n": (TEDGE, ".param tedge = 1n"),
    "late20": (CLKB, CLKB.replace("{t0}", "{t0 + 20p}").replace("{t0 + tedge}", "{t0 + 20p + tedge}")),
    "late50": (CLKB, CLKB.replace("{t0}", "{t0 + 50p}").replace("{t0 + tedge}", "{t0 + 50p + tedge}")),
    "early50": (CLKB, CLKB.replace("{t0}", "{t0 - 50p}").replace("{t0 + tedge}", "{t0 - 50p + tedge}")),
}
SENS_FIGURES = ["inj_fc_4_10", "inj_fc_12_30"]
FINE = ("dc Vc 0.35 1.0 0.005", "dc Vc 0.35 1.0 0.0005")
FINE_FIGURES = ["ron_max_4_10", "vc_ronmax_4_10", "ron_max_12_30", "vc_ronmax_12_30", "ron_max_min", "vc_ronmax_min"]
HAND_FIGURES = ["kp_n_ua", "kp_p_ua", "vth_n", "vth_p", "vov_n", "vov_p", "gds_n_us", "gds_p_us",
                "r_gds_ohm", "r_hand_n_ohm", "r_hand_p_ohm"]
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"unknown model type|could not find a valid modelname|no such variable|is not available", re.I | re.M)


class StudyError(RuntimeError):
    pass


def edit(text, old, new):
    """text with old replaced by new; old must occur exactly once."""
    count = text.count(old)
    if count != 1:
        raise StudyError("edit: %r occurs %d times, once expected" % (old, count))
    return text.replace(old, new)


def figures(text, names):
    """The named figures a log printed, as floats; a missing, doubled or unparsed one raises."""
    try:
        return read_figures(text, names)
    except ValueError as err:
        raise StudyError(str(err)) from None


def ngspice(deck, init_dir):
    """Runs one deck in its own folder with init_dir's .spiceinit; returns the log, raises on any error."""
    deck = Path(deck).resolve()
    env = dict(os.environ, SPICE_USERINIT_DIR=str(Path(init_dir).resolve()), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    deck.with_suffix(".log").write_text(done.stdout)
    bad = ERROR.search(done.stdout)
    if done.returncode != 0 or bad:
        raise StudyError("ngspice failed on %s: %s" % (deck, bad.group(0) if bad else "exit %d" % done.returncode))
    return done.stdout


def signoff_sim(bench, corners, out):
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--out", str(out)],
                   check=True, stdout=subprocess.DEVNULL)


def rerun(base, name, change, names):
    """base's run.sp with one change, in base/name/ with the start-up file signoff wrote; returns its figures."""
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(base / "cells.spice", folder / "cells.spice")
    text = (base / "run.sp").read_text()
    if change:
        text = edit(text, *change)
    (folder / "run.sp").write_text(text)
    return figures(ngspice(folder / "run.sp", base.parents[2] / "spice"), names)


def sens():
    """Run D: tg_inject's extracted decks at five corners, the edge time or clkb's edge moved against clk's."""
    out = OUT / "sens"
    signoff_sim("tg_inject", SENS_CORNERS, out)
    jobs = [(c, v) for c in SENS_CORNERS for v in SENS_VARIANTS]
    with ThreadPoolExecutor(os.cpu_count()) as pool:
        results = list(pool.map(lambda job: rerun(out / "spec/tg_inject" / job[0], job[1], SENS_VARIANTS[job[1]], SENS_FIGURES), jobs))
    for (corner, variant), got in zip(jobs, results):
        if variant == "bench":
            signoff_figures = figures((out / "spec/tg_inject" / corner / "run.log").read_text(), SENS_FIGURES)
            if got != signoff_figures:
                raise StudyError("%s: the unedited deck gave %s, signoff %s" % (corner, got, signoff_figures))
        for name, value in got.items():
            print("%s_%s_%s = %.4g" % (name, variant, corner, value))


def fine():
    """Run F: tg_ron's extracted deck at ss_wcs_1v08, Vc in 0.5 mV steps."""
    out = OUT / "fine"
    signoff_sim("tg_ron", ["ss_wcs_1v08"], out)
    got = rerun(out / "spec/tg_ron/ss_wcs_1v08", "fine", FINE, FINE_FIGURES)
    for name, value in got.items():
        print("%s_fine_ss_wcs_1v08 = %.6g" % (name, value))


def hand():
    """Run E: tg_hand_tt_1v20.sp and tg_hand_ss_1v08.sp, the kit's models only."""
    out = OUT / "hand"
    out.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    (out / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    here = Path(__file__).resolve().parent
    for deck in ("tg_hand_tt_1v20", "tg_hand_ss_1v08"):
        for name in ("%s.sp" % deck, "tg_hand_op.inc"):
            shutil.copy(here / name, out / name)
        got = figures(ngspice(out / ("%s.sp" % deck), out), HAND_FIGURES)
        for name, value in got.items():
            print("%s_%s = %.6g" % (name, deck[len("tg_hand_"):], value))


def fault():
    """Run G: tg_inject at 17 corners on a copy of HEAD with tests/faults/tg_dummy_full_size.patch applied."""
    out = OUT / "fault"
    if out.exists():
        shutil.rmtree(out)
    copy = out / "copy"
    copy.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", "HEAD"], check=True, stdout=subprocess.PIPE).stdout
    subprocess.run(["tar", "-x", "-C", str(copy)], input=archive, check=True)
    subprocess.run(["patch", "-p1", "-i", "tests/faults/tg_dummy_full_size.patch"], cwd=copy, check=True, stdout=subprocess.DEVNULL)
    subprocess.run(["make", "gds", "PYTHON=%s" % sys.executable], cwd=copy, check=True, stdout=subprocess.DEVNULL)
    # signoff sim exits 1 when a row is missed, as the planted bug should make tg_x_inject; every
    # corner's log must still hold both figures
    done = subprocess.run(["signoff", "sim", CONFIG, "tg_inject", "--out", "build/sim"], cwd=copy, stdout=subprocess.DEVNULL)
    if done.returncode not in (0, 1):
        raise StudyError("fault: signoff sim exited %d" % done.returncode)
    runs = sorted((copy / "build/sim/spec/tg_inject").glob("*/run.log"))
    if len(runs) != 17:
        raise StudyError("fault: %d corners ran, 17 expected" % len(runs))
    for log in runs:
        for name, value in figures(log.read_text(), SENS_FIGURES).items():
            print("%s_fault_%s = %.4g" % (name, log.parent.name, value))


STUDIES = {"hand": hand, "sens": sens, "fine": fine, "fault": fault}


def main(argv):
    if len(argv) != 1 or argv[0] not in STUDIES:
        print(__doc__)
        return 2
    try:
        STUDIES[argv[0]]()
    except (StudyError, subprocess.CalledProcessError, OSError) as err:
        print("tg_studies: %s" % err, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
