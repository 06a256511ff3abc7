"""Blocks built from the primitives, one file each; each module has build(layout) -> klayout.db.Cell
and reads its sizes from design/ota_miller.yaml."""

BLOCKS = ["ota_miller", "bias_gen"]
