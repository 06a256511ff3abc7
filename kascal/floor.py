"""What the blocks share: rows in cells of their own placed by bounding box, and the design file."""
from pathlib import Path

import klayout.db as db

from kascal import kit
from kascal.primitives import mos_row
from kascal.sizing import design

DESIGN = Path(__file__).resolve().parents[1] / "design" / "ota_miller.yaml"


def sizes(cell, path=DESIGN):
    """A cell's instances from the design file: {name: {w, l, m[, b]}}."""
    return design.load(path)["cells"][cell]


def shared(s, names, keys=("w", "l")):
    """The values of `keys` that the instances `names` share (one row holds one PCell); a
    difference raises ValueError."""
    first = [s[names[0]][k] for k in keys]
    for n in names[1:]:
        if [s[n][k] for k in keys] != first:
            raise ValueError("%s share a row but differ in %s: %r" % (", ".join(names), "/".join(keys),
                                                                     {k: s[k] for k in names}))
    return first


def row_cell(layout, name, device, w, l, gates, diffs, gate_order=None, diff_order=None):
    """A row of fingers (mos_row.draw_row) in a new cell of its own; (cell, row)."""
    cell = layout.create_cell(name)
    row = mos_row.draw_row(cell, device, w, l, gates, diffs, gate_order=gate_order, diff_order=diff_order)
    return cell, row


class Placer:
    """Places row cells into the top cell and keeps their rows in the top cell's frame."""

    def __init__(self, top):
        self.top = top

    def put(self, cell, row, x_left, y_bottom):
        """Place `cell` with its bounding box's lower-left corner at (x_left, y_bottom); return
        the row in the top cell's frame and the placed box (um)."""
        b = cell.bbox()
        dbu = self.top.layout().dbu
        dx = round(x_left - b.left * dbu, 2)
        dy = round(y_bottom - b.bottom * dbu, 2)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(kit.um(dx), kit.um(dy))))
        box = (b.left * dbu + dx, b.bottom * dbu + dy, b.right * dbu + dx, b.top * dbu + dy)
        return mos_row.shifted(row, dx, dy), box

    def stack(self, rows, x_left, y_bottom, gap):
        """Place (cell, row) pairs bottom up, `gap` um apart; [(row, box)] and the top edge."""
        placed, y = [], y_bottom
        for cell, row in rows:
            row, box = self.put(cell, row, x_left, y)
            placed.append((row, box))
            y = box[3] + gap
        return placed, y - gap
