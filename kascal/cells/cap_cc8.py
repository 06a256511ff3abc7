"""cap_cc8: C1 = C2 = 8 units of 12 x 12 um, the mismatch amplifier's array (architecture 1.5)."""
from kascal.primitives.cap_array import cap_array

COUNTS = [8, 8]
UNIT_UM = 12.0


def build(layout):
    return cap_array(layout, "cap_cc8", COUNTS, unit_um=UNIT_UM)
