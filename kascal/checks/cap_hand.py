"""Hand calculation of the arrays' capacitors beside the cap_ratio bench's figures."""
import sys

from kascal import figures
from kascal.cells import cap_cc4, cap_cc8, cap_cc8_c3
from kascal.primitives.cap_array import unit_capacitance_f

# the bench's C1 and C2 (extracted, wiring included) against the hand C without wiring
TOLERANCE_PCT = 3.0

# figure printed by the bench -> (units, unit side in um)
FIGURES = {
    "c1_ff": (cap_cc8.COUNTS[0], cap_cc8.UNIT_UM),
    "c2_ff": (cap_cc8.COUNTS[1], cap_cc8.UNIT_UM),
    "c1_cc4_ff": (cap_cc4.COUNTS[0], cap_cc4.UNIT_UM),
    "c2_cc4_ff": (cap_cc4.COUNTS[1], cap_cc4.UNIT_UM),
    "c1_cc8_c3_ff": (cap_cc8_c3.COUNTS[0], cap_cc8_c3.UNIT_UM),
    "c2_cc8_c3_ff": (cap_cc8_c3.COUNTS[1], cap_cc8_c3.UNIT_UM),
    "c3_cc8_c3_ff": (cap_cc8_c3.C3_UNITS, cap_cc8_c3.UNIT_UM),
}

def read_figures(text):
    """The bench's C1, C2 and C3 figures; one missing, unreadable, not finite or printed twice is an error."""
    return figures.read(text, list(FIGURES))


def compare(found):
    """Rows (name, bench fF, hand fF, deviation %, ok). Hand C = units x (area x 1.5 fF/um2 +
    perimeter x 40 aF/um), the kit's cap_cmim model at cap_typ, without wiring."""
    rows = []
    for name, (units, side) in FIGURES.items():
        hand_ff = units * unit_capacitance_f(side) * 1e15
        dev = 100.0 * (found[name] / hand_ff - 1.0)
        rows.append((name, found[name], hand_ff, dev, abs(dev) <= TOLERANCE_PCT))
    return rows


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m kascal.checks.cap_hand RUN.log", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as f:
            rows = compare(read_figures(f.read()))
    except (OSError, ValueError) as err:
        print("cap_hand: FAIL: %s" % err)
        return 1
    for name, bench, hand, dev, ok in rows:
        print("%s = %.2f fF (hand %.2f fF, %+.2f %%)%s" % (name, bench, hand, dev, "" if ok else "  OUT OF %.0f %%" % TOLERANCE_PCT))
    bad = [r for r in rows if not r[4]]
    print("cap_hand: %s" % ("FAIL" if bad else "PASS"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
