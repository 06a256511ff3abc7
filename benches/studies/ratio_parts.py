"""Which switch makes the block's dV10 at theta = 1 (docs/ratio.md, the resolve rows' parts;
architecture 1.5 asks a miss there to be printed with its parts).

    python3 benches/studies/ratio_parts.py RUN_FOLDER [--out build/studies/ratio_parts]

RUN_FOLDER is one corner of the ratio bench as signoff ran it (it holds run.sp and cells.spice,
e.g. build/signoff/mismatch_amp-schematic/spec/ratio/sf_bcs_1v08). The deck is run again four
times, one ngspice process each, in turn: as it is, and with the transmission gates of one group
replaced by an ideal switch (100 ohm on, 1e14 ohm off, closed while its clk is above VDD/2; no
charge, no dummy): the X switch (XSX), A2's summing-node switch (XSA2), and the seven plate
switches (XS1V .. XS3H). A group whose ideal switch takes dV10 to near zero is where the error
comes from. Prints dv10_mv_AS_DRAWN, dv10_mv_IDEAL_X, dv10_mv_IDEAL_A2, dv10_mv_IDEAL_PLATES.
A study for a document, not a check: it exits 1 only on a run it cannot read.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from kascal import figures  # noqa: E402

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


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder")
    parser.add_argument("--out", default="build/studies/ratio_parts")
    args = parser.parse_args()
    source = Path(args.run_folder)
    deck, cells = (source / "run.sp").read_text(), (source / "cells.spice").read_text()
    # signoff's own start-up file (the kit's OSDI models), beside the spec folder of its run
    init = next((p / "spice" for p in source.parents if (p / "spice" / ".spiceinit").is_file()), None)
    if init is None:
        print("ratio_parts: no spice/.spiceinit above %s" % source, file=sys.stderr)
        return 1
    for name, pattern in GROUPS:
        folder = Path(args.out) / source.name / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(with_ideal(cells, pattern))
        (folder / "run.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                             env=dict(os.environ, SPICE_USERINIT_DIR=str(init.resolve())))
        (folder / "run.log").write_text(run.stdout + run.stderr)
        try:
            dv10 = figures.read(run.stdout, ["dv10_v"])["dv10_v"]
        except ValueError as e:
            print("ratio_parts: %s: %s" % (name, e), file=sys.stderr)
            return 1
        print("dv10_mv_%s = %.4g" % (name, 1e3 * dv10))
    return 0


if __name__ == "__main__":
    sys.exit(main())
