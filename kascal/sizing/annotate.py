"""Back-annotation: the sizes of the design file written into the xschem schematics."""
import re
import sys
from pathlib import Path

from kascal.sizing import design

_PLAIN = re.compile(r"^(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*$", re.IGNORECASE)


def _braced(text, start):
    """End offset (exclusive) of the braced string opening at text[start] == '{'.
    xschem escapes braces inside with a backslash, so the first bare '}' closes it."""
    i = start + 1
    while i < len(text):
        if text[i] == "\\":
            i += 2
            continue
        if text[i] == "}":
            return i + 1
        i += 1
    raise ValueError("a '{' at offset %d is never closed" % start)


def instances(text):
    """Every C record as (symbol, offset of its attribute string, that string)."""
    found, i = [], 0
    while i < len(text):
        while i < len(text) and text[i] in " \t\r\n":
            i += 1
        if i >= len(text):
            break
        kind, blocks = text[i], []
        while i < len(text) and text[i] != "\n":   # one record: fields and braced strings up to its line end
            if text[i] == "{":
                end = _braced(text, i)
                blocks.append((i + 1, text[i + 1:end - 1]))
                i = end
            else:
                i += 1
        if kind == "C":
            if len(blocks) != 2:
                raise ValueError("an instance record with %d braced fields, 2 expected" % len(blocks))
            found.append((blocks[0][1], blocks[1][0], blocks[1][1]))
    return found


def attributes(attrs):
    """key=value tokens of an attribute string as (key, value start, value end); a quoted value's
    span is inside its quotes. A token with no '=' comes back with the spans None."""
    out, i = [], 0
    while i < len(attrs):
        if attrs[i].isspace():
            i += 1
            continue
        k = i
        while i < len(attrs) and not attrs[i].isspace() and attrs[i] != "=":
            i += 1
        key = attrs[k:i]
        if i >= len(attrs) or attrs[i] != "=":
            out.append((key, None, None))
            continue
        i += 1
        if i < len(attrs) and attrs[i] == '"':
            start = i = i + 1
            while i < len(attrs) and attrs[i] != '"':
                i += 2 if attrs[i] == "\\" else 1
            out.append((key, start, i))
            i += 1
        else:
            start = i
            while i < len(attrs) and not attrs[i].isspace():
                i += 2 if attrs[i] == "\\" else 1
            out.append((key, start, i))
    return out


def _value(key, number):
    return "%gu" % number if key in ("w", "l") else "%d" % int(number)


def _bad_sizes(sizes):
    """What in one cell's table of the design file is no size: unknown keys, values that are no
    number, counts (m, b) that are not whole, sizes not above 0."""
    if not isinstance(sizes, dict):
        return ["%r is no table of instances" % (sizes,)]
    bad = []
    for name, entry in sizes.items():
        if not isinstance(entry, dict):
            bad.append("%s: %r is no table of sizes" % (name, entry))
            continue
        for key, value in entry.items():
            if key not in design.KEYS:
                bad.append("%s: %r is not one of %s" % (name, key, ", ".join(design.KEYS)))
            elif isinstance(value, bool) or not isinstance(value, (int, float)):
                bad.append("%s %s: %r is no number" % (name, key, value))
            elif key in ("m", "b") and value != int(value):
                bad.append("%s %s: %r is no whole count" % (name, key, value))
            elif value < 0 or value == 0 and key != "b":
                bad.append("%s %s: %r is not above 0" % (name, key, value))
    return bad


def annotated(text, where, sizes):
    """The .sch text with the instances of `sizes` ({netlist name: {key: value}}) set to them: the
    w=, l=, m= (and an rppd's b=) values change, the rest stays byte for byte. An instance is found
    by its netlist name, spiceprefix + name (XM1 is name=M1 with spiceprefix=X). Raises ValueError
    naming every problem, each line starting with `where`."""
    edits, problems, seen = [], [], {}
    for symbol, offset, attrs in instances(text):
        tokens = attributes(attrs)
        values = {}
        for key, start, end in tokens:
            values.setdefault(key.lower(), []).append((start, end))
        named = values.get("name", [])
        if len(named) != 1 or named[0][0] is None:
            continue
        prefix = values.get("spiceprefix", [(None, None)])[0]
        netlist_name = (attrs[prefix[0]:prefix[1]] if prefix[0] is not None else "") + attrs[named[0][0]:named[0][1]]
        wanted = sizes.get(netlist_name.upper())
        if wanted is None:
            continue
        seen[netlist_name.upper()] = seen.get(netlist_name.upper(), 0) + 1
        for key, number in wanted.items():
            spans = values.get(key, [])
            if len(spans) != 1:
                problems.append("%s: %s %s has %s %s=" % (where, netlist_name, symbol, "no" if not spans else "%d" % len(spans), key))
                continue
            start, end = spans[0]
            if start is None or not _PLAIN.match(attrs[start:end]):
                problems.append("%s: %s %s=%s is no plain number" % (where, netlist_name, key, "" if start is None else attrs[start:end]))
                continue
            edits.append((offset + start, offset + end, _value(key, number)))
    for name in sorted(sizes):
        if seen.get(name, 0) != 1:
            problems.append("%s: instance %s %s" % (where, name, "missing" if name not in seen else "there %d times" % seen[name]))
    if problems:
        raise ValueError("\n".join(problems))
    for start, end, new in sorted(edits, reverse=True):
        text = text[:start] + new + text[end:]
    return text


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m kascal.sizing.annotate DESIGN.yaml SCHEMATICS_DIR", file=sys.stderr)
        return 2
    data, folder = design.load(argv[0]), Path(argv[1])
    results, problems = [], []
    for cell, sizes in data["cells"].items():
        path = folder / ("%s.sch" % cell)
        bad = _bad_sizes(sizes)
        if bad:
            problems += ["%s: %s: %s" % (argv[0], cell, line) for line in bad]
            continue
        try:
            with open(path, newline="") as f:
                old = f.read()
            new = annotated(old, str(path), {name.upper(): entry for name, entry in sizes.items()})
        except (OSError, ValueError) as err:
            problems.append(str(err))
            continue
        results.append((path, old, new, len(sizes)))
    # a problem in any cell: no schematic is written
    if problems:
        for line in problems:
            print("annotate: %s" % line, file=sys.stderr)
        print("annotate: FAIL, no schematic written", file=sys.stderr)
        return 1
    for path, old, new, count in results:
        if new != old:
            with open(path, "w", newline="") as f:
                f.write(new)
        print("annotate: %s: %d instances, %s" % (path, count, "rewritten" if new != old else "unchanged"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
