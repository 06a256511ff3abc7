"""The iterative SC mismatch amplifier in closed form (architecture 1.1)."""


def closed_form(theta, k, v_in=1.0):
    """dV_k = (1 - theta^k) V_IN, in the unit of v_in, after reset and k cycles of phase 1 and
    phase 2 with C2 = theta*C1: Tiew and Geiger, *An Alternative Method for Characterizing
    Capacitor Matching*, section "Basic idea", equation (4)."""
    if k < 0 or int(k) != k:
        raise ValueError("k counts cycles: a non-negative integer, not %r" % (k,))
    if not theta > 0:
        raise ValueError("theta = C2/C1 must be positive, not %r" % (theta,))
    return (1.0 - theta ** int(k)) * v_in


def recurrence(theta, k, v_in=1.0):
    """dV_k by the cycle-by-cycle recurrence dV_k = (1 - theta) V_IN + theta dV_(k-1), dV_0 = 0;
    equals closed_form up to rounding."""
    dv = 0.0
    for _ in range(int(k)):
        dv = (1.0 - theta) * v_in + theta * dv
    return dv


def parse_table(text):
    """Read a table of dV_k per volt: a header 'k \\ theta' followed by the thetas, then one row
    per k. Comment lines start with '#'. Returns {(k, theta): value}. Any other line, a row of
    the wrong length, a repeated k or no rows at all is an error."""
    thetas = None
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if thetas is None:
            if fields[:3] != ["k", "\\", "θ"] and fields[:3] != ["k", "\\", "theta"]:
                raise ValueError("line %d: expected the header 'k \\ theta ...', got %r" % (number, line))
            try:
                thetas = [float(f) for f in fields[3:]]
            except ValueError:
                raise ValueError("line %d: unreadable theta in %r" % (number, line)) from None
            if not thetas:
                raise ValueError("line %d: the header names no theta" % number)
            continue
        if len(fields) != len(thetas) + 1:
            raise ValueError("line %d: %d fields where %d were expected: %r" % (number, len(fields), len(thetas) + 1, line))
        try:
            k = int(fields[0])
            values = [float(f) for f in fields[1:]]
        except ValueError:
            raise ValueError("line %d: unreadable number in %r" % (number, line)) from None
        for theta, value in zip(thetas, values):
            if (k, theta) in table:
                raise ValueError("line %d: k = %d appears twice" % (number, k))
            table[(k, theta)] = value
    if not table:
        raise ValueError("no table rows found")
    return table
