"""Blocks built from the primitives, one file each, each with build(layout) -> klayout.db.Cell."""
from pathlib import Path

# the files are the list: kascal.checks.cell_files holds each file to one cell of its name
BLOCKS = sorted(p.stem for p in Path(__file__).parent.glob("*.py") if not p.name.startswith("_"))
