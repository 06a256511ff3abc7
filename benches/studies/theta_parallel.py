"""The second method for the theta editor (architecture 1.4 and 5.4, design review R13)."""
import argparse
import os
import re
import sys
from pathlib import Path

# the project's own kascal, whichever copy pip installed
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from kascal.bench import theta as editor  # noqa: E402

THETAS = (("0995", 0.995), ("1005", 1.005))
# the edit and the parallel capacitor carry the same charge per volt: a larger difference means
# the editor did not make the change it prints
LIMIT_PCT = 0.5
PLATES = ("x", "c2b")
OUT = Path("build/studies/theta_parallel")


def cap_of_header(header):
    """The cap corner (typ, wcs, bcs) that the header's cornerCAP.lib line names."""
    found = re.findall(r"^\.lib\s+\S*cornerCAP\.lib\s+cap_(\w+)\s*$", header, re.I | re.M)
    if len(found) != 1:
        raise editor.ThetaError("the header names %d cap corners (one cornerCAP.lib line expected)" % len(found))
    return found[0].lower()


def pdk_root_of_header(header):
    found = re.search(r"^\.lib\s+(\S+)/ihp-sg13g2/libs\.tech/ngspice/models/cornerCAP\.lib", header, re.I | re.M)
    if not found:
        raise editor.ThetaError("the header has no kit cornerCAP.lib line")
    return found.group(1)


def difference_pct(edit, parallel):
    """(parallel - edit) / edit in %: the editor's figure is the reference."""
    if edit == 0:
        raise editor.ThetaError("dv10 of the edited deck is 0: no difference can be formed")
    return 100.0 * (parallel - edit) / edit


def worst_pct(diffs):
    """The largest difference in size, and whether it holds the limit."""
    if not diffs:
        raise editor.ThetaError("no difference to judge")
    worst = max(abs(d) for d in diffs)
    return worst, worst <= LIMIT_PCT


def decks(netlist_text, header):
    """[(tag, deck text)] at each theta: the editor's deck (C2's units widened or narrowed), and the
    unedited netlist with an ideal capacitor of the editor's printed change of C2 beside C2."""
    netlist = editor.parse(netlist_text)
    leaves = editor.flatten(netlist)
    editor.check_units(editor.c2_units(leaves))
    nets = {n for e in leaves if e.nodes for n in e.nodes}
    missing = [n for n in PLATES if n not in nets]
    if missing:
        raise editor.ThetaError("no net %s in the flat block to place the parallel capacitor on" % ", ".join(missing))
    carea, cjsw = editor.kit_terms(cap_of_header(header), pdk_root_of_header(header))
    out = []
    for tag, theta in THETAS:
        edited, dc2 = editor.edit(leaves, theta, carea, cjsw)
        out.append(("edit_%s" % tag, editor.deck("theta = %g, C2 edited" % theta, header,
                                                  editor.flat_text(netlist, edited, "C2 edited by kascal.bench.theta"))))
        parallel = "ctheta_parallel %s %s %.10g" % (PLATES[0], PLATES[1], dc2)
        out.append(("parallel_%s" % tag, editor.deck("theta = %g, ideal capacitor beside C2" % theta, header,
                                                      editor.flat_text(netlist, leaves, "C2 as drawn, dC2 beside it", [parallel]))))
    return out


def spice_init_env(run_folder):
    """This environment, with SPICE_USERINIT_DIR at the start-up file signoff wrote for the run
    (its spice/.spiceinit loads the kit's OSDI models) where the folder lies in a signoff run."""
    env = dict(os.environ)
    for folder in Path(run_folder).resolve().parents:
        if (folder / "spice" / ".spiceinit").is_file():
            env["SPICE_USERINIT_DIR"] = str(folder / "spice")
            break
    return env


def study(run_folder, out):
    run_folder, out = Path(run_folder), Path(out)
    header = editor.read_text(run_folder / "header.spice", "header")
    netlist = editor.read_text(run_folder / "cells.spice", "netlist")
    out.mkdir(parents=True, exist_ok=True)
    logs = editor.run_decks(decks(netlist, header), out, spice_init_env(run_folder))
    diffs = []
    for tag, _ in THETAS:
        edit = editor.read_ratio(logs["edit_%s" % tag])[0]
        parallel = editor.read_ratio(logs["parallel_%s" % tag])[0]
        diff = difference_pct(edit, parallel)
        diffs.append(diff)
        print("dv10_edit_%s = %.6g" % (tag, edit))
        print("dv10_parallel_%s = %.6g" % (tag, parallel))
        print("diff_pct_%s = %.4g" % (tag, diff))
    worst, holds = worst_pct(diffs)
    print("diff_pct_worst = %.4g" % worst)
    return worst, holds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("run_folder", help="one corner of `signoff sim signoff/mismatch_amp.toml theta --corner C "
                        "--schematic` (or of the extracted view), holding the header.spice and cells.spice that "
                        "signoff gave kascal.bench.theta")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        worst, holds = study(args.run_folder, args.out)
    except editor.ThetaError as e:
        print("theta_parallel: %s" % e, file=sys.stderr)
        return 1
    if not holds:
        print("theta_parallel: FAIL, dv10 differs by %.3g %% (limit %g %%)" % (worst, LIMIT_PCT))
        return 1
    print("theta_parallel: PASS, within %g %%" % LIMIT_PCT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
