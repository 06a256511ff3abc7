"""Kascal: layout primitives for IHP SG13G2 (1.2 V core devices) and the blocks built from them."""
