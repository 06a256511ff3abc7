"""design/ota_miller.yaml: the sizes that the schematics, the benches and the study share."""
import re

import yaml

from kascal.checks.cap_units import logical_lines

# by netlist name (XM1, XR1, XCC1): finger width and length in um, finger count, an rppd's bends (0)
KEYS = ("w", "l", "m", "b")
_LINE = re.compile(r"^\s*(X\w+)\s+(.*)$", re.IGNORECASE)
_PARAM = re.compile(r"\b(w|l|m|b|ng)\s*=\s*([^\s]+)", re.IGNORECASE)


def load(path):
    with open(path) as f:
        data = yaml.safe_load(f)
    if not isinstance(data, dict) or "cells" not in data:
        raise ValueError("%s: no 'cells' table" % path)
    return data


def _um(text):
    """'5u', '5e-6', '0.5u' to um; a bare count ('4') stays as is. Anything else raises."""
    t = text.strip().lower()
    if t.endswith("u"):
        return float(t[:-1])
    v = float(t)
    return v * 1e6 if abs(v) < 1e-3 and v != 0 else v


def _fmt(key, value):
    if key in ("w", "l"):
        return "%gu" % value
    return "%d" % int(value)


def cell_of(text, cell):
    """The body lines of `.subckt CELL` in a netlist. No such subckt raises."""
    lines, inside, body = [line for _, line in logical_lines(text)], False, []
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt ") and low.split()[1] == cell.lower():
            inside = True
            continue
        if inside and low.startswith(".ends"):
            return body
        if inside:
            body.append(line)
    raise ValueError("no .subckt %s in the netlist" % cell)


def sizes_of(text, cell):
    """{instance: {w, l, m[, b]}} of every X instance with sizes in `.subckt CELL`. A test reads the
    design file's sizes back through this from the netlist that xschem writes of the annotated
    schematics, so the three can't drift apart."""
    sizes = {}
    for line in cell_of(text, cell):
        m = _LINE.match(line)
        if not m or line.lstrip().startswith("*"):
            continue
        params = {k.lower(): v for k, v in _PARAM.findall(m.group(2))}
        if not params:
            continue
        name = m.group(1).upper()
        if name in sizes:
            raise ValueError("instance %s twice in %s" % (name, cell))
        entry = {}
        for key in KEYS:
            if key in params:
                entry[key] = _um(params[key]) if key in ("w", "l") else int(float(params[key]))
        sizes[name] = entry
    return sizes


def apply(text, cell, sizes):
    """The netlist with the instances of `.subckt CELL` set to `sizes`. Every instance in
    `sizes` must be found exactly once and carry each of its keys already."""
    lines = [line for _, line in logical_lines(text)]
    seen, inside = set(), False
    for i, line in enumerate(lines):
        low = line.strip().lower()
        if low.startswith(".subckt ") and low.split()[1] == cell.lower():
            inside = True
            continue
        if inside and low.startswith(".ends"):
            inside = False
            continue
        m = _LINE.match(line) if inside else None
        if not m or m.group(1).upper() not in sizes:
            continue
        name = m.group(1).upper()
        if name in seen:
            raise ValueError("instance %s twice in %s" % (name, cell))
        seen.add(name)
        for key, value in sizes[name].items():
            new, n = re.subn(r"\b%s\s*=\s*[^\s]+" % key, "%s=%s" % (key, _fmt(key, value)), line, count=1)
            if n != 1:
                raise ValueError("%s in %s has no %s= to set" % (name, cell, key))
            line = new
        lines[i] = line
    missing = sorted(set(sizes) - seen)
    if missing:
        raise ValueError("instances not in %s: %s" % (cell, ", ".join(missing)))
    return "\n".join(lines) + "\n"


def differences(design_sizes, netlist_sizes):
    """Lines naming every instance or key where the design file and the netlist differ."""
    out = []
    for name in sorted(set(design_sizes) | set(netlist_sizes)):
        a, b = design_sizes.get(name), netlist_sizes.get(name)
        if a is None or b is None:
            out.append("%s: %s" % (name, "not in the netlist" if b is None else "not in the design file"))
            continue
        for key in sorted(set(a) | set(b)):
            if key not in a or key not in b or abs(float(a[key]) - float(b[key])) > 1e-9 * max(1.0, abs(float(a[key]))):
                out.append("%s %s: design %s, netlist %s" % (name, key, a.get(key), b.get(key)))
    return out
