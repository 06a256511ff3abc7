"""Second source of a2_switch's charge: HOLD less OUT a cycle times C3 (doc/a2_switch.md, run S)."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tg_studies  # noqa: E402

StudyError, edit, ngspice, figures = tg_studies.StudyError, tg_studies.edit, tg_studies.ngspice, tg_studies.figures
CONFIG = "signoff/mismatch_amp.toml"
RELTOL = (".option reltol=1e-4", ".option reltol=1e-5")
C3 = ".control\n", "Vc3_study c3ff 0 dc {8*(144*cap_carea*1e15 + 48*0.04)}\n.control\n"
# HOLD at the end of P2 of cycle k against OUT at the end of its P1, as benches/a2_switch.sp reads them
SAMPLE_HOLD = """let h = 1e3*v(hold)
let o = 1e3*v(out)
let c3_ff = v(c3ff)[0]
let s = 0
let k = 1
while k <= 9
  let t_hold = k*1e-6 + 949e-9
  let t_out = k*1e-6 + 449e-9
  let j = 1
  while t[j] < t_out
    let j = j + 1
  end
  let f = (t_out - t[j-1])/(t[j] - t[j-1])
  let o_k = o[j-1] + f*(o[j] - o[j-1])
  while t[j] < t_hold
    let j = j + 1
  end
  let f = (t_hold - t[j-1])/(t[j] - t[j-1])
  let h_k = h[j-1] + f*(h[j] - h[j-1])
  let s = s + h_k - o_k
  let k = k + 1
end
let dv_c3_mv = s/9
let q_c3_fc = -dv_c3_mv*c3_ff/1e3
echo "dv_c3_mv = $&dv_c3_mv"
echo "q_c3_fc = $&q_c3_fc"
.endc
"""


def held_charge(ratio_base):
    """The ratio deck at ratio_base with reltol 1e-5 and the mean S/H step of cycles 1 to 9."""
    folder = ratio_base / "hold"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((ratio_base / "cells.spice").read_text())
    text = edit(edit((ratio_base / "run.sp").read_text(), *RELTOL), *C3)
    (folder / "run.sp").write_text(edit(text, ".endc\n", SAMPLE_HOLD))
    return figures(ngspice(folder / "run.sp", ratio_base.parents[2] / "spice"), ["dv_c3_mv", "q_c3_fc"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ff_bcs_1v32",
                        help="corner of the ratio and a2_switch decks, on the schematic (default ff_bcs_1v32)")
    parser.add_argument("--out", default="build/studies/a2_switch/source")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        subprocess.run(["signoff", "sim", CONFIG, "ratio", "a2_switch", "--schematic", "--corner", args.corner,
                        "-j", "2", "--out", str(out)], check=True, stdout=subprocess.DEVNULL)
        bench = figures((out / "spec/a2_switch" / args.corner / "run.log").read_text(), ["q_s2_fc", "dv_hold_mv"])
        held = held_charge(out / "spec/ratio" / args.corner)
    except (StudyError, subprocess.CalledProcessError, OSError) as err:
        print("a2_switch_source: %s" % err, file=sys.stderr)
        return 1
    print("q_s2_fc = %.5g" % bench["q_s2_fc"])
    print("dv_hold_mv = %.5g" % bench["dv_hold_mv"])
    print("dv_c3_mv = %.5g" % held["dv_c3_mv"])
    print("q_c3_fc = %.5g" % held["q_c3_fc"])
    print("ratio = %.4g" % (held["q_c3_fc"] / bench["q_s2_fc"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
