"""resolve: the theta bench at 0.999 and 1.001, the stretch rows, in a process of its own."""
import sys

from kascal.bench import theta

# apart from theta's process, so that a failed stretch deck voids no binding row (design review R24)
THETAS = (("0999", 0.999), ("1001", 1.001))

if __name__ == "__main__":
    sys.exit(theta.main(THETAS, "resolve"))
