"""Blocks built from the primitives, one file each; each module has build(layout) -> klayout.db.Cell
and reads its sizes from design/ota_miller.yaml. The files are the list: a block is named by its
file alone (kascal.checks.cell_files holds each file to one cell of its name)."""
from pathlib import Path

BLOCKS = sorted(p.stem for p in Path(__file__).parent.glob("*.py") if not p.name.startswith("_"))
