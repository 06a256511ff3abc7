"""The `name = number` lines that benches print, read back for own checks and studies."""
import math
import re

_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def read(text, names):
    """The named figures of a log as floats. A name missing, printed twice, unreadable, nan or
    infinite raises ValueError: a figure that can't be read is never a pass or a zero."""
    found = {}
    for line in text.splitlines():
        m = _LINE.match(line.strip())
        if not m or m.group(1) not in names:
            continue
        if m.group(1) in found:
            raise ValueError("figure printed twice: %r" % line.strip())
        try:
            value = float(m.group(2))
        except ValueError:
            raise ValueError("unreadable figure: %r" % line.strip()) from None
        if not math.isfinite(value):
            raise ValueError("figure not finite: %r" % line.strip())
        found[m.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("figures missing from the log: %s" % ", ".join(missing))
    return {name: found[name] for name in names}
