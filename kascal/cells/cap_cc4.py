"""cap_cc4: C1 = C2 = 4 units of 12 x 12 um, the smaller signed-off array."""
from kascal.primitives.cap_array import cap_array

COUNTS = [4, 4]
UNIT_UM = 12.0


def build(layout):
    return cap_array(layout, "cap_cc4", COUNTS, unit_um=UNIT_UM)
