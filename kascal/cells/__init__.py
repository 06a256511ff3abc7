"""Signed-off cells, one file each; each module has build(layout) -> klayout.db.Cell."""
import importlib

CELLS = ["cap_cc8", "cap_cc4", "pair_n10", "pair_n4", "mirror_n_1to2", "mirror_p_1to1", "tg_4_10", "tg_12_30", "tg_min"]


def build(name, layout):
    if name not in CELLS:
        raise KeyError("no cell %r in kascal.cells (cells: %s)" % (name, ", ".join(CELLS)))
    return importlib.import_module("kascal.cells." + name).build(layout)


def rings(name):
    """The guard rings a cell declares, as KIND:NET (an empty list where it has none)."""
    if name not in CELLS:
        raise KeyError("no cell %r in kascal.cells" % name)
    return list(getattr(importlib.import_module("kascal.cells." + name), "RINGS", []))


def with_rings():
    """Cells that declare guard rings, in CELLS order."""
    return [name for name in CELLS if rings(name)]
