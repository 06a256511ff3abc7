"""The tables of doc/ratio.md from one signoff run of the block (outside CI)."""
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from kascal import figures, theory  # noqa: E402

# the corners of the specification, in its order
with open(Path(__file__).resolve().parents[2] / "signoff" / "mismatch_amp.limits.toml", "rb") as _f:
    CORNERS = [corner["name"] for corner in tomllib.load(_f)["corner"]]
THETAS = (("0995", 0.995), ("1005", 1.005), ("0999", 0.999), ("1001", 1.001))
# Tiew and Geiger, "An Alternative Method for Characterizing Capacitor Matching", section
# "Simulation result": the simulated dV_OUT per volt (HSPICE, 82 dB, 10 MHz op-amp), k = 1..10
# (its caption reads "Table 1"; the text calls it Table 2). Compared only, never a pass mark.
PAPER_SIMULATED = {
    "0995": [0.0061, 0.0127, 0.0193, 0.0258, 0.0330, 0.0397, 0.0461, 0.0532, 0.0593, 0.0662],
    "1005": [-0.0040, -0.0070, -0.0099, -0.0135, -0.0164, -0.0191, -0.0221, -0.0263, -0.0300, -0.0330],
}


def read(path, names):
    return figures.read(Path(path).read_text(), names)


def main():
    """ratio_table.py [SPEC_FOLDER], the spec folder of `signoff run signoff/mismatch_amp.toml -D
    view=schematic -D gds=`: the rows at every corner beside the closed form (kascal.theory), and
    dV_k / V_IN at tt_1v20 beside the closed form and the paper's table. A figure missing stops it."""
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/mismatch_amp-schematic/spec")
    print("| corner | err_pct (%) | dV10 at theta = 1 (mV) | dv10_0995 (V/V) | vs closed form (%) "
          "| dv10_1005 (V/V) | vs closed form (%) | dv10_0999 (V/V) | dv10_1001 (V/V) | idd (uA) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        ratio = read(spec / "ratio" / corner / "run.log", ["err_pct", "dv10_v"])
        theta = read(spec / "theta" / corner / "command.log", ["dv10_%s" % t for t, _ in THETAS[:2]])
        theta |= read(spec / "resolve" / corner / "command.log", ["dv10_%s" % t for t, _ in THETAS[2:]])
        idd = read(spec / "supply" / corner / "run.log", ["idd_ua"])["idd_ua"]
        cells = [corner, "%+.4f" % ratio["err_pct"], "%+.3f" % (1e3 * ratio["dv10_v"])]
        for tag, th in THETAS:
            got = theta["dv10_" + tag]
            cells.append("%+.5f" % got)
            if tag in ("0995", "1005"):
                cells.append("%+.1f" % (100 * (got / theory.closed_form(th, 10) - 1)))
        cells.append("%.1f" % idd)
        print("| " + " | ".join(cells) + " |")
    print()
    log = (spec / "theta" / "tt_1v20" / "command.log").read_text()
    vin = read(spec / "ratio" / "tt_1v20" / "run.log", ["v_in_v"])["v_in_v"]
    print("| k | 0.995 ours | closed form | paper simulated | 1.005 ours | closed form | paper simulated |")
    print("|---|---|---|---|---|---|---|")
    for k in range(1, 11):
        cells = [str(k)]
        for tag, th in THETAS[:2]:
            got = figures.read(log, ["dv_%s_k%d_v" % (tag, k)])["dv_%s_k%d_v" % (tag, k)] / vin
            cells += ["%+.4f" % got, "%+.4f" % theory.closed_form(th, k), "%+.4f" % PAPER_SIMULATED[tag][k - 1]]
        print("| " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
