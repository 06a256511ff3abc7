"""Signed-off cells, one file each; each module has build(layout) -> klayout.db.Cell."""
import importlib
from pathlib import Path

from kascal.blocks import BLOCKS

CELLS = sorted(p.stem for p in Path(__file__).parent.glob("*.py") if not p.name.startswith("_"))


def _module(name):
    # blocks are looked up the same way (build, rings), so that make gds and make check-rings
    # treat primitives and blocks alike
    if name in CELLS:
        return importlib.import_module("kascal.cells." + name)
    if name in BLOCKS:
        return importlib.import_module("kascal.blocks." + name)
    raise KeyError("no cell %r in kascal.cells or kascal.blocks (cells: %s; blocks: %s)"
                   % (name, ", ".join(CELLS), ", ".join(BLOCKS)))


def names():
    """Every cell kascal draws: the cells, then the blocks. The files of kascal/cells and
    kascal/blocks are the one list of cells: the Makefile, the checks and the tests take it
    from here."""
    return CELLS + BLOCKS


def build(name, layout):
    return _module(name).build(layout)


def rings(name):
    """The guard rings a cell declares, as KIND:NET[:COUNT] (an empty list where it has none)."""
    return list(getattr(_module(name), "RINGS", []))


def with_rings():
    """Cells and blocks that declare guard rings, cells first, each in its list's order."""
    return [name for name in names() if rings(name)]
