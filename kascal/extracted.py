"""Figures read from an R and C extracted netlist (signoff extract, build/extracted/CELL.spice)."""
import re

from kascal import kit
from kascal.checks.cap_units import logical_lines

_VALUE = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
_SIZE = re.compile(r"\b(w|l)\s*=\s*([0-9.eE+-]+)u\b", re.IGNORECASE)


def _value(text, line):
    if not _VALUE.match(text):
        raise ValueError("unreadable value %r in %r" % (text, line))
    return float(text)


def _lines(text):
    body = [line.strip() for _, line in logical_lines(text)]
    body = [l for l in body if l and not l.startswith("*") and not l.startswith(".")]
    if not body:
        raise ValueError("no elements in the netlist")
    return body


def pieces(text):
    """{node: net} where net is the piece of each group of R-joined nodes with the shortest
    name (the labelled one: `cz` before `cz__a_5960_2300t1`). With wire resistance a net comes
    out in pieces joined by the extracted wire resistors (R lines)."""
    parent = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for line in _lines(text):
        words = line.split()
        # a cell's rppd is an X device, not an R line, so its ends stay two nets
        if words[0][0] in "Rr":
            if len(words) < 4:
                raise ValueError("resistor line with no value: %r" % line)
            _value(words[3], line)
            a, b = find(words[1]), find(words[2])
            if a != b:
                parent[max(a, b, key=lambda n: (len(n), n))] = min(a, b, key=lambda n: (len(n), n))
        else:
            for n in words[1:3]:
                find(n)
    return {n: find(n) for n in parent}


def cmim_f(w_um, l_um):
    """One cap_cmim by the kit's model: area and perimeter capacitance (kascal.kit)."""
    return kit.CMIM_F_PER_UM2 * w_um * l_um + kit.CMIM_F_PER_UM * 2 * (w_um + l_um)


def capacitance_between(text, net_a, net_b):
    """(cap_cmim devices, wiring) in F between two nets of the extracted netlist, in either
    terminal order. A net the netlist lacks, or a value that does not read, raises ValueError."""
    nets = pieces(text)
    for net in (net_a, net_b):
        if net not in nets.values():
            raise ValueError("no net %r in the extracted netlist" % net)
    pair = {net_a, net_b}
    devices = wiring = 0.0
    for line in _lines(text):
        words = line.split()
        ends = {nets.get(words[1]), nets.get(words[2])} if len(words) > 2 else set()
        if ends != pair:
            continue
        if words[0][0] in "Cc":
            if len(words) < 4:
                raise ValueError("capacitor line with no value: %r" % line)
            wiring += _value(words[3], line)
        elif words[0][0] in "Xx" and "cap_cmim" in words:
            size = {k.lower(): float(v) for k, v in _SIZE.findall(line)}
            if set(size) != {"w", "l"}:
                raise ValueError("cap_cmim without w and l in um: %r" % line)
            devices += cmim_f(size["w"], size["l"])
    return devices, wiring
