"""mirror_p_1to1: PMOS mirror 1:1 (the OTA's load), fingers 2.5/0.5 um, 10 um a side; ntap ring."""
from kascal.primitives.mos_mirror import mos_mirror

DEVICE, W_FINGER_UM, L_UM, UNITS_REF, RATIO = "pmos", 2.5, 0.5, 2, 1
RINGS = ["ntap:VDD"]


def build(layout):
    return mos_mirror(layout, "mirror_p_1to1", DEVICE, W_FINGER_UM, L_UM, UNITS_REF, RATIO)
