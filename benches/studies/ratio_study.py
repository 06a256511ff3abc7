"""Where the block's dV10 at theta = 1 comes from, and how far the solver's tolerances move it
(doc/ratio.md; architecture 1.5 asks a miss of the resolve rows to be printed with its parts).

    python3 benches/studies/ratio_study.py parts RUN_FOLDER [--out build/studies/ratio_study]
    python3 benches/studies/ratio_study.py tolerance RUN_FOLDER [--out build/studies/ratio_study]

RUN_FOLDER is one corner of the ratio bench as signoff ran it (it holds run.sp and cells.spice,
e.g. build/signoff/mismatch_amp-schematic/spec/ratio/sf_bcs_1v08). Each variant is a copy of that
deck run by its own ngspice process, one after the other.
- parts: the deck as it is, and with the transmission gates of one group replaced by an ideal
  switch (100 ohm on, 1e14 ohm off, closed while its clk is above VDD/2; no charge, no dummy):
  the X switch (XSX), A2's summing-node switch (XSA2), the seven plate switches (XS1V .. XS3H).
  A group whose ideal switch takes dV10 to near zero is where the error comes from. Prints
  dv10_mv_as_drawn, dv10_mv_ideal_x, dv10_mv_ideal_a2, dv10_mv_ideal_plates.
- tolerance: the deck with its .option line set to ngspice's default reltol (1e-3), to the deck's
  own (1e-4), to 1e-5, and to 1e-4 with chgtol 1e-16 (the default is 1e-14 C, ten times the
  charge the rows care about); and the deck's with a 1 ns step ceiling in place of its own (10 ns
  since doc/runtime.md run P1, 2 ns at doc/ratio.md run R3). Prints dv10_mv_VARIANT for each.
A study for a document, not a check: it exits 1 only on a run it cannot read.
"""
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
GROUPS = (("as_drawn", None), ("ideal_x", r"XSX"), ("ideal_a2", r"XSA2"), ("ideal_plates", r"XS[123][A-Z]"))


def with_ideal(cells, pattern):
    """CELLS (signoff's cells.spice) with the instances PATTERN of mismatch_amp made ideal."""
    if pattern is None:
        return cells
    text, n = re.subn(r"^(%s \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+) tg_\w+$" % pattern, r"\1 tg_ideal", cells, flags=re.M)
    if n == 0:
        raise ValueError("no switch instance matches %s" % pattern)
    return text + IDEAL


TOLERANCES = (("reltol_1e-3", ".option reltol=1e-3", None), ("reltol_1e-4", None, None),
              ("reltol_1e-5", ".option reltol=1e-5", None),
              ("reltol_1e-4_chgtol_1e-16", ".option reltol=1e-4 chgtol=1e-16", None),
              ("reltol_1e-4_step_1n", None, "1n"))
DECK_OPTION = re.compile(r"^\.option reltol=1e-4$", re.M)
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
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    got = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env)
    (folder / "run.log").write_text(got.stdout + got.stderr)
    return figures.read(got.stdout, ["dv10_v"])["dv10_v"]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("study", choices=["parts", "tolerance"])
    parser.add_argument("run_folder")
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
