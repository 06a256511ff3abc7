"""Where dV10 at theta = 1 comes from, and how far the tolerances move it (doc/ratio.md)."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from kascal import figures  # noqa: E402
from theta_parallel import spice_init_env  # noqa: E402

IDEAL = """
.subckt tg_ideal a b clk clkb dn dp VDD VSS
* an ideal switch with the cell's pins: closed while clk is above half of the supply
Bth th VSS v = 0.5*v(VDD, VSS)
Sw a b clk th swideal
.model swideal sw vt=0 vh=0 ron=100 roff=1e14
.ends tg_ideal
"""
# the X switch, A2's summing-node switch, the seven plate switches XS1V .. XS3H
GROUPS = (("as_drawn", None), ("ideal_x", r"XSX"), ("ideal_a2", r"XSA2"), ("ideal_plates", r"XS[123][A-Z]"))


def with_ideal(cells, pattern):
    """CELLS (signoff's cells.spice) with the instances PATTERN of mismatch_amp made ideal."""
    if pattern is None:
        return cells
    text, n = re.subn(r"^(%s \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+) tg_\w+$" % pattern, r"\1 tg_ideal", cells, flags=re.M)
    if n == 0:
        raise ValueError("no switch instance matches %s" % pattern)
    return text + IDEAL


# ngspice's default chgtol, 1e-14 C, is ten times the charge the rows care about
TOLERANCES = (("reltol_1e-3", ".option reltol=1e-3", None), ("reltol_1e-4", None, None),
              ("reltol_1e-5", ".option reltol=1e-5", None),
              ("reltol_1e-4_chgtol_1e-16", ".option reltol=1e-4 chgtol=1e-16", None),
              ("reltol_1e-4_step_1n", None, "1n"))
DECK_OPTION = re.compile(r"^\.option reltol=1e-4$", re.M)
# the deck's step ceiling: 10 ns since doc/runtime.md run P1, 2 ns at doc/ratio.md run R3
DECK_TRAN = re.compile(r"^tran 0\.5n 10\.5u 0 10n$", re.M)


def with_options(deck, option, step):
    """DECK with its own .option line replaced by OPTION and its step ceiling by STEP; a deck
    without those lines raises, so a variant never runs unchanged by mistake."""
    if len(DECK_OPTION.findall(deck)) != 1 or len(DECK_TRAN.findall(deck)) != 1:
        raise ValueError("the deck has no single '.option reltol=1e-4' and 'tran 0.5n 10.5u 0 10n' line")
    if option:
        deck = DECK_OPTION.sub(option, deck)
    if step:
        deck = DECK_TRAN.sub("tran 0.5n 10.5u 0 %s" % step, deck)
    return deck


def run(folder, deck, cells, env):
    """dV10 of one variant, in an ngspice process of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    got = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env)
    (folder / "run.log").write_text(got.stdout + got.stderr)
    return figures.read(got.stdout, ["dv10_v"])["dv10_v"]


def main():
    """A study for a document, not a check: it exits 1 only on a run it cannot read. Architecture 1.5
    asks a miss of the resolve rows to be printed with its parts."""
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("study", choices=["parts", "tolerance"],
                        help="parts: the deck as drawn, and with the switches of one group ideal (100 ohm on, "
                        "1e14 ohm off, no charge, no dummy): a group whose ideal switch takes dV10 near zero is "
                        "where the error comes from. tolerance: reltol 1e-3 (ngspice's default), 1e-4 (the deck's), "
                        "1e-5, 1e-4 with chgtol 1e-16, and a 1 ns step ceiling")
    parser.add_argument("run_folder", help="one corner of the ratio bench as signoff ran it, holding run.sp and "
                        "cells.spice, such as build/signoff/mismatch_amp-schematic/spec/ratio/sf_bcs_1v08")
    parser.add_argument("--out", default="build/studies/ratio_study")
    args = parser.parse_args()
    source = Path(args.run_folder)
    deck, cells = (source / "run.sp").read_text(), (source / "cells.spice").read_text()
    # signoff's own start-up file (the kit's OSDI models), beside the spec folder of its run
    env = spice_init_env(source)
    if "SPICE_USERINIT_DIR" not in env or not Path(env["SPICE_USERINIT_DIR"], ".spiceinit").is_file():
        print("ratio_study: no spice/.spiceinit above %s" % source, file=sys.stderr)
        return 1
    if args.study == "parts":
        variants = [(name, deck, with_ideal(cells, pattern)) for name, pattern in GROUPS]
    else:
        variants = [(name, with_options(deck, option, step), cells) for name, option, step in TOLERANCES]
    for name, text, netlist in variants:
        try:
            dv10 = run(Path(args.out) / args.study / source.name / name, text, netlist, env)
        except ValueError as e:
            print("ratio_study: %s: %s" % (name, e), file=sys.stderr)
            return 1
        print("dv10_mv_%s = %.4g" % (name, 1e3 * dv10))
    return 0


if __name__ == "__main__":
    sys.exit(main())
