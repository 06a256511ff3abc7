"""The supply case of architecture 1.5 (design review R25): the block's decks through a package."""
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(Path(__file__).resolve().parent))
import tg_studies  # noqa: E402

StudyError, edit, ngspice = tg_studies.StudyError, tg_studies.edit, tg_studies.ngspice
CONFIG = "signoff/mismatch_amp.toml"
CORNERS = ["ss_wcs_1v08", "ss_wcs_1v32", "ss_bcs_1v08", "ss_bcs_1v32",
           "ff_wcs_1v08", "ff_wcs_1v32", "ff_bcs_1v08", "ff_bcs_1v32"]
VIEWS = ["schematic", "layout"]
# bench: (figures read, the row's figure, its limits)
BENCHES = {
    "x_switch": (["q_x_fc", "q_x_edge_fc", "split_b"], "q_x_fc", (-0.31, 0.31)),
    "a2_switch": (["q_s2_fc", "q_s2_edge_fc", "split_b"], "q_s2_fc", (-0.157, 0.157)),
    "ratio": (["dv10_v", "err_pct"], "err_pct", (-0.25, 0.25)),
}
SUPPLY = "Vdd vdd 0 dc {vdd}\n"
PACKAGE = ("Vdd vdd_board 0 dc {vdd}\n"
           "Lpkg_vdd vdd_board vdd_l 1n\n"
           "Rpkg_vdd vdd_l vdd 1\n"
           "Lpkg_vss 0 vss_l 1n\n"
           "Rpkg_vss vss_l vss 1\n")
BOUNCE = ("let vss_bounce_mv = 1e3*vecmax(abs(v(vss)))\n"
          "let vdd_droop_mv = 1e3*vecmax(abs(v(vdd_board) - v(vdd)))\n"
          'echo "vss_bounce_mv = $&vss_bounce_mv"\n'
          'echo "vdd_droop_mv = $&vdd_droop_mv"\n'
          ".endc\n")


def packaged(deck):
    """The deck with its supplies through the package: every instance's ground pin on vss."""
    text = edit(deck, SUPPLY, PACKAGE)
    lines = []
    moved = 0
    for line in text.splitlines(keepends=True):
        words = line.split()
        if line[:1] in "Xx" and "0" in words[1:]:
            line = " ".join("vss" if (i > 0 and w == "0") else w for i, w in enumerate(words)) + "\n"
            moved += 1
        lines.append(line)
    if not moved:
        raise StudyError("packaged: no instance on ground")
    return edit("".join(lines), ".endc\n", BOUNCE)


# Levers, each from the block without its decoupling MOS, on the packaged deck (run P2)
DECAP = "XMdecap vss vdd vss vss sg13_lv_nmos w=10u l=2u ng=1 m=8\n"
CA_VSS = "XCA out vss cap_cmim"
NO_DECAP = [(DECAP, "")]
LEVERS = {
    "as_drawn": [],
    "no_decap": NO_DECAP,
    "ca_vcm": NO_DECAP + [(CA_VSS, "XCA out vcm cap_cmim")],
    "ca_vcm_cb_vss": NO_DECAP + [(CA_VSS, "XCA out vcm cap_cmim\nCb_study hold vss 0.2p")],
    "decap_1p": [(DECAP, "Cdecap_study vdd vss 1p\n")],
    "decap_2p": [(DECAP, "Cdecap_study vdd vss 2p\n")],
    "decap_5p": [(DECAP, "Cdecap_study vdd vss 5p\n")],
}
# the ss corner with the most bounce and the ff corners where a row came nearest its line
LEVER_CORNERS = ["ss_wcs_1v32", "ff_bcs_1v08", "ff_wcs_1v32", "ff_bcs_1v32"]
# CB on HOLD is a lever of A2's loop: x_switch holds HOLD with a source
LEVER_BENCHES = {"x_switch": [v for v in LEVERS if v != "ca_vcm_cb_vss"], "a2_switch": list(LEVERS)}


def rerun(base, name="package", edits=()):
    """base's deck with the package and edits, in base/name/; returns its log."""
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((base / "cells.spice").read_text())
    text = packaged((base / "run.sp").read_text())
    for old, new in edits:
        text = edit(text, old, new)
    (folder / "run.sp").write_text(text)
    return ngspice(folder / "run.sp", base.parents[2] / "spice")


def signoff_sim(bench, view, out, jobs, corners=CORNERS):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(jobs), "--out", str(out)]
    if view == "schematic":
        command.insert(4, "--schematic")
    subprocess.run(command, check=True, stdout=subprocess.DEVNULL)
    return [out / "spec" / bench / c for c in corners]


def simulate(bench, view, out, jobs):
    """{corner: (ideal figures, package figures)} of one bench in one view."""
    names = BENCHES[bench][0]
    bases = signoff_sim(bench, view, out, jobs)
    with ThreadPoolExecutor(jobs) as pool:
        logs = list(pool.map(rerun, bases))
    got = {}
    for corner, base, log in zip(CORNERS, bases, logs):
        ideal = tg_studies.figures((base / "run.log").read_text(), names)
        got[corner] = (ideal, tg_studies.figures(log, names + ["vss_bounce_mv", "vdd_droop_mv"]))
    return got


def levers(bench, out, jobs):
    """{(corner, lever): the row's figure and the bounce} of one bench on the schematic."""
    names = [BENCHES[bench][1], "vss_bounce_mv"]
    bases = signoff_sim(bench, "schematic", out, jobs, LEVER_CORNERS)
    work = [(base, lever) for base in bases for lever in LEVER_BENCHES[bench]]
    with ThreadPoolExecutor(jobs) as pool:
        logs = list(pool.map(lambda job: rerun(job[0], job[1], LEVERS[job[1]]), work))
    return {(base.name, lever): tg_studies.figures(log, names) for (base, lever), log in zip(work, logs)}


def verdict(value, limits):
    return "met" if limits[0] <= value <= limits[1] else "missed"


def table(results):
    """Markdown: one line a bench, view and corner, the row's figure with the ideal supply's beside it."""
    out = ["| bench | view | corner | ideal supply | through the package | VSS bounce (mV) | VDD droop (mV) | row |",
           "|---|---|---|---|---|---|---|---|"]
    for (bench, view), got in results.items():
        _, figure, limits = BENCHES[bench]
        for corner in CORNERS:
            ideal, pkg = got[corner]
            out.append("| %s | %s | %s | %.4g | %.4g | %.3g | %.3g | %s |" % (
                bench, view, corner, ideal[figure], pkg[figure], pkg["vss_bounce_mv"], pkg["vdd_droop_mv"],
                verdict(pkg[figure], limits)))
    return "\n".join(out) + "\n"


def lever_table(bench, got):
    figure, limits = BENCHES[bench][1], BENCHES[bench][2]
    names = LEVER_BENCHES[bench]
    out = ["| corner | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for corner in LEVER_CORNERS:
        cells = []
        for lever in names:
            value = got[(corner, lever)][figure]
            cells.append(("%+.3f" if limits[0] <= value <= limits[1] else "**%+.3f**") % value)
        out.append("| %s | %s |" % (corner, " | ".join(cells)))
    return "%s, %s (fC; bold: outside the row):\n\n%s\n" % (bench, figure, "\n".join(out))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", nargs="?", choices=["case", "levers", "deck"], default="case",
                        help="case: ideal supply against the package (run P1); levers: each lever through the package "
                             "(run P2); deck: write each --bench's deck through the package to --out/BENCH_package.sp "
                             "(signoff/supply_case.toml)")
    parser.add_argument("--out", default="build/studies/supply_case")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES), help="default: all three")
    parser.add_argument("--view", action="append", choices=VIEWS, help="default: both")
    args = parser.parse_args(argv)
    out = Path(args.out) / args.mode
    results = {}
    try:
        if args.mode == "deck":
            out = Path(args.out)
            out.mkdir(parents=True, exist_ok=True)
            for bench in args.bench or list(LEVER_BENCHES):
                text = packaged((ROOT / "benches" / ("%s.sp" % bench)).read_text())
                title = "* %s_package: benches/%s.sp through the package, written by benches/studies/supply_case.py\n"
                body = text.split("\n")
                while body and body[0].startswith("*"):
                    body.pop(0)
                (out / ("%s_package.sp" % bench)).write_text(title % (bench, bench) + "\n".join(body))
            return 0
        if args.mode == "levers":
            text = ""
            for bench in args.bench or list(LEVER_BENCHES):
                got = levers(bench, out / bench, args.jobs)
                for (corner, lever), values in got.items():
                    for name, value in values.items():
                        print("%s_%s_%s = %.5g" % (name, lever, corner, value))
                text += lever_table(bench, got) + "\n"
            (out / "table.md").write_text(text)
            print(text, end="")
            return 0
        for bench in args.bench or list(BENCHES):
            for view in args.view or VIEWS:
                got = simulate(bench, view, out / bench / view, args.jobs)
                results[(bench, view)] = got
                for corner, (ideal, pkg) in got.items():
                    for name, value in ideal.items():
                        print("%s_ideal_%s_%s = %.5g" % (name, corner, view, value))
                    for name, value in pkg.items():
                        print("%s_package_%s_%s = %.5g" % (name, corner, view, value))
    except (StudyError, subprocess.CalledProcessError, OSError) as err:
        print("supply_case: %s" % err, file=sys.stderr)
        return 1
    (out / "table.md").write_text(table(results))
    print(table(results), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
