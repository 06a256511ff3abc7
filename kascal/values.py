"""signoff's spec/values.csv, read back for studies."""
import csv
import math


def read(path):
    """{(row, where): value} of a values.csv. A Monte Carlo row's where is one quoted field
    ('ss_wcs_1v08, mean of 40 samples'). A missing file raises OSError; a missing column, a line of
    another length than the header, a value that is no finite number, a place twice (a 3sigma row
    writes two) or no line at all raise ValueError."""
    found = {}
    with open(path, newline="") as f:
        lines = csv.reader(f)
        head = next(lines, [])
        missing = [name for name in ("row", "where", "value") if name not in head]
        if missing:
            raise ValueError("%s: no column %s in its header %r" % (path, ", ".join(missing), head))
        row, where, value = (head.index(name) for name in ("row", "where", "value"))
        for fields in lines:
            if not fields:
                continue
            if len(fields) != len(head):
                raise ValueError("%s line %d: %d fields, the header has %d" % (path, lines.line_num, len(fields), len(head)))
            key = (fields[row], fields[where])
            try:
                number = float(fields[value])
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise ValueError("%s line %d: %s at %s has no number: %r" % (path, lines.line_num, *key, fields[value]))
            if key in found:
                raise ValueError("%s: %s at %s twice" % (path, *key))
            found[key] = number
    if not found:
        raise ValueError("%s holds no value" % path)
    return found
