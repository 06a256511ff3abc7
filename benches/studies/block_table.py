"""The corner table of doc/block_schematic.md: each row of the block at each corner (outside CI)."""
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kascal import values  # noqa: E402

with open(ROOT / "signoff" / "mismatch_amp.limits.toml", "rb") as _f:
    _LIMITS = tomllib.load(_f)
CORNERS = [corner["name"] for corner in _LIMITS["corner"]]
with open(ROOT / "signoff" / "mismatch_amp.toml", "rb") as _f:
    _OWN = tomllib.load(_f)
UNITS = {spec["name"]: spec.get("unit", "") for spec in _LIMITS["spec"] + _OWN.get("spec", [])}
GROUPS = [
    ("OTA and loop", ["ota_gain", "ota_ugf", "ota_pm", "az_pm", "loop_pm", "psrr"]),
    ("ratio, supply and start-up", ["ratio_error", "sense_0995", "sense_1005", "resolve_0999", "resolve_1001",
                                    "supply_current", "supply_every_corner", "startup", "bias_settle"]),
    ("clock driver", ["drv_skew_x", "drv_skew_a2", "drv_lead_x", "drv_lead_a2"]),
]


def table(values_csv):
    """One markdown table a group, a line a corner in the specification's order; a row measured at
    fewer corners (supply_current, at tt_1v20) reads '-' at the others. A row of the groups with no
    value at any corner, a corner not the specification's, or a value printed twice raises."""
    got = {}
    for (row, where), value in values.read(values_csv).items():
        if where not in CORNERS:
            if where.split(",")[0] in CORNERS:
                continue  # a Monte Carlo row's 'CORNER, mean of N samples'
            raise ValueError("%s: %s at %r, not a corner of the specification" % (values_csv, row, where))
        got[(row, where)] = value
    out = []
    for title, rows in GROUPS:
        for row in rows:
            if not any((row, c) in got for c in CORNERS):
                raise ValueError("%s: no value of %s" % (values_csv, row))
        out.append("%s:\n" % title)
        out.append("| corner | " + " | ".join("%s (%s)" % (r, UNITS.get(r, "")) for r in rows) + " |")
        out.append("|---" * (len(rows) + 1) + "|")
        for c in CORNERS:
            cells = []
            for r in rows:
                v = got.get((r, c))
                cells.append("-" if v is None else ("%.6g" % (v / 1e6) if UNITS.get(r) == "Hz" else "%.5g" % v))
            out.append("| %s | %s |" % (c, " | ".join(cells)))
        out.append("")
    return "\n".join(out).replace("(Hz)", "(MHz)")


def main():
    """block_table.py [SPEC_FOLDER]: the spec folder of `signoff run signoff/mismatch_amp.toml -D
    view=schematic -D gds=`."""
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/mismatch_amp-schematic/spec")
    try:
        print(table(spec / "values.csv"))
    except (OSError, ValueError) as e:
        print("block_table: %s" % e)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
