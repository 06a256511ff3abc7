"""One list of cells (design review R14): the configurations, kascal's cells and signoff/pending."""
import sys
import tomllib
from pathlib import Path

from kascal import cells
from kascal.checks import report

PENDING_CELL = "kascal:cell:"


def configured(root):
    """{cell: [configuration file names that name it]}; no configuration, or a garbled one, raises.
    The configurations are signoff/*.toml but the locked *.limits.toml; a cell is named by [library]
    cells or by a [[cell]] entry."""
    files = sorted(p for p in Path(root, "signoff").glob("*.toml") if not p.name.endswith(".limits.toml"))
    if not files:
        raise ValueError("no signoff configuration in %s" % Path(root, "signoff"))
    found = {}
    for path in files:
        with open(path, "rb") as f:
            data = tomllib.load(f)
        library, entries = data.get("library", {}), data.get("cell", [])
        library = library.get("cells", []) if isinstance(library, dict) else None
        if not isinstance(library, list) or not isinstance(entries, list) \
                or not all(isinstance(entry, dict) for entry in entries):
            raise ValueError("%s: [library] cells is no list, or [[cell]] no list of tables" % path.name)
        for name in library + [entry.get("name") for entry in entries]:
            if not isinstance(name, str) or not name:
                raise ValueError("%s: cell name %r is not a name" % (path.name, name))
            if path.name not in found.setdefault(name, []):
                found[name].append(path.name)
    return found


def pending_cells(text):
    """NAME of every kascal:cell:NAME row of a pending list, in its order."""
    names = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].startswith(PENDING_CELL):
            continue
        name = words[0][len(PENDING_CELL):]
        if not name or ":" in name:
            raise ValueError("signoff/pending line %d: %r is no kascal:cell:NAME key" % (number, words[0]))
        if len(words) < 2:
            raise ValueError("signoff/pending line %d: %s has no reason" % (number, words[0]))
        names.append(name)
    return names


def problems(named, drawn, pending):
    """Each disagreement, naming its cell. named: {cell: [configurations]}; drawn: kascal's cells;
    pending: the cells of the kascal:cell:NAME rows."""
    found = []
    for name in sorted(named):
        if name not in drawn and name not in pending:
            found.append("%s: named by %s, but kascal does not draw it and signoff/pending holds no %s%s"
                         % (name, ", ".join(named[name]), PENDING_CELL, name))
    for name in pending:
        if name in drawn:
            found.append("%s: kascal draws it, but signoff/pending still holds %s%s" % (name, PENDING_CELL, name))
    for name in drawn:
        if name not in named:
            found.append("%s: kascal draws it, but no signoff configuration names it" % name)
    return found


def main(argv):
    root = argv[0] if argv else "."
    try:
        found = problems(configured(root), cells.names(), pending_cells(Path(root, "signoff", "pending").read_text()))
    except (OSError, ValueError) as e:
        print("cell_list: FAIL: %s" % e)
        return 1
    return report("cell_list", found)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
