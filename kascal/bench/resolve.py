"""resolve: the theta bench at 0.999 and 1.001, the stretch rows, in an ngspice process of its own (design review R24)."""
import sys

from kascal.bench import theta

THETAS = (("0999", 0.999), ("1001", 1.001))

if __name__ == "__main__":
    sys.exit(theta.main(THETAS, "resolve"))
