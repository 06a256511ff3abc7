"""Every matched cap_cmim unit is its own m=1 instance (design review R9)."""
import re
import sys
from pathlib import Path

MODEL = "cap_cmim"


class Undecided(ValueError):
    """An input the check cannot judge; it counts as a failure."""


def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments and blank lines dropped, as
    (first physical line number, text)."""
    out = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise Undecided("line %d: a continuation with no line before it" % number)
            out[-1] = (out[-1][0], out[-1][1] + " " + stripped[1:])
            continue
        out.append((number, stripped))
    return out


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "mil": 25.4e-6}


def spice_number(text):
    """A plain SPICE number (optionally in braces or quotes, with a scale and unit letters:
    12e-6, 12u, 12um) as a float, else Undecided; kascal.bench.theta reads w, l and m with it too."""
    value = text.strip().strip("{}'\"").strip()
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", value.lower())
    if not match:
        raise Undecided("%r is no plain number" % text)
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def cap_instances(text):
    """Every cap_cmim instance as (line, name, plus, minus, m)."""
    found = []
    for number, line in logical_lines(text):
        if line.startswith(".") or line[0].lower() != "x":
            continue
        line = re.sub(r"\s*=\s*", "=", line)
        tokens = line.split()
        positional = [t for t in tokens if "=" not in t]
        if MODEL not in (t.lower() for t in positional[1:]):
            continue
        params = dict(t.split("=", 1) for t in tokens if "=" in t)
        params = {k.lower(): v for k, v in params.items()}
        if positional[-1].lower() != MODEL:
            raise Undecided("line %d: %s is not the last name before the parameters: %s" % (number, MODEL, line))
        nets = positional[1:-1]
        if len(nets) != 2:
            raise Undecided("line %d: %s has %d nets, 2 expected: %s" % (number, MODEL, len(nets), line))
        m = spice_number(params["m"]) if "m" in params else 1.0
        found.append((number, positional[0], nets[0], nets[1], m))
    return found


def problems(path):
    """What is wrong in one netlist file, as lines of text; raises Undecided where it can't judge."""
    path = Path(path)
    if path.suffix == ".sch":
        raise Undecided("%s is an xschem schematic: check its netlist" % path)
    try:
        text = path.read_text()
    except OSError as err:
        raise Undecided("%s: %s" % (path, err))
    found = []
    for number, name, plus, minus, m in cap_instances(text):
        if plus.lower() == minus.lower():
            continue                      # a dummy: both plates on one net
        # The kit's cap_cmim (capacitors_mod_mismatch.lib) draws one mismatch an instance and
        # multiplies C by m without drawing more: an m=8 line gives sigma(C2/C1) 0.121 %, eight
        # instances 0.042 %.
        if m != 1.0:
            found.append("%s:%d: %s (%s to %s) has m=%g; write each matched unit as its own m=1 instance"
                         % (path, number, name, plus, minus, m))
    return found


def main(argv):
    if not argv:
        print("cap_units: no netlist named")
        print("cap_units: FAIL")
        return 1
    failed = False
    for arg in argv:
        try:
            found = problems(arg)
        except Undecided as err:
            found = ["undecided: %s" % err]
        for line in found:
            print("cap_units: %s" % line)
        failed = failed or bool(found)
    print("cap_units: %s" % ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
