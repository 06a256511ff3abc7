"""One cell, one file, each under 50 KB (architecture 2)."""
import importlib.util
import sys
from pathlib import Path

from kascal.checks import report

MAX_BYTES = 50 * 1024


def oversized(root):
    """Python files under root/kascal of MAX_BYTES or more, as (path, bytes)."""
    return [(p, p.stat().st_size) for p in sorted(Path(root, "kascal").rglob("*.py")) if p.stat().st_size >= MAX_BYTES]


def cells_built(path):
    """Names of the top cells that the module's build(layout) leaves in a fresh layout."""
    from kascal import kit

    spec = importlib.util.spec_from_file_location("kascal_cell_under_check", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "build"):
        raise ValueError("%s has no build(layout)" % path)
    layout = kit.new_layout()
    module.build(layout)
    return sorted(c.name for c in layout.top_cells())


def problems(root):
    """Oversized files, and cell files that build other than one top cell named as the file."""
    found = ["%s: %d bytes, the limit is under %d" % (p, n, MAX_BYTES) for p, n in oversized(root)]
    cell_files = [p for folder in ("cells", "blocks") for p in sorted(Path(root, "kascal", folder).glob("*.py"))
                  if p.name != "__init__.py"]
    if not cell_files:
        found.append("no cell files under %s" % Path(root, "kascal", "cells"))
    for path in cell_files:
        names = cells_built(path)
        if names != [path.stem]:
            found.append("%s builds %s; one cell named %s is expected" % (path, names or "no cell", path.stem))
    return found


def main(argv):
    root = argv[0] if argv else "."
    found = problems(root)
    return report("cell_files", found)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
