"""Write one GDS a cell: python3 -m kascal.gds OUTDIR CELL [CELL ...]."""
import sys
from pathlib import Path

import klayout.db as db

from kascal import cells, kit


def write(name, outdir):
    layout = kit.new_layout()
    cell = cells.build(name, layout)
    path = Path(outdir) / ("%s.gds" % name)
    path.parent.mkdir(parents=True, exist_ok=True)
    opts = db.SaveLayoutOptions()
    opts.select_cell(cell.cell_index())
    layout.write(str(path), opts)
    return path


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m kascal.gds OUTDIR CELL [CELL ...]", file=sys.stderr)
        return 2
    for name in argv[1:]:
        print("wrote", write(name, argv[0]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
