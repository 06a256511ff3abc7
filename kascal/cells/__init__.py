"""Signed-off cells, one file each; each module has build(layout) -> klayout.db.Cell.

The blocks of kascal.blocks are looked up the same way (build, rings), so that `make gds` and
`make check-rings` treat primitives and blocks alike."""
import importlib

from kascal.blocks import BLOCKS

CELLS = ["cap_cc8", "cap_cc4", "pair_n10", "pair_n4", "mirror_n_1to2", "mirror_p_1to1", "tg_4_10", "tg_12_30", "tg_min"]


def _module(name):
    if name in CELLS:
        return importlib.import_module("kascal.cells." + name)
    if name in BLOCKS:
        return importlib.import_module("kascal.blocks." + name)
    raise KeyError("no cell %r in kascal.cells or kascal.blocks (cells: %s; blocks: %s)"
                   % (name, ", ".join(CELLS), ", ".join(BLOCKS)))


def build(name, layout):
    return _module(name).build(layout)


def rings(name):
    """The guard rings a cell declares, as KIND:NET[:COUNT] (an empty list where it has none)."""
    return list(getattr(_module(name), "RINGS", []))


def with_rings():
    """Cells and blocks that declare guard rings, cells first, each in its list's order."""
    return [name for name in CELLS + BLOCKS if rings(name)]
