"""cap_cc8_c3: cap_cc8 with C3's eight units in its dummy ring, the block's array."""
from kascal.primitives.cap_array import cap_array

COUNTS = [8, 8]
C3_UNITS = 8
UNIT_UM = 12.0


def build(layout):
    return cap_array(layout, "cap_cc8_c3", COUNTS, unit_um=UNIT_UM, ring_units=C3_UNITS, ring_names=("c3t", "c3b"))
